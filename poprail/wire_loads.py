"""Wiring capacitance a net of an extracted netlist, for the loads of the schematic top."""
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    suffix = match.group(2).lower()
    if suffix in ("", "f"):
        scale = 1.0 if suffix == "" else SCALE["f"]
    elif suffix[0] in SCALE:
        scale = SCALE[suffix[0]]
    else:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * scale


def net_loads(path):
    """Sum every extracted capacitor on each net (coupling counted on both of its nets), in F."""
    loads = {}
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or len(fields) < 4:
            continue
        farads = value(fields[3])
        for net in fields[1:3]:
            loads[net] = loads.get(net, 0.0) + farads
    if not loads:
        raise ValueError(f"no capacitors in {path}")
    return loads


def main(argv):
    loads = net_loads(argv[1])
    nets = argv[2:] or sorted(loads, key=loads.get, reverse=True)
    for net in nets:
        print(f"{net:12s} {loads.get(net, 0.0) * 1e15:8.1f} fF")


if __name__ == "__main__":
    main(sys.argv)
