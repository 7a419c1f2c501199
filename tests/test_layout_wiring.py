import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT_PYTHON = os.environ.get("LAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable

# Two metal 3 bars 0.2 um apart, under the 0.3 um spacing, drawn as the
# wires named on the command line; prints "clear" or the check's complaint.
PROBE = """
import sys
sys.path.insert(0, sys.argv[1])
import core
layout = core.db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")
wiring = core.Wiring(cell)
wiring.add("met3", core.dbox(0, 0, 1, 10), sys.argv[2])
wiring.add("met3", core.dbox(1.2, 0, 2.2, 10), sys.argv[3])
try:
    wiring.check()
    print("clear")
except ValueError as fault:
    print("fault:", fault)
"""

# The drawn core's wires on the checked layers, from its own Wiring object.
DRAWN = """
import sys
sys.path.insert(0, sys.argv[1])
import core
wires = set()
checked = core.Wiring.check
def record(self):
    wires.update(wire for layer, box, wire in self.shapes if layer in core.METAL_SPACE)
    checked(self)
core.Wiring.check = record
layout = core.db.Layout()
layout.dbu = 0.001
core.draw_core(layout)
print(" ".join(sorted(wires)))
"""


def run(script, *arguments):
    result = subprocess.run([LAYOUT_PYTHON, "-c", script, os.path.join(ROOT, "layout")] + list(arguments),
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(result.stderr)
    return result.stdout.strip()


def check(first, second):
    return run(PROBE, first, second)


class KelvinWires(unittest.TestCase):
    def test_sense_beside_force_is_a_fault(self):
        self.assertTrue(check("SP.sense", "SP.force").startswith("fault: met3: SP.sense"))

    def test_force_beside_sense_is_a_fault(self):
        self.assertTrue(check("SN.force", "SN.sense").startswith("fault: met3: SN.force"))

    def test_one_wire_is_clear(self):
        self.assertEqual(check("SP.sense", "SP.sense"), "clear")

    def test_other_nets_are_a_fault(self):
        self.assertTrue(check("AP", "AN").startswith("fault:"))

    def test_core_keeps_sense_and_force_apart(self):
        wires = run(DRAWN).split()
        for wire in ("SP.sense", "SP.force", "SN.sense", "SN.force"):
            self.assertIn(wire, wires)
        self.assertNotIn("SP", wires)
        self.assertNotIn("SN", wires)


if __name__ == "__main__":
    unittest.main()
