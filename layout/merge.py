#!/usr/bin/env python3
"""Merge the parallel fingers of the extracted op-amp"""

import argparse
import collections
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def value(text):
    """Read a SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    """Return the lines with every group of parallel MOS fingers as one device.

    Fingers are parallel when gate, bulk, model, width and length agree and their
    source and drain join the same two nets. Junction areas and perimeters add up, so
    the model takes them as given for the merged device. Each finger's drain area and
    perimeter belong to the net on its drain and its source's to the net on its source,
    whichever way round the finger is drawn. A finger whose four terminals are all one
    net is a dummy and is left out.
    """
    groups = collections.OrderedDict()
    others = []
    for line in lines:
        fields = line.split()
        if not fields or not line.startswith("X") or len(fields) < 6 or fields[5] not in MOS:
            others.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if drain == gate == source == bulk:
            continue
        key = (model, tuple(sorted((drain, source))), gate, bulk, params["w"], params["l"])
        groups.setdefault(key, []).append((drain, source, params))
    merged = []
    for index, (key, fingers) in enumerate(sorted(groups.items())):
        model, (first, second), gate, bulk, width, length = key
        # Area and perimeter on each of the two nets
        area = collections.Counter()
        perimeter = collections.Counter()
        for drain, source, params in fingers:
            area[drain] += value(params.get("ad", "0"))
            area[source] += value(params.get("as", "0"))
            perimeter[drain] += value(params.get("pd", "0"))
            perimeter[source] += value(params.get("ps", "0"))
        merged.append(f"XM{index} {first} {gate} {second} {bulk} {model} w={value(width) * len(fingers):.6g} "
                      f"l={length} ng={len(fingers)} ad={area[first]:.6g} as={area[second]:.6g} "
                      f"pd={perimeter[first]:.6g} ps={perimeter[second]:.6g} pre_layout=0")
    return merged, canonical(others)


def canonical(lines):
    """The other elements in an order and with names of their own.

    Magic writes them in an order that changes from run to run, and ngspice numbers nodes
    and draws each device's mismatch in the order of the netlist, so an unsorted netlist
    gives another simulation on every build.
    """
    elements = []
    for line in lines:
        fields = line.split()
        if fields[0][0] == "C":
            fields[1:3] = sorted(fields[1:3])
        elements.append((fields[0][0], fields[1:]))
    ordered = []
    counts = collections.Counter()
    for letter, rest in sorted(elements):
        ordered.append(" ".join([f"{letter}{counts[letter]}"] + rest))
        counts[letter] += 1
    return ordered


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flat", help="flat netlist from Magic")
    parser.add_argument("schematic", help="schematic netlist, for the port order")
    parser.add_argument("output")
    args = parser.parse_args()

    ports = None
    with open(args.schematic) as handle:
        for line in handle:
            if line.lower().startswith(".subckt opamp "):
                ports = line.split()[2:]
    if not ports:
        sys.exit(f"merge: no .subckt opamp in {args.schematic}")
    with open(args.flat) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip() and not line.startswith("*")
                 and not line.startswith(".")]
    nets = {net for line in lines for net in line.split()[1:5]}
    missing = [port for port in ports if port not in nets]
    if missing:
        sys.exit(f"merge: ports without a net in {args.flat}: {' '.join(missing)}")

    merged, others = merge(lines)

    # Tie nets that only capacitors reach, such as resistor wells, to ground through 1e15 Ohm
    # A floating node makes every operating point start with gmin stepping.
    connected = set(ports)
    for line in merged + others:
        fields = line.split()
        if line.startswith("X"):
            connected.update(field for field in fields[1:] if "=" not in field)
    floating = sorted({net for line in others if line.startswith("C") for net in line.split()[1:3]} - connected)
    others += [f"Rfloat{index} {net} 0 1e15" for index, net in enumerate(floating)]
    with open(args.output, "w") as handle:
        handle.write("* opamp, extracted by Magic with capacitance, parallel fingers merged\n")
        handle.write(f".subckt opamp {' '.join(ports)}\n")
        handle.write("\n".join(merged + others) + "\n")
        handle.write(".ends opamp\n")
    print(f"merge: {len(merged)} devices from the fingers, {len(others)} other elements, in {args.output}")


if __name__ == "__main__":
    main()
