#!/usr/bin/env python3
"""Length of diffusion of extracted transistors"""

import argparse
import re
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)

# Magic's internal unit, the side of the probe square at a device's position
PROBE_UM = 0.005
SIZE_TOLERANCE_UM = 0.001


class LodError(Exception):
    pass


class Gate:
    def __init__(self, box, dbu):
        self.box = box
        self.dbu = dbu
        self.device = None


def um(value, dbu):
    return value * dbu


def read_layout(gds, cell_name):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LodError(f"can't read {gds}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LodError(f"{cell_name} is not in {gds}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    active = (region(DIFF) + region(TAP)).merged()
    poly = region(POLY)
    return layout.dbu, active, poly


def gates_of(active, poly, dbu, cell_name):
    gates = []
    for polygon in (active & poly).merged().each():
        if not polygon.is_box():
            box = polygon.bbox()
            raise LodError(f"{cell_name}: the gate at ({um(box.left, dbu):.3f}, {um(box.bottom, dbu):.3f}) "
                           f"is not a rectangle")
        gates.append(Gate(polygon.bbox(), dbu))
    return gates


def channel_axis(gate, active, poly, cell_name):
    """x when diffusion lies left and right of the gate, y when below and above"""
    box = gate.box
    source_drain = active - poly
    sides = {
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
    }
    touched = {name for name, side in sides.items() if not (source_drain & db.Region(side)).is_empty()}
    if touched == {"left", "right"}:
        return "x"
    if touched == {"bottom", "top"}:
        return "y"
    where = f"({um(box.left, gate.dbu):.3f}, {um(box.bottom, gate.dbu):.3f})"
    raise LodError(f"{cell_name}: the gate at {where} has diffusion beside "
                   f"{', '.join(sorted(touched)) or 'no edge'}, not beside two opposite edges")


def lod(gate, axis, active, gates):
    """sa, sb and sd in database units, and the gate's length and width"""
    box = gate.box
    if axis == "x":
        low, high, across_low, across_high = box.left, box.right, box.bottom, box.top
    else:
        low, high, across_low, across_high = box.bottom, box.top, box.left, box.right
    length = high - low
    width = across_high - across_low

    # cut the width into strips at every diffusion corner inside it
    cuts = {across_low, across_high}
    for polygon in active.each():
        for point in polygon.each_point_hull():
            across = point.y if axis == "x" else point.x
            if across_low < across < across_high:
                cuts.add(across)
    cuts = sorted(cuts)

    # sum the inverse distances of every strip by its share of the width
    inverse_a = 0.0
    inverse_b = 0.0
    bounds = active.bbox()
    for start, end in zip(cuts, cuts[1:]):
        if axis == "x":
            strip = db.Box(bounds.left, start, bounds.right, end)
        else:
            strip = db.Box(start, bounds.bottom, end, bounds.top)
        piece = piece_holding(active & db.Region(strip), box, gate.dbu)
        if axis == "x":
            side_a, side_b = low - piece.left, piece.right - high
        else:
            side_a, side_b = low - piece.bottom, piece.top - high
        share = (end - start) / width
        inverse_a += share / (side_a + length / 2)
        inverse_b += share / (side_b + length / 2)
    sa = 1 / inverse_a - length / 2
    sb = 1 / inverse_b - length / 2

    # measure the spacing to the nearest gate on the middle line
    middle = (across_low + across_high) // 2
    if axis == "x":
        line = db.Box(bounds.left, middle, bounds.right, middle + 1)
    else:
        line = db.Box(middle, bounds.bottom, middle + 1, bounds.top)
    piece = piece_holding(active & db.Region(line), box, gate.dbu)
    spacings = []
    for other in gates:
        if other is gate:
            continue
        other_box = other.box
        if not other_box.overlaps(line) or not piece.overlaps(other_box):
            continue
        if axis == "x":
            if other_box.right <= low:
                spacings.append(low - other_box.right)
            elif other_box.left >= high:
                spacings.append(other_box.left - high)
        else:
            if other_box.top <= low:
                spacings.append(low - other_box.top)
            elif other_box.bottom >= high:
                spacings.append(other_box.bottom - high)
    sd = min(spacings) if spacings else 0
    return sa, sb, sd, length, width


def piece_holding(region, box, dbu):
    held = [polygon for polygon in region.each() if polygon.bbox().overlaps(box)]
    if len(held) != 1 or not held[0].is_box():
        where = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
        raise LodError(f"the diffusion beside the gate at {where} is not one rectangle within a strip")
    return held[0].bbox()


def parse_number(text):
    value = float(text)
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(text)
    return value


def annotate(lines, gds, cell_name):
    dbu, active, poly = read_layout(gds, cell_name)
    gates = gates_of(active, poly, dbu, cell_name)
    probe = round(PROBE_UM / dbu)
    tolerance = SIZE_TOLERANCE_UM / dbu + 1e-9
    out = []
    rows = []
    for line in lines:
        if not re.match(r"^[Xx]", line):
            out.append(line)
            continue
        words = line.split()
        name = words[0]
        parameters = {}
        kept = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
                if key.lower() in ("x", "y"):
                    continue
                if key.lower() in ("sa", "sb", "sd"):
                    raise LodError(f"{cell_name}: {name} already has {key}")
            kept.append(word)
        if "x" not in parameters or "y" not in parameters:
            raise LodError(f"{cell_name}: {name} has no position (x= and y=)")
        try:
            x, y = parse_number(parameters["x"]), parse_number(parameters["y"])
            w, l = parse_number(parameters["w"]), parse_number(parameters["l"])
        except (KeyError, ValueError):
            raise LodError(f"{cell_name}: {name} has a missing or unreadable x, y, w or l")

        # find the gate under the device's position
        corner = db.Point(round(x / dbu), round(y / dbu))
        square = db.Box(corner.x, corner.y, corner.x + probe, corner.y + probe)
        under = [gate for gate in gates if gate.box.contains(square.p1) and gate.box.contains(square.p2)]
        where = f"({x:.3f}, {y:.3f})"
        if not under:
            raise LodError(f"{cell_name}: {name} at {where} lies on no gate of the layout")
        if len(under) > 1:
            raise LodError(f"{cell_name}: {name} at {where} lies on {len(under)} gates")
        gate = under[0]
        if gate.device is not None:
            raise LodError(f"{cell_name}: {name} and {gate.device} lie on the same gate at {where}")
        gate.device = name

        axis = channel_axis(gate, active, poly, cell_name)
        sa, sb, sd, length, width = lod(gate, axis, active, gates)
        if abs(length - l / dbu) > tolerance or abs(width - w / dbu) > tolerance:
            raise LodError(f"{cell_name}: {name} at {where} has w={w:g} l={l:g} but its gate is "
                           f"{um(width, dbu):g} wide and {um(length, dbu):g} long")
        values = [f"{um(value, dbu):.4f}" for value in (sa, sb, sd)]
        kept += [f"sa={values[0]}", f"sb={values[1]}", f"sd={values[2]}"]
        out.append(" ".join([name] + kept))
        model = [word for word in kept if "=" not in word][-1]
        rows.append(f"{name} {model} {x:.3f} {y:.3f} {axis} {' '.join(values)}")

    lost = [gate for gate in gates if gate.device is None]
    if lost:
        box = lost[0].box
        raise LodError(f"{cell_name}: {len(lost)} gates have no device in the netlist, the first at "
                       f"({um(box.left, dbu):.3f}, {um(box.bottom, dbu):.3f})")
    return out, rows


def join_continuations(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def main():
    parser = argparse.ArgumentParser(description="write sa, sb and sd on every device of an extracted cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("netlist", help="rewritten in place")
    parser.add_argument("--report", help="one row a device (default: the netlist with .lod for its suffix)")
    arguments = parser.parse_args()
    report = arguments.report or re.sub(r"\.[^./]*$", "", arguments.netlist) + ".lod"
    try:
        with open(arguments.netlist) as handle:
            lines = join_continuations(handle.read())
        out, rows = annotate(lines, arguments.gds, arguments.cell)
        with open(arguments.netlist, "w") as handle:
            handle.write("\n".join(out))
        with open(report, "w") as handle:
            handle.write(f"# length of diffusion of {arguments.cell}, written by klayout/lod.py from {arguments.gds}\n")
            handle.write("# device model x y axis sa sb sd, in um\n")
            handle.write("\n".join(rows) + "\n")
    except (LodError, OSError) as error:
        print(f"lod: error: {error}", file=sys.stderr)
        return 1
    print(f"lod: {arguments.cell} sa, sb and sd on {len(rows)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
