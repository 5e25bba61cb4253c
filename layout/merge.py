"""A drawn block's extraction with its fingers merged.

Magic writes one MOS device a finger and one npn13G2 a kit emitter cell. Devices whose four terminals,
model and size agree become one device with m, and capacitors between the same two nets become one
capacitor. Every other line is kept as it is, so the merged netlist simulates the same circuit with
fewer devices.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NPN = {"npn13g2"}

# kit devices that are kept one a line, with their terminal counts
KEPT = {"rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2, "cap_rfcmim": 3, "dantenna": 2, "dpantenna": 2,
        "ntap1": 2, "ptap1": 2, "spiral": 2}

SIZES = {"mos": ("w", "l"), "npn": ("nx",)}
DIFFUSION = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)

# capacitance that input and output may differ by, net pair by net pair and in all
ATTOFARAD = 1e-18


class MergeError(Exception):
    pass


def value(text, where=""):
    """A SPICE number with its scale suffix (1.5f, 2e-15, 4u)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MergeError(f"{where}'{text}' is no number")
    number, suffix = found.groups()
    return float(number) * (UNITS[suffix.lower()] if suffix else 1.0)


def statements(text):
    """(line number, text) of each statement, with + continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise MergeError(f"line {number}: a continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def device(number, line):
    """A subcircuit instance: name, kind, model, nodes, parameters in order."""
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    parameters = [field.split("=", 1) for field in fields[1:] if "=" in field]
    if any(not name or not setting for name, setting in parameters):
        raise MergeError(f"line {number}: a parameter without a name or a value in '{line}'")
    if not nodes:
        raise MergeError(f"line {number}: {fields[0]} has no model")
    model = nodes.pop().lower()
    if model in MOS or model in NPN:
        kind, count = ("mos" if model in MOS else "npn"), 4
    elif model in KEPT:
        kind, count = "kept", KEPT[model]
    else:
        raise MergeError(f"line {number}: {fields[0]} has no model that the kit's extraction writes "
                         f"(its last node-like field is '{model}')")
    if len(nodes) != count:
        raise MergeError(f"line {number}: {fields[0]} ({model}) takes {count} terminals, the line has {len(nodes)}")
    names = [name.lower() for name, _ in parameters]
    if len(set(names)) != len(names):
        raise MergeError(f"line {number}: {fields[0]} sets a parameter twice")
    for size in SIZES.get(kind, ()):
        if size not in names:
            raise MergeError(f"line {number}: {fields[0]} ({model}) has no size {size}")
    if kind == "mos":
        missing = [name for name in DIFFUSION if name not in names]
        if missing:
            raise MergeError(f"line {number}: {fields[0]} has no {', '.join(missing)}")
    return dict(name=fields[0], kind=kind, model=fields[len(nodes) + 1], nodes=nodes,
                parameters=[(name.lower(), setting) for name, setting in parameters], line=line)


def parse(text):
    """[(subckt line, [items], ends line)] of a flat extraction, every line accounted for.

    Items are ("line", text), ("device", device) or ("cap", name, a, b, farads).
    """
    circuits, current, head = [], None, []
    for number, line in statements(text):
        lower = line.lower()
        if not line or line.startswith("*"):
            (current if current is not None else head).append(("line", line))
        elif lower.startswith(".subckt"):
            if current is not None:
                raise MergeError(f"line {number}: .subckt inside .subckt {circuits[-1][0].split()[1]}")
            if len(line.split()) < 2:
                raise MergeError(f"line {number}: .subckt without a name")
            current = []
            circuits.append([line, current, None, head])
            head = []
        elif lower.startswith(".ends"):
            if current is None:
                raise MergeError(f"line {number}: .ends outside a subcircuit")
            circuits[-1][2] = line
            current = None
        elif lower == ".end" or lower.startswith(".include"):
            (current if current is not None else head).append(("line", line))
        elif current is None:
            raise MergeError(f"line {number}: '{line}' outside a subcircuit")
        elif line[0] in "Xx":
            current.append(("device", device(number, line)))
        elif line[0] in "Cc":
            fields = line.split()
            if len(fields) != 4:
                raise MergeError(f"line {number}: a capacitor takes two nets and a value: '{line}'")
            current.append(("cap", fields[0], fields[1], fields[2], value(fields[3], f"line {number}: ")))
        elif line[0] in "Rr":
            fields = line.split()
            if len(fields) != 4:
                raise MergeError(f"line {number}: a resistor takes two nets and a value: '{line}'")
            value(fields[3], f"line {number}: ")
            current.append(("line", line))
        else:
            raise MergeError(f"line {number}: can't parse '{line}'")
    if current is not None:
        raise MergeError(f"the netlist ends inside .subckt {circuits[-1][0].split()[1]}: truncated")
    if not circuits:
        raise MergeError("the netlist holds no .subckt")
    return circuits, head


def _units(item):
    settings = dict(item["parameters"])
    return int(round(value(settings.get("m", "1"))))


def _group_key(item, ignored=("m",)):
    settings = [(name, setting) for name, setting in item["parameters"] if name not in ignored]
    if item["kind"] == "mos":
        drain, gate, source, bulk = (node.lower() for node in item["nodes"])
        settings = [(name, setting) for name, setting in settings if name not in DIFFUSION]
        return ("mos", item["model"].lower(), tuple(sorted((drain, source))), gate, bulk, tuple(sorted(settings)))
    return ("npn", item["model"].lower(), tuple(node.lower() for node in item["nodes"]), tuple(sorted(settings)))


def _merged(members):
    """One line with m for members of a group. A MOS device's diffusion is taken unit by unit in the first
    member's drain and source order, and the merged device takes the mean a unit, so totals hold."""
    first = members[0]
    count = sum(_units(item) for item in members)
    parameters = [(name, setting) for name, setting in first["parameters"] if name != "m"]
    if first["kind"] == "mos":
        drain = first["nodes"][0].lower()
        totals = dict.fromkeys(DIFFUSION, 0.0)
        for item in members:
            settings = dict(item["parameters"])
            swapped = item["nodes"][0].lower() != drain
            for name in DIFFUSION:
                own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
                totals[name] += _units(item) * value(settings[own])
        scaled = {name: f"{totals[name] / count * 1e12:.6g}p" if name in ("ad", "as")
                  else f"{totals[name] / count * 1e6:.6g}u" for name in DIFFUSION}
        parameters = [(name, scaled.get(name, setting)) for name, setting in parameters]
    fields = [first["name"], *first["nodes"], first["model"], *(f"{name}={setting}" for name, setting in parameters)]
    return " ".join(fields + ([f"m={count}"] if count > 1 else []))


def merge(text):
    """The extraction with parallel fingers and parallel capacitors merged."""
    circuits, tail = parse(text)
    out = []
    for subckt, items, ends, before in circuits:
        out += [line for _, line in before]
        groups, caps, order = {}, {}, []
        for item in items:
            if item[0] == "device" and item[1]["kind"] in ("mos", "npn"):
                key = _group_key(item[1])
                if key not in groups:
                    groups[key] = []
                    order.append(("group", key))
                groups[key].append(item[1])
            elif item[0] == "device":
                order.append(("line", item[1]["line"]))
            elif item[0] == "cap":
                _, name, first, second, farads = item
                key = tuple(sorted((first, second)))
                if key not in caps:
                    caps[key] = [name, first, second, 0.0]
                    order.append(("cap", key))
                caps[key][3] += farads
            else:
                order.append(item)
        out.append(subckt)
        for kind, key in order:
            if kind == "group":
                out.append(_merged(groups[key]))
            elif kind == "cap":
                name, first, second, farads = caps[key]
                out.append(f"{name} {first} {second} {farads:.9g}")
            else:
                out.append(key)
        out.append(ends)
    out += [line for _, line in tail]
    return "\n".join(out) + "\n"


def totals(text):
    """Units of each model on each set of terminals, their diffusion, the unmerged devices, and the capacitance
    between each pair of nets. Thermal settings are left out, so a merged netlist with them compares too."""
    circuits, _ = parse(text)
    units, diffusion, farads, lines = Counter(), Counter(), Counter(), Counter()
    for subckt, items, _, _ in circuits:
        cell = subckt.split()[1].lower()
        for item in items:
            if item[0] == "device" and item[1]["kind"] in ("mos", "npn"):
                key = (cell, _group_key(item[1], ignored=("m", "selft", "dtemp")))
                count = _units(item[1])
                units[key] += count
                if item[1]["kind"] == "mos":
                    settings = dict(item[1]["parameters"])
                    diffusion[key + ("area",)] += count * (value(settings["ad"]) + value(settings["as"]))
                    diffusion[key + ("perimeter",)] += count * (value(settings["pd"]) + value(settings["ps"]))
            elif item[0] == "device":
                lines[(cell, item[1]["model"].lower(), tuple(item[1]["nodes"]),
                       tuple(sorted(item[1]["parameters"])))] += 1
            elif item[0] == "cap":
                farads[(cell, tuple(sorted(item[2:4])))] += item[4]
    return units, diffusion, farads, lines


def check(before, after):
    """Fail unless the merged netlist holds the input's devices, unit for unit, and its capacitance between
    every pair of nets to the attofarad."""
    units_in, diffusion_in, caps_in, lines_in = totals(before)
    units_out, diffusion_out, caps_out, lines_out = totals(after)
    if units_in != units_out:
        differing = sorted(set(units_in.items()) ^ set(units_out.items()), key=str)[0]
        raise MergeError(f"the merged netlist holds other device units than its input, first {differing}")
    if lines_in != lines_out:
        raise MergeError("the merged netlist holds other unmerged devices than its input")
    for key in set(diffusion_in) | set(diffusion_out):
        if abs(diffusion_in[key] - diffusion_out[key]) > 1e-5 * abs(diffusion_in[key]):
            raise MergeError(f"the MOS diffusion {key[-1]} of {key[1][1]} on {key[1][2:4]} differs after the merge")
    for key in set(caps_in) | set(caps_out):
        if abs(caps_in[key] - caps_out[key]) > ATTOFARAD:
            raise MergeError(f"capacitance between {key[1]} differs: {caps_in[key]:.6g} F in, {caps_out[key]:.6g} F out")
    total_in, total_out = sum(caps_in.values()), sum(caps_out.values())
    if abs(total_in - total_out) > ATTOFARAD:
        raise MergeError(f"capacitance differs: {total_in:.9g} F in, {total_out:.9g} F out")
    return sum(units_in.values()), total_in


def thermal(text, schematic):
    """Each npn13G2 with the self-heating settings (selft, dtemp) of the schematic's npn13G2 on the same four nets.

    The extraction writes an npn13G2 with its emitter count alone, which turns self-heating back on, while the
    schematic turns it off and gives each device the rise of its own mean dissipation (doc/notes/lane-self-heating.md).
    """
    settings = {}
    for line in schematic.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5].lower() == "npn13g2":
            nets = tuple(field.lower() for field in fields[1:5])
            own = [field for field in fields[6:] if field.split("=")[0].lower() in ("selft", "dtemp")]
            kept = settings.setdefault(nets, own)
            if sorted(field.lower() for field in kept) != sorted(field.lower() for field in own):
                raise MergeError(f"the schematic's npn13G2 on {' '.join(nets)} differ in selft or dtemp")
    out = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5].lower() == "npn13g2":
            nets = tuple(field.lower() for field in fields[1:5])
            if nets not in settings:
                raise MergeError(f"the extracted npn13G2 {fields[0]} on {' '.join(nets)} has no npn13G2 on those "
                                 "nets in the schematic")
            if any(field.split("=")[0].lower() in ("selft", "dtemp") for field in fields[6:]):
                raise MergeError(f"the extracted npn13G2 {fields[0]} sets selft or dtemp already")
            line = " ".join([line.rstrip(), *settings[nets]])
        out.append(line)
    return "\n".join(out) + "\n"


def counts(text):
    """MOS devices, npn13G2 devices and capacitors, each line once, whatever its m."""
    circuits, _ = parse(text)
    found = Counter()
    for _, items, _, _ in circuits:
        for item in items:
            if item[0] == "device":
                found[item[1]["kind"]] += 1
            elif item[0] == "cap":
                found["cap"] += 1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/merge.py")
    parser.add_argument("input", type=Path, help="signoff's flat extraction")
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, help="take each npn13G2's selft and dtemp from this netlist")
    args = parser.parse_args(argv)
    try:
        if not args.input.is_file():
            raise MergeError(f"no file {args.input}")
        before = args.input.read_text()
        after = merge(before)
        if args.schematic:
            if not args.schematic.is_file():
                raise MergeError(f"no file {args.schematic}")
            after = thermal(after, args.schematic.read_text())
        after = (f"* {args.input.name} with parallel fingers and capacitors merged, written by layout/merge.py from "
                 "signoff's extraction\n" + after)
        units, farads = check(before, after)
        flat, merged = counts(before), counts(after)
        args.output.write_text(after)
    except MergeError as error:
        sys.exit(f"merge: {args.input}: {error}")
    print(f"{args.input}: {flat['mos']} MOS, {flat['npn']} npn13G2, {flat['cap']} capacitors; "
          f"merged {merged['mos']} MOS, {merged['npn']} npn13G2, {merged['cap']} capacitors "
          f"({units} units, {farads * 1e15:.3f} fF)")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
