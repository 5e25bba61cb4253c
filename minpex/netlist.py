import re
from collections import Counter, namedtuple

Device = namedtuple("Device", "name kind nodes")

# kit devices that stress checks, with their terminal counts
KINDS = {
    "npn13g2": ("npn13G2", 4),
    "npn13g2_5t": ("npn13G2", 5),
    "sg13_lv_nmos": ("sg13_lv_nmos", 4),
    "sg13_lv_pmos": ("sg13_lv_pmos", 4),
    "sg13_hv_nmos": ("sg13_hv_nmos", 4),
    "sg13_hv_pmos": ("sg13_hv_pmos", 4),
}

# other subcircuits of the kit's ngspice models, listed as kind "other"
KIT_OTHER = {
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic",
    "dantenna", "dpantenna", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "ddnwpsub", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "ntap1", "ptap1", "bondpad",
    "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "pnpmpa", "schottky_nbl1",
    "sg13_hv_svaricap",
}

TOKEN = re.compile(r"(?:[^\s{'\"]+|\{[^}]*\}|'[^']*'|\"[^\"]*\")+")
Subckt = namedtuple("Subckt", "ports instances")


def flatten(text, top):
    """List every kit device below the top-level instance lines `top`.

    `text` holds the subcircuit definitions, and lines of `top` other than
    subcircuit instances are skipped. Devices are named by their instance
    path (xlane.xdrv.xq1) and carry their nodes as ngspice names them: a port
    takes the node of the instance line above it, any other node is prefixed with
    the instance path, and 0, gnd and .global nodes keep their names.
    """
    subckts, global_nodes = _definitions(text)
    instances = [_instance(line) for line in _statements(top) if line.startswith("x")]
    if not instances:
        raise ValueError("no top-level instance given")

    devices = []
    for name, nodes, cell in instances:
        nodes = [_ground(node) for node in nodes]
        _expand(name, nodes, cell, subckts, global_nodes, devices, ())
    return devices


CAPACITORS = {"cap_cmim", "cap_rfcmim"}


def element_counts(text, top):
    """MOS devices, npn13G2 devices and capacitors below the top-level lines `top`, plain elements included.

    A line counts once whatever its m, since the simulator evaluates it once. Capacitors are C elements and
    the kit's MIM capacitors, in the subcircuits and on the top-level lines alike.
    """
    subckts, _ = _definitions(text)
    plain = Counter()
    cell = None
    for line in _statements(text):
        if line.startswith(".subckt"):
            cell = _tokens(line)[1]
        elif line.startswith(".ends"):
            cell = None
        elif line[0] == "c" and cell:
            plain[cell] += 1
    memo = {}

    def count(cell, stack):
        found = Counter()
        if cell in KINDS:
            found["mos" if KINDS[cell][0].startswith("sg13") else "npn13g2"] += 1
        elif cell in CAPACITORS:
            found["capacitors"] += 1
        elif cell in KIT_OTHER:
            pass
        elif cell not in subckts:
            raise ValueError(f"no definition of subcircuit {cell}")
        elif cell in stack:
            raise ValueError(f"subcircuit {cell} instantiates itself")
        elif cell in memo:
            found = memo[cell]
        else:
            found["capacitors"] += plain[cell]
            for _, _, inner in subckts[cell].instances:
                found.update(count(inner, stack + (cell,)))
            memo[cell] = found
        return found

    statements = _statements(top)
    total = Counter(capacitors=sum(1 for line in statements if line[0] == "c"))
    for line in statements:
        if line.startswith("x"):
            total.update(count(_instance(line)[2], ()))
    return {key: total[key] for key in ("mos", "npn13g2", "capacitors")}


def stress_nodes(devices):
    """Nodes whose voltages measure.stress needs (ground left out)."""
    nodes = set()
    for device in devices:
        if device.kind == "npn13G2":
            nodes.update(device.nodes[:3])
        elif device.kind != "other":
            nodes.update(device.nodes[:4])
    nodes.discard("0")
    return nodes


def _expand(path, nodes, cell, subckts, global_nodes, devices, stack):
    if cell in KINDS:
        kind, count = KINDS[cell]
        if len(nodes) != count:
            raise ValueError(f"{path}: {cell} takes {count} nodes, the line has {len(nodes)}")
        devices.append(Device(path, kind, tuple(nodes)))
        return
    if cell in KIT_OTHER:
        devices.append(Device(path, "other", tuple(nodes)))
        return
    if cell not in subckts:
        raise ValueError(f"{path}: no definition of subcircuit {cell}")
    if cell in stack:
        raise ValueError(f"{path}: subcircuit {cell} instantiates itself")

    definition = subckts[cell]
    if len(nodes) != len(definition.ports):
        raise ValueError(f"{path}: {cell} has {len(definition.ports)} ports, the line has {len(nodes)}")
    ports = dict(zip(definition.ports, nodes))
    for name, inner_nodes, inner_cell in definition.instances:
        mapped = []
        for node in inner_nodes:
            node = _ground(node)
            if node in ports:
                node = ports[node]
            elif node != "0" and node not in global_nodes:
                node = f"{path}.{node}"
            mapped.append(node)
        _expand(f"{path}.{name}", mapped, inner_cell, subckts, global_nodes, devices, stack + (cell,))


def _definitions(text):
    subckts = {}
    global_nodes = set()
    open_cells = []
    for line in _statements(text):
        words = _tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2 or "=" in words[1]:
                raise ValueError(f"garbled subcircuit line '{line[:60]}'")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(_ground(word))
            open_cells.append(words[1])
            subckts[words[1]] = Subckt(ports, [])
        elif keyword == ".ends":
            if not open_cells:
                raise ValueError(".ends without .subckt")
            open_cells.pop()
        elif keyword == ".global":
            global_nodes.update(_ground(word) for word in words[1:])
        elif keyword.startswith("x") and open_cells:
            subckts[open_cells[-1]].instances.append(_instance(line))
    if open_cells:
        raise ValueError(f"subcircuit {open_cells[-1]} has no .ends")
    return subckts, global_nodes


def _instance(line):
    words = _tokens(line)
    head = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        head.append(word)
    if len(head) < 2:
        raise ValueError(f"garbled instance line '{line[:60]}'")
    return words[0], head[:-1], head[-1]


def _statements(text):
    """Lower-case statements with comments, control blocks and continuations removed."""
    if isinstance(text, (list, tuple)):
        text = "\n".join(text)
    statements = []
    control = False
    for raw in text.lower().splitlines():
        line = re.split(r";|\s\$|^\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not statements:
                raise ValueError("continuation line with nothing to continue")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def _tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def _ground(node):
    return "0" if node == "gnd" else node
