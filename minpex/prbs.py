import numpy as np

ORDERS = ("lsb", "msb")


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1, Fibonacci form) as an array of 0/1.

    The register holds bits 1 to 7 with bit 7 in the most significant place.
    Each step shifts bit 7 xor bit 6 in at bit 1, and that bit is the output.
    """
    if not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    if not isinstance(state, (int, np.integer)) or not 0 < state < 128:
        raise ValueError(f"PRBS7 state must be 1 to 127, got {state!r}")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def prbs7_phase(bits):
    """Index into prbs7(127) at which a window of at least seven PRBS7 bits begins."""
    bits = _bits(bits)
    if bits.size < 7:
        raise ValueError(f"{bits.size} bits are too few to place in PRBS7 (7 at least)")
    period = prbs7(127)
    repeated = np.tile(period, bits.size // 127 + 2)
    for phase in range(127):
        if np.array_equal(repeated[phase:phase + bits.size], bits):
            return phase
    raise ValueError("the bits are not a window of PRBS7")


def pack(bits, order="lsb"):
    """Pack bits into 32-bit words, the first bit in bit 0 ("lsb") or bit 31 ("msb")."""
    bits = _bits(bits)
    if len(bits) % 32:
        raise ValueError(f"{len(bits)} bits do not fill whole 32-bit words")
    weights = _weights(order)
    return (bits.reshape(-1, 32).astype(np.uint64) * weights).sum(axis=1).astype(np.uint32)


def unpack(words, order="lsb"):
    """Inverse of pack: words to a bit array, 32 bits a word."""
    words = np.asarray(words)
    if words.ndim != 1 or not np.issubdtype(words.dtype, np.integer):
        raise ValueError("words must be a one-dimensional integer array")
    if words.size and (words.min() < 0 or words.max() > 0xFFFFFFFF):
        raise ValueError("a word lies outside 0 to 2**32 - 1")
    weights = _weights(order)
    return ((words.astype(np.uint64)[:, None] // weights) % 2).astype(np.uint8).reshape(-1)


def _weights(order):
    if order not in ORDERS:
        raise ValueError(f"bit order must be one of {ORDERS}, got {order!r}")
    weights = 2 ** np.arange(32, dtype=np.uint64)
    return weights if order == "lsb" else weights[::-1]


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a one-dimensional array")
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)
