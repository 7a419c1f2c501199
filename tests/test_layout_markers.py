import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT_PYTHON = os.environ.get("LAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable
CHECK = os.path.join(ROOT, "layout", "marker_check.py")

# Writes a probe cell to argv[2]: an n+ diffusion 2 by 1 um with hvi and hvntm
# around it at the margins given in um (argv[3], argv[4]); a margin of "none"
# leaves that layer out.
PROBE = """
import sys
sys.path.insert(0, sys.argv[1])
import core
layout = core.db.Layout()
layout.dbu = 0.001
unit = core.Unit(layout, "probe")
diff = unit.draw("diff", core.dbox(0, 0, 2, 1))
unit.draw("nsdm", diff.enlarged(0.125, 0.125))
for layer, margin in (("hvi", sys.argv[3]), ("hvntm", sys.argv[4])):
    if margin != "none":
        unit.draw(layer, diff.enlarged(float(margin), float(margin)))
layout.write(sys.argv[2])
"""

# Writes the core's own primitives, each as the top cell of its own file in argv[2].
PRIMITIVES = """
import os, sys
sys.path.insert(0, sys.argv[1])
import core
for name, draw in (("nfet", lambda layout: core.nfet_unit(layout, 12.5, 0.5)),
                   ("ptap", lambda layout: core.substrate_tap(layout, 20.0))):
    layout = core.db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(os.path.join(sys.argv[2], name + ".gds"))
"""


def run(*arguments):
    return subprocess.run([LAYOUT_PYTHON] + list(arguments), capture_output=True, text=True, timeout=300)


def counts(gds):
    result = run(CHECK, gds)
    lines = result.stdout.split("\n")
    found = {line.split()[1]: int(line.split()[2]) for line in lines if line.strip()}
    return result.returncode, found


class MarkerCheck(unittest.TestCase):
    def folder(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        return folder

    def probe(self, hvi, hvntm):
        folder = self.folder()
        gds = os.path.join(folder, "probe.gds")
        made = run("-c", PROBE, os.path.join(ROOT, "layout"), gds, hvi, hvntm)
        self.assertEqual(made.returncode, 0, made.stderr)
        return gds

    def test_margins_at_the_rules_pass(self):
        self.assertEqual(counts(self.probe("0.18", "0.185")), (0, {"diff/tap.22": 0, "hvntm.3": 0}))

    def test_hvi_short_of_its_margin_fails(self):
        status, found = counts(self.probe("0.15", "0.185"))
        self.assertEqual(status, 1)
        self.assertGreater(found["diff/tap.22"], 0)
        self.assertEqual(found["hvntm.3"], 0)

    def test_hvntm_short_of_its_margin_fails(self):
        status, found = counts(self.probe("0.25", "0.15"))
        self.assertEqual(status, 1)
        self.assertEqual(found["diff/tap.22"], 0)
        self.assertGreater(found["hvntm.3"], 0)

    def test_hvntm_missing_fails(self):
        status, found = counts(self.probe("0.25", "none"))
        self.assertEqual(status, 1)
        self.assertGreater(found["hvntm.3"], 0)

    def test_nothing_marked_is_not_a_pass(self):
        result = run(CHECK, self.probe("none", "none"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("nothing to judge", result.stderr)

    def test_missing_file_is_not_a_pass(self):
        self.assertNotEqual(run(CHECK, os.path.join(self.folder(), "absent.gds")).returncode, 0)

    def test_core_primitives_alone_pass(self):
        folder = self.folder()
        made = run("-c", PRIMITIVES, os.path.join(ROOT, "layout"), folder)
        self.assertEqual(made.returncode, 0, made.stderr)
        for name in ("nfet", "ptap"):
            status, found = counts(os.path.join(folder, name + ".gds"))
            self.assertEqual(status, 0, f"{name}: {found}")


if __name__ == "__main__":
    unittest.main()
