"""Flatten Magic's hierarchical extraction of a drawn cell into one subcircuit of kit devices.

signoff extracts a layout after writing it out as flat GDS, where the kit's metal-oxide-metal
capacitor cells are no longer devices but plain metal. Magic's own extraction of the .mag keeps
them as the kit's subcircuits, and this script flattens that netlist so that the cell can be
simulated and matched as drawn:

    python3 tools/flatten_netlist.py IN.spice CELL OUT.spice [--drop-tied] [--devices-only]

Every subcircuit defined in IN is expanded into CELL; kit devices (instances of subcircuits that
IN does not define), capacitors and resistors stay, with inner nets named by their instance path.
With --drop-tied, a device whose terminals other than its body all sit on one net is left out:
such are the dummy units' transistors and capacitors, whose every node is tied to vss or vdd.
Their metal still loads the nets beside them through the extracted coupling capacitors.
With --devices-only the capacitors are left out too, for a netlist that is matched against the
schematic. With --merge-caps, capacitors between the same two nets become one of their summed
value, which keeps every net's capacitance to every other net and cuts the elements that each
analysis loads by about three times on the fine bank.
"""
import argparse
import re
import sys

# Body (last) terminal of the kit's MOS devices is not counted when a tied dummy is sought.
MOS = re.compile(r"sky130_fd_pr__[np]fet")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join '+' continuations and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits as {name: (ports, [element lines as token lists])}."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            subckts[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            current = None
        elif head in (".end", ".include", ".lib", ".option", ".options", ".param"):
            continue
        elif head.startswith("."):
            raise NetlistError(f"unexpected control line: {line}")
        elif current is None:
            raise NetlistError(f"element outside a subcircuit: {line}")
        else:
            subckts[current][1].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return subckts


def split_instance(tokens):
    """Nodes and model of an X line: the last token without '=' names the subcircuit."""
    words = [t for t in tokens[1:] if "=" not in t]
    params = [t for t in tokens[1:] if "=" in t]
    if len(words) < 2:
        raise NetlistError(f"instance with no nodes: {' '.join(tokens)}")
    return words[:-1], words[-1], params


def flatten(subckts, cell, drop_tied=False, devices_only=False):
    if cell not in subckts:
        raise NetlistError(f"{cell} is not in the netlist")
    ports = subckts[cell][0]
    out = []
    dropped = [0]

    def net(name, mapping, prefix):
        if name in mapping:
            return mapping[name]
        if name == "0" or name.lower() == "gnd":
            return name
        return prefix + name

    def expand(name, mapping, prefix):
        for tokens in subckts[name][1]:
            kind = tokens[0][0].upper()
            if kind == "X":
                nodes, model, params = split_instance(tokens)
                nodes = [net(n, mapping, prefix) for n in nodes]
                if model in subckts:
                    inner_ports = subckts[model][0]
                    if len(inner_ports) != len(nodes):
                        raise NetlistError(f"{tokens[0]} gives {len(nodes)} nodes to {model}, "
                                           f"which has {len(inner_ports)} ports")
                    expand(model, dict(zip(inner_ports, nodes)), prefix + tokens[0] + "/")
                    continue
                signal = nodes[:-1] if MOS.match(model) else nodes
                if drop_tied and len(set(signal)) == 1:
                    dropped[0] += 1
                    continue
                out.append(" ".join([f"X{len(out)}"] + nodes + [model] + params))
            elif kind in ("C", "R"):
                if devices_only:
                    continue
                if len(tokens) < 4:
                    raise NetlistError(f"element with too few fields: {' '.join(tokens)}")
                a, b = net(tokens[1], mapping, prefix), net(tokens[2], mapping, prefix)
                if a == b:
                    continue
                out.append(" ".join([f"{kind}{len(out)}", a, b] + tokens[3:]))
            else:
                raise NetlistError(f"element kind {kind} is not expected in an extraction")

    expand(cell, {p: p for p in ports}, "")
    return ports, out, dropped[0]


UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """A SPICE value such as 0.5f or 2e-15 in farads."""
    value = text.lower()[:-1] if text.lower().endswith("ff") else text.lower()
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)", value)
    if not match:
        raise NetlistError(f"capacitance {text} is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def merge_capacitors(lines):
    """One capacitor for each pair of nets, holding the sum of all between them."""
    totals = {}
    kept = []
    for line in lines:
        tokens = line.split()
        if tokens[0][0] != "C":
            kept.append(line)
            continue
        if len(tokens) != 4:
            raise NetlistError(f"capacitor with parameters cannot be merged: {line}")
        pair = tuple(sorted(tokens[1:3]))
        totals[pair] = totals.get(pair, 0.0) + farads(tokens[3])
    merged = [f"C{index} {a} {b} {value * 1e15:.6g}f"
              for index, ((a, b), value) in enumerate(totals.items())]
    return kept + merged


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("output")
    ap.add_argument("--drop-tied", action="store_true")
    ap.add_argument("--devices-only", action="store_true")
    ap.add_argument("--merge-caps", action="store_true")
    args = ap.parse_args(argv)
    try:
        with open(args.netlist) as f:
            subckts = parse(f.read())
        ports, lines, dropped = flatten(subckts, args.cell, args.drop_tied, args.devices_only)
        if args.merge_caps:
            lines = merge_capacitors(lines)
    except (OSError, NetlistError) as err:
        print(f"flatten_netlist: {err}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if line[0] == "X")
    caps = sum(1 for line in lines if line[0] == "C")
    with open(args.output, "w") as f:
        f.write(f"* {args.cell}: generated by tools/flatten_netlist.py from Magic's extraction "
                f"{args.netlist}\n")
        f.write(f"* {devices} devices, {caps} capacitors, {dropped} tied dummy devices left out\n")
        f.write(f".subckt {args.cell} {' '.join(ports)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {args.cell}\n")
    print(f"{args.cell}: {devices} devices, {caps} capacitors, {dropped} tied devices left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
