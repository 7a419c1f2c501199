import math
import os
import random
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import thd  # noqa: E402

FUNDAMENTAL = thd.FUNDAMENTAL_HZ


def record(harmonics, periods=4, points=4000, jitter=0.0, offset=1.65, seed=1):
    # harmonics: {order: amplitude}, all sines
    generator = random.Random(seed)
    span = periods / FUNDAMENTAL
    times = [span * index / points for index in range(points + 1)]
    if jitter:
        step = span / points
        times = [times[0]] + [t + generator.uniform(-jitter, jitter) * step for t in times[1:-1]] + [times[-1]]
    values = [offset + sum(amplitude * math.sin(2 * math.pi * order * FUNDAMENTAL * t)
                           for order, amplitude in harmonics.items())
              for t in times]
    return times, values


def write(folder, name, times, values):
    with open(os.path.join(folder, name), "w") as handle:
        for time, value in zip(times, values):
            handle.write(f"{time:.12e} {value:.12e}\n")


class KnownSignals(unittest.TestCase):
    def test_second_harmonic_at_minus_40(self):
        self.assertAlmostEqual(thd.thd_dbc(*record({1: 0.4, 2: 0.004})), -40.0, delta=0.05)

    def test_third_harmonic_at_minus_60(self):
        self.assertAlmostEqual(thd.thd_dbc(*record({1: 0.4, 3: 0.0004})), -60.0, delta=0.05)

    def test_harmonics_add_as_power_in_both_orders(self):
        expected = 10 * math.log10(0.01 ** 2 + 0.001 ** 2)
        self.assertAlmostEqual(thd.thd_dbc(*record({1: 1.0, 2: 0.01, 5: 0.001})), expected, delta=0.05)
        self.assertAlmostEqual(thd.thd_dbc(*record({1: 1.0, 2: 0.001, 5: 0.01})), expected, delta=0.05)

    def test_tenth_harmonic_is_counted(self):
        self.assertAlmostEqual(thd.thd_dbc(*record({1: 1.0, 10: 0.01}, points=8000)), -40.0, delta=0.1)

    def test_pure_sine_is_clean(self):
        self.assertLess(thd.thd_dbc(*record({1: 0.4})), -100.0)

    def test_uneven_time_steps(self):
        self.assertAlmostEqual(thd.thd_dbc(*record({1: 0.4, 2: 0.004}, points=8000, jitter=0.3)), -40.0, delta=0.1)

    def test_inverted_signal_gives_the_same_figure(self):
        times, values = record({1: 0.4, 3: 0.004})
        self.assertAlmostEqual(thd.thd_dbc(times, [-v for v in values]), -40.0, delta=0.05)

    def test_part_period_fails(self):
        with self.assertRaises(ValueError):
            thd.thd_dbc(*record({1: 0.4}, periods=3.5))

    def test_flat_record_fails(self):
        times, _ = record({1: 0.4})
        with self.assertRaises(ValueError):
            thd.thd_dbc(times, [1.65] * len(times))


class BadFiles(unittest.TestCase):
    def test_bad_files_fail(self):
        for name in ("thd_garbled.txt", "thd_three_columns.txt", "thd_nan.txt",
                     "thd_short.txt", "thd_time_backwards.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                thd.read_wave(os.path.join(CASES, name))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            thd.read_wave(os.path.join(CASES, "no_such_wave.txt"))


class CommandLine(unittest.TestCase):
    def run_script(self, folder, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thd.py"), *arguments],
                              capture_output=True, text=True, env=environment)

    def test_prints_the_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "thd_wave.txt", *record({1: 0.4, 2: 0.004}))
            result = self.run_script(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.strip(), "thd_dbc = -40.00")

    def test_named_file_and_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tail_wave.txt", *record({1: 0.2, 3: 0.0002}))
            result = self.run_script(folder, "tail_wave.txt", "tail_thd_dbc")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.strip(), "tail_thd_dbc = -60.00")

    def test_pairs_print_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "a.txt", *record({1: 0.4, 2: 0.004}))
            write(folder, "b.txt", *record({1: 0.4, 3: 0.0004}))
            result = self.run_script(folder, "b.txt", "second", "a.txt", "first")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.split("\n")[:2], ["second = -60.00", "first = -40.00"])

    def test_missing_second_wave_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "a.txt", *record({1: 0.4, 2: 0.004}))
            result = self.run_script(folder, "a.txt", "first", "b.txt", "second")
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_unpaired_arguments_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "a.txt", *record({1: 0.4, 2: 0.004}))
            result = self.run_script(folder, "a.txt", "first", "a.txt")
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_missing_wave_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_garbled_wave_exits_non_zero(self):
        result = self.run_script(CASES, "thd_garbled.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
