import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TEMPLATE = os.path.join(HERE, "cases", "trim_search.sp")

CODES = range(-32, 32)
MOST_READS = 9   # code 0, four jumps and four walking steps
RESULT = re.compile(r"^trim_ok=(\S+) trim_code=(\S+) trim_offset_mv=(\S+) trim_reads=(\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*error\b", re.I | re.M)

# OFFSETS AGAINST CODE, mV
# B-source expressions that Python evaluates as well: v(code) is the code and
# u() the unit step
LINEAR = "7.3 - 0.5*v(code)"
# steps from about 0.19 mV at code -32 to 0.81 mV at code 31, and the reverse
GROWING_STEPS = "7.3 - 0.5*v(code) - 0.005*v(code)*v(code)"
SHRINKING_STEPS = "7.3 - 0.5*v(code) + 0.005*v(code)*v(code)"
# 2 mV from code -1 to code 0, 0.5 mV elsewhere
CARRY = "{} - 0.5*v(code) + 1.5*u(-0.5 - v(code))"
SHORT_STEP = "{} - 0.4*v(code)"
LONG_STEP = "{} - 0.6*v(code)"


def offset_mv(expression, code):
    names = {"code": "code", "v": lambda node: float(code), "u": lambda x: 1.0 if x > 0 else 0.0}
    return eval(expression, {"__builtins__": {}}, names)


def best_offset_mv(expression):
    return min(abs(offset_mv(expression, code)) for code in CODES)


def best_code(expression):
    return min(CODES, key=lambda code: abs(offset_mv(expression, code)))


def run_search(expression="0", drop=(), extra=(), start=None):
    # extra: element lines placed ahead of the control block; start: trim_start
    with open(TEMPLATE) as handle:
        lines = handle.read().replace("OFFSET_EXPRESSION", expression).splitlines()
    if start is not None:
        lines.insert(lines.index("set trim_step_mv = 0.5") + 1, f"set trim_start = {start}")
    lines = [line for line in lines if not line.split() or line.split()[0] not in drop]
    control = lines.index(".control")
    lines[control:control] = list(extra)
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "trim_search.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        # from the root, where the deck's include of the search resolves
        result = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    match = RESULT.search(result.stdout)
    if not match:
        return log, None
    ok, code, offset, reads = match.groups()
    return log, dict(ok=int(ok), code=int(code), offset_mv=float(offset), reads=int(reads))


class TrimSearch(unittest.TestCase):
    def search(self, expression="0", drop=(), extra=(), start=None):
        log, found = run_search(expression, drop, extra, start)
        self.assertIsNotNone(found, log)
        self.assertLessEqual(found["reads"], MOST_READS)
        return log, found

    def assertBestCode(self, expression, start=None):
        log, found = self.search(expression, start=start)
        self.assertEqual(found["ok"], 1, log)
        self.assertNotRegex(log, ERROR)
        self.assertAlmostEqual(found["offset_mv"], offset_mv(expression, found["code"]), delta=1e-4)
        # a tie between two codes may go either way
        self.assertLessEqual(abs(found["offset_mv"]), best_offset_mv(expression) + 1e-6,
                             f"code {found['code']} at {found['offset_mv']} mV, "
                             f"best {best_code(expression)} at {offset_mv(expression, best_code(expression)):.4g} mV")
        return found

    # LINEAR
    def test_linear_offset(self):
        self.assertEqual(best_code(LINEAR), 15)
        found = self.assertBestCode(LINEAR)
        self.assertEqual(found["code"], 15)

    # UNEQUAL STEPS
    def test_steps_growing_with_code(self):
        self.assertBestCode(GROWING_STEPS)

    # 0.245 mV at code 17 rounds to no jump, and the walk finds code 18
    def test_steps_shrinking_with_code(self):
        self.assertBestCode(SHRINKING_STEPS)

    def test_large_carry_step_from_far_below(self):
        self.assertBestCode(CARRY.format(-7.3))

    # the jump to -3 overshoots to +1.7 mV, and the walk finds -1 at +0.7 mV
    def test_large_carry_step_from_within_the_step(self):
        self.assertBestCode(CARRY.format(-1.3))

    # START CODE
    def test_start_at_the_best_code_takes_one_reading(self):
        found = self.assertBestCode(LINEAR, start=15)
        self.assertEqual((found["code"], found["reads"]), (15, 1))

    def test_start_away_from_the_best_code(self):
        for start in (-32, -3, 31):
            with self.subTest(start=start):
                self.assertEqual(self.assertBestCode(LINEAR, start=start)["code"], 15)

    # CLAMPS
    def test_offset_beyond_reach_clamps_at_top(self):
        found = self.assertBestCode("20 - 0.5*v(code)")
        self.assertEqual(found["code"], 31)

    def test_offset_beyond_reach_clamps_at_bottom(self):
        found = self.assertBestCode("-20 - 0.5*v(code)")
        self.assertEqual(found["code"], -32)

    # STEP AWAY FROM NOMINAL
    def test_step_20_percent_short(self):
        found = self.assertBestCode(SHORT_STEP.format(7.3))
        self.assertEqual(found["code"], 18)

    def test_step_20_percent_long(self):
        found = self.assertBestCode(LONG_STEP.format(7.3))
        self.assertEqual(found["code"], 12)

    # 0.22 mV rounds to no jump, and the walk finds code 1 at -0.18 mV
    def test_step_20_percent_short_within_half_a_nominal_step(self):
        self.assertBestCode(SHORT_STEP.format(0.22))

    # BAD INPUTS
    def test_missing_input_fails(self):
        log, found = self.search(drop=("BVOS", "RVOS"))
        self.assertEqual(found["ok"], 0)
        self.assertRegex(log, ERROR)

    def test_railed_reading_fails(self):
        log, found = self.search("500")
        self.assertEqual(found["ok"], 0, log)

    def test_reading_railed_after_the_first_move_fails(self):
        log, found = self.search(LINEAR + " + 500*u(v(code) - 0.5)")
        self.assertEqual(found["ok"], 0, log)
        self.assertEqual(found["reads"], 2)

    def test_failed_operating_point_fails(self):
        # from code 10 up, x has no solution, so the operating point at the
        # first jump (code 15) fails
        unsolvable = ["BX x 0 i = v(x)*v(x) + u(v(code) - 10) - 0.5", "RX x 0 1e12"]
        log, found = self.search(LINEAR, extra=unsolvable)
        self.assertIn("DC solution failed", log)
        self.assertEqual(found["ok"], 0, log)


if __name__ == "__main__":
    unittest.main()
