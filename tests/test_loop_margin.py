import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_margin  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "loop_margin.py")

# two real poles: 1 kHz and 10 MHz under 60 dB, crossover near 1 MHz
TWO_POLES = dict(gain=1e3, poles=(1e3, 10e6))
# the second pole at 2 MHz, so the margin is near 27 deg
LOW_MARGIN = dict(gain=1e3, poles=(1e3, 2e6))
# three poles that cross 0 dB past -180 deg, an unstable loop
THREE_POLES = dict(gain=1e3, poles=(1e3, 1e5, 1e5))


def loop(case, frequency, sign=1):
    value = sign * case["gain"]
    for pole in case["poles"]:
        value /= 1 + 1j * frequency / pole
    return value


def crossover_hz(case):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(case, middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def margin_deg(case):
    # phase summed pole by pole, so three poles do not wrap
    frequency = crossover_hz(case)
    return 180 - sum(math.degrees(math.atan(frequency / pole)) for pole in case["poles"])


def write_curve(folder, name, case, sign=1, start=1.0, points_per_decade=20, decades=9):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" frequency         loop_db           loop_deg         \n")
        for index in range(points_per_decade * decades + 1):
            frequency = start * 10 ** (index / points_per_decade)
            value = loop(case, frequency, sign)
            # principal phase, as a wrapped atan2 would give it
            handle.write(f" {frequency:.10e} {20 * math.log10(abs(value)):.10e} "
                         f"{math.degrees(cmath.phase(value)):.10e}\n")
    return path


def run_script(folder, *arguments):
    result = subprocess.run(["python3", SCRIPT, *arguments], cwd=folder, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, SIGNOFF_DIR=folder))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


class LoopMargin(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        for name in os.listdir(self.folder):
            os.remove(os.path.join(self.folder, name))
        os.rmdir(self.folder)

    def test_two_poles(self):
        write_curve(self.folder, "loop.txt", TWO_POLES)
        code, figures, error = run_script(self.folder, "loop.txt")
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["pm_deg"], margin_deg(TWO_POLES), delta=0.3)
        self.assertAlmostEqual(figures["crossover_mhz"], crossover_hz(TWO_POLES) / 1e6,
                               delta=0.02 * crossover_hz(TWO_POLES) / 1e6)
        self.assertAlmostEqual(figures["dc_gain_db"], 60.0, delta=0.1)

    def test_inverted_loop_prints_nothing(self):
        write_curve(self.folder, "loop.txt", TWO_POLES, sign=-1)
        code, figures, error = run_script(self.folder, "loop.txt")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("not negative feedback", error)

    def test_unstable_loop_reads_below_zero(self):
        # the wrapped phase passes +180 deg before the crossover; unwrapped it must not
        write_curve(self.folder, "loop.txt", THREE_POLES)
        code, figures, error = run_script(self.folder, "loop.txt")
        self.assertEqual(code, 0, error)
        self.assertLess(margin_deg(THREE_POLES), 0)
        self.assertAlmostEqual(figures["pm_deg"], margin_deg(THREE_POLES), delta=0.5)

    def test_sweep_from_one_kilohertz_fails(self):
        write_curve(self.folder, "loop.txt", TWO_POLES, start=1e3, decades=6)
        code, figures, error = run_script(self.folder, "loop.txt")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_no_crossover_fails(self):
        write_curve(self.folder, "loop.txt", dict(gain=1e3, poles=(1e12,)))
        code, figures, _ = run_script(self.folder, "loop.txt")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_worse_side_in_both_orders(self):
        write_curve(self.folder, "low.txt", LOW_MARGIN)
        write_curve(self.folder, "high.txt", TWO_POLES)
        for first, second in (("low.txt", "high.txt"), ("high.txt", "low.txt")):
            with self.subTest(p=first, n=second):
                code, figures, error = run_script(self.folder, f"p={first}", f"n={second}")
                self.assertEqual(code, 0, error)
                self.assertAlmostEqual(figures["pm_deg"], margin_deg(LOW_MARGIN), delta=0.3)
                self.assertAlmostEqual(figures["crossover_mhz"], crossover_hz(LOW_MARGIN) / 1e6,
                                       delta=0.02 * crossover_hz(LOW_MARGIN) / 1e6)
                side = {"low.txt": LOW_MARGIN, "high.txt": TWO_POLES}
                self.assertAlmostEqual(figures["pm_p_deg"], margin_deg(side[first]), delta=0.3)
                self.assertAlmostEqual(figures["pm_n_deg"], margin_deg(side[second]), delta=0.3)

    def test_one_bad_side_fails_both(self):
        write_curve(self.folder, "good.txt", TWO_POLES)
        write_curve(self.folder, "bad.txt", TWO_POLES, sign=-1)
        code, figures, _ = run_script(self.folder, "p=good.txt", "n=bad.txt")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_curve_fails(self):
        code, figures, error = run_script(self.folder, "absent.txt")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("absent.txt", error)

    def test_garbled_curve_fails(self):
        with self.assertRaises(loop_margin.LoopError):
            loop_margin.read_curve(os.path.join(CASES, "loop_garbled.txt"))
        code, figures, _ = run_script(CASES, "loop_garbled.txt")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_no_arguments_fail(self):
        code, figures, _ = run_script(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
