#!/usr/bin/env python3
"""Merge the parallel fingers of the extracted op-amp and add its well junctions"""

import argparse
import collections
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUBSTRATE = "VSS"

# N-well to substrate junction
# The kit has no device for a plain n-well, and the sign-off takes no diode in an
# extraction. The figures are those of the kit's isolation box's outer junction (NWell to
# substrate, ddnwpsub at a drawn distance of zero), whose side wall is the n-well's own.
# Each well gets the area and side-wall terms with their grading, and one corner term.
# They are taken at a reverse bias of 0.75 V, near the input pair's tail (0.70 to 0.83 V)
# and the CMFB tail (0.81 to 0.88 V). A well on VDD sits at 1.08 to 1.32 V.
WELL_BIAS = 0.75
WELL_AREA = (70.13e-18, 0.3357, 0.3874)        # F/um2, built-in potential V, grading
WELL_SIDE = (471.3e-18, 0.6372, 0.2843)        # F/um
WELL_CORNER = (14.4 * 389.8e-18, 0.51, 0.3029)  # F


def graded(figure, bias=WELL_BIAS):
    zero_bias, potential, grading = figure
    return zero_bias / (1 + bias / potential) ** grading


def well_capacitance(area, perimeter):
    """Junction capacitance of a well of the given area in um2 and perimeter in um."""
    return area * graded(WELL_AREA) + perimeter * graded(WELL_SIDE) + graded(WELL_CORNER)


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


def read_wells(path):
    """Area, perimeter and outline of every n-well, as layout/wells.py writes them."""
    wells = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if fields[0] != "nwell" or len(fields) < 6:
                    raise ValueError
                area, perimeter = float(fields[1]), float(fields[2])
                outline = [tuple(float(value) for value in point.split(",")) for point in fields[3:]]
                if not (area > 0 and perimeter > 0) or any(len(point) != 2 for point in outline):
                    raise ValueError
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: not an n-well line: {line.strip()}") from None
            wells.append((area, perimeter, outline))
    if not wells:
        raise ValueError(f"{path}: no n-well")
    return wells


def read_pmos(path):
    """Location in um and bulk net of every pMOS in Magic's extraction file."""
    scale = None
    devices = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["scale"]:
                # The third figure is the length unit in centimicrons
                scale = float(fields[3]) / 100
            elif fields[:3] == ["device", "msubckt", "sg13_lv_pmos"]:
                if scale is None:
                    raise ValueError(f"{path}: device before the scale line")
                bulk = re.search(r'"([^"]+)"', line)
                if not bulk:
                    raise ValueError(f"{path}: no bulk net in: {line.strip()}")
                devices.append((float(fields[3]) * scale, float(fields[4]) * scale, bulk.group(1)))
    if not devices:
        raise ValueError(f"{path}: no sg13_lv_pmos device")
    return devices


def inside(point, outline):
    """Whether a point lies inside a polygon, by counting crossings of a ray to the right."""
    x, y = point
    crossings = 0
    for (x1, y1), (x2, y2) in zip(outline, outline[1:] + outline[:1]):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            crossings += 1
    return crossings % 2 == 1


def junctions(wells, devices):
    """One junction capacitor from the net of each n-well to the substrate.

    A well takes the bulk net of the pMOS devices inside it. A well with none, or with
    two bulk nets, cannot be named and fails, and so does a pMOS outside every well.
    """
    for x, y, net in devices:
        if not any(inside((x, y), outline) for _, _, outline in wells):
            raise ValueError(f"pMOS at ({x:g}, {y:g}) on {net} lies in no n-well")
    lines = []
    for index, (area, perimeter, outline) in enumerate(wells):
        nets = {net for x, y, net in devices if inside((x, y), outline)}
        if len(nets) != 1:
            found = ", ".join(sorted(nets)) or "no pMOS"
            raise ValueError(f"n-well {index} at {outline[0]} holds {found}, so its net is unknown")
        capacitance = well_capacitance(area, perimeter)
        lines.append(f"Cwell{index} {nets.pop()} {SUBSTRATE} {1e15 * capacitance:.6g}f")
    return lines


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
    parser.add_argument("--wells", required=True, help="n-well outlines from layout/wells.py")
    parser.add_argument("--ext", required=True, help="Magic's extraction file, for the pMOS bulk nets")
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

    # Add the junction of every n-well
    try:
        wells = junctions(read_wells(args.wells), read_pmos(args.ext))
    except (OSError, ValueError) as error:
        sys.exit(f"merge: {error}")
    unknown = sorted({line.split()[1] for line in wells} - nets)
    if unknown:
        sys.exit(f"merge: n-well nets that the netlist lacks: {' '.join(unknown)}")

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
        handle.write("\n".join(merged + others + wells) + "\n")
        handle.write(".ends opamp\n")
    print(f"merge: {len(merged)} devices from the fingers, {len(others)} other elements, "
          f"{len(wells)} n-well junctions, in {args.output}")


if __name__ == "__main__":
    main()
