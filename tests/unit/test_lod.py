#!/usr/bin/env python3
"""Length of diffusion tests"""

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "klayout", "lod.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import lod  # noqa: E402

CELL = "toy"

# rectangles in um, as (layer, left, bottom, right, top)
SHAPES = [
    # one finger, 0.26 to the left edge and 0.29 to the right
    ((65, 20), 0.00, 0.00, 0.70, 0.65),
    ((66, 20), 0.26, -0.13, 0.41, 0.78),
    # two fingers 0.25 apart on one diffusion
    ((65, 20), 2.00, 0.00, 3.10, 0.42),
    ((66, 20), 2.25, -0.13, 2.40, 0.55),
    ((66, 20), 2.65, -0.13, 2.80, 0.55),
    # a notched diffusion, 0.75 to the right edge below y=0.5 and 0.25 above
    ((65, 20), 4.00, 0.00, 4.70, 1.00),
    ((65, 20), 4.70, 0.00, 5.20, 0.50),
    ((66, 20), 4.30, -0.13, 4.45, 1.13),
    # a horizontal gate, 0.35 below and 0.40 above
    ((65, 20), 6.00, 0.00, 6.50, 0.90),
    ((66, 20), 5.87, 0.35, 6.63, 0.50),
    # three fingers, the last with two gates on its lower side
    ((65, 20), 8.00, 0.00, 9.65, 0.50),
    ((66, 20), 8.26, -0.13, 8.41, 0.63),
    ((66, 20), 8.68, -0.13, 8.83, 0.63),
    ((66, 20), 9.10, -0.13, 9.25, 0.63),
    # a diffusion in three strips on the upper side: 0.2 wide to 0.9, 0.1 to 0.5 and 0.3 to 0.2
    ((65, 20), 11.00, 0.00, 11.55, 0.60),
    ((65, 20), 11.55, 0.00, 11.85, 0.30),
    ((65, 20), 11.55, 0.40, 12.25, 0.60),
    ((66, 20), 11.20, -0.13, 11.35, 0.73),
]

NETLIST = """* toy
.subckt toy A B VGND VNB
X0 D1 A VGND VNB nfet w=0.65 l=0.15 x=0.26 y=0
X1 D2 A VGND VNB nfet w=0.42 l=0.15 x=2.25 y=0
X2 VGND A D2 VNB nfet w=0.42 l=0.15 x=2.65 y=0
X3 D3 B VGND VNB nfet w=1 l=0.15 x=4.3 y=0
X4 D4 B VGND VNB nfet w=0.5 l=0.15 x=6 y=0.35
X5 D5 A VGND VNB nfet w=0.5 l=0.15 x=8.26 y=0
X6 VGND A D5 VNB nfet w=0.5 l=0.15 x=8.68 y=0
X7 D5 A VGND VNB nfet w=0.5 l=0.15 x=9.1 y=0
X8 D6 B VGND VNB nfet w=0.6 l=0.15 x=11.2 y=0
.ends
"""

# sa, sb and sd measured by hand from SHAPES
HAND = {
    "X0": (0.26, 0.29, 0.0),
    "X1": (0.25, 0.70, 0.25),
    "X2": (0.65, 0.30, 0.25),
    # 1 / (sb + 0.075) = 0.5 / (0.75 + 0.075) + 0.5 / (0.25 + 0.075)
    "X3": (0.30, 1 / (0.5 / 0.825 + 0.5 / 0.325) - 0.075, 0.0),
    "X4": (0.35, 0.40, 0.0),
    # through 0.27 of diffusion and a gate on each side it passes
    "X5": (0.26, 0.40 + 0.15 + 0.27 + 0.15 + 0.27, 0.27),
    "X6": (0.26 + 0.15 + 0.27, 0.40 + 0.15 + 0.27, 0.27),
    "X7": (0.26 + 0.15 + 0.27 + 0.15 + 0.27, 0.40, 0.27),
    # upper side in strips 0.3 wide at 0.50, 0.1 at 0.20 and 0.2 at 0.90 from the gate's edge
    "X8": (0.20, 0.6 / (0.3 / 0.575 + 0.1 / 0.275 + 0.2 / 0.975) - 0.075, 0.0),
}


def write_layout(path, shapes=SHAPES):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for (layer, datatype), left, bottom, right, top in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(path)


def parameters(line):
    return {word.split("=")[0]: word.split("=")[1] for word in line.split() if "=" in word}


class Lod(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="epoxy-lod-")
        self.gds = os.path.join(self.folder.name, "toy.gds")
        write_layout(self.gds)

    def tearDown(self):
        self.folder.cleanup()

    def annotate(self, netlist=NETLIST):
        return lod.annotate(lod.join_continuations(netlist), self.gds, CELL)

    def expect_error(self, netlist, *words):
        with self.assertRaises(lod.LodError) as caught:
            self.annotate(netlist)
        for word in words:
            self.assertIn(word, str(caught.exception))
        return str(caught.exception)

    def test_hand_measured_values(self):
        print("lod: toy layout against hand-measured sa, sb and sd")
        lines, rows = self.annotate()
        devices = {line.split()[0]: parameters(line) for line in lines if line.startswith("X")}
        self.assertEqual(set(devices), set(HAND))
        for name, (sa, sb, sd) in HAND.items():
            with self.subTest(device=name):
                self.assertAlmostEqual(float(devices[name]["sa"]), sa, places=4)
                self.assertAlmostEqual(float(devices[name]["sb"]), sb, places=4)
                self.assertAlmostEqual(float(devices[name]["sd"]), sd, places=4)
                self.assertNotIn("x", devices[name])
                self.assertNotIn("y", devices[name])
        self.assertEqual(len(rows), len(HAND))
        self.assertEqual(rows[4].split()[4], "y")

    def test_sides_are_not_swapped(self):
        print("lod: the lower side is sa on a one-sided layout")
        lines, _ = self.annotate()
        x0 = parameters(next(line for line in lines if line.startswith("X0 ")))
        self.assertLess(float(x0["sa"]), float(x0["sb"]))

    def test_other_lines_kept(self):
        lines, _ = self.annotate()
        self.assertEqual(lines[0], "* toy")
        self.assertEqual(lines[-2], ".ends")

    def test_position_on_no_gate_fails_by_name(self):
        print("lod: a device off every gate fails by name")
        self.expect_error(NETLIST.replace("x=0.26 y=0", "x=1.0 y=0"), "X0", "no gate")

    def test_probe_just_inside_and_just_past_the_gate(self):
        # the probe square is 5 nm, so a corner 5 nm inside the right edge fits and 4 nm does not
        self.annotate(NETLIST.replace("x=0.26 y=0", "x=0.405 y=0"))
        self.expect_error(NETLIST.replace("x=0.26 y=0", "x=0.406 y=0"), "X0", "no gate")

    def test_width_just_inside_and_just_past_the_tolerance(self):
        self.annotate(NETLIST.replace("X0 D1 A VGND VNB nfet w=0.65", "X0 D1 A VGND VNB nfet w=0.6509"))
        self.expect_error(NETLIST.replace("X0 D1 A VGND VNB nfet w=0.65", "X0 D1 A VGND VNB nfet w=0.6511"),
                          "X0", "w=0.6511")

    def test_wrong_length_fails(self):
        self.expect_error(NETLIST.replace("X4 D4 B VGND VNB nfet w=0.5 l=0.15", "X4 D4 B VGND VNB nfet w=0.5 l=0.18"),
                          "X4", "long")

    def test_gate_without_device_fails(self):
        print("lod: a gate with no device fails")
        netlist = "\n".join(line for line in NETLIST.split("\n") if not line.startswith("X2 "))
        self.expect_error(netlist, "1 gates have no device", "(2.650, 0.000)")

    def test_two_devices_on_one_gate_fail(self):
        netlist = NETLIST.replace("x=2.65 y=0", "x=2.25 y=0.1")
        self.expect_error(netlist, "X1", "X2", "same gate")

    def test_missing_position_fails(self):
        self.expect_error(NETLIST.replace(" x=0.26 y=0", ""), "X0", "no position")

    def test_garbled_position_fails(self):
        self.expect_error(NETLIST.replace("x=0.26", "x=0.2q6"), "X0", "unreadable")

    def test_parameters_already_present_fail(self):
        self.expect_error(NETLIST.replace("x=0.26 y=0", "x=0.26 y=0 sa=1"), "X0", "already has sa")

    def test_missing_cell_fails(self):
        with self.assertRaises(lod.LodError) as caught:
            lod.annotate(lod.join_continuations(NETLIST), self.gds, "other")
        self.assertIn("other is not in", str(caught.exception))

    def test_unreadable_layout_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"not a layout")
        with self.assertRaises(lod.LodError):
            lod.annotate(lod.join_continuations(NETLIST), path, CELL)

    def test_gate_without_two_opposite_sides_fails(self):
        # poly ends on the diffusion, so diffusion lies on three sides of the gate
        shapes = SHAPES[:1] + [((66, 20), 0.26, 0.20, 0.41, 0.78)]
        write_layout(self.gds, shapes)
        netlist = "X0 D1 A VGND VNB nfet w=0.45 l=0.15 x=0.26 y=0.2\n"
        self.expect_error(netlist, "not beside two opposite edges")

    def test_command_rewrites_netlist_and_writes_report(self):
        print("lod: the command rewrites the netlist and writes its report")
        netlist = os.path.join(self.folder.name, "toy.spice")
        with open(netlist, "w") as handle:
            handle.write(NETLIST)
        done = subprocess.run([sys.executable, SCRIPT, self.gds, CELL, netlist], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn(f"on {len(HAND)} devices", done.stdout)
        with open(netlist) as handle:
            text = handle.read()
        self.assertIn("sa=0.2600 sb=0.2900 sd=0.0000", text)
        with open(os.path.join(self.folder.name, "toy.lod")) as handle:
            report = [line for line in handle if not line.startswith("#")]
        self.assertEqual(report[0].split(), ["X0", "nfet", "0.260", "0.000", "x", "0.2600", "0.2900", "0.0000"])

    def test_command_fails_and_leaves_netlist(self):
        netlist = os.path.join(self.folder.name, "toy.spice")
        broken = NETLIST.replace("x=0.26 y=0", "x=1.0 y=0")
        with open(netlist, "w") as handle:
            handle.write(broken)
        done = subprocess.run([sys.executable, SCRIPT, self.gds, CELL, netlist], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("X0", done.stderr)
        with open(netlist) as handle:
            self.assertEqual(handle.read(), broken)


if __name__ == "__main__":
    unittest.main(verbosity=2)
