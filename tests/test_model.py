import math
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model  # noqa: E402
import records  # noqa: E402


def read(path):
    with open(path) as handle:
        return handle.read()


# BLOCK FIGURES OF A CORNER
BLOCK_FIGURES = {
    "core_transfer": 1.001, "core_r_ohm": 12e3, "ota_a0": 5000.0, "ota_fu_hz": 30e6, "ota_beta16": 0.25,
    "vos_mv": -1.5, "trim_step_mv": 0.51,
    "string_rl2_ohm": 24e3, "string_rl4_ohm": 48e3, "string_rl8_ohm": 96e3, "string_rl16_ohm": 192e3,
    "string_rl32_ohm": 384e3,
    "string_pole2_hz": 4e6, "string_pole4_hz": 3.5e6, "string_pole8_hz": 3.5e6, "string_pole16_hz": 5e6,
    "string_pole32_hz": 6e6,
    "vn_nv_g2": 35.0, "vn_nv_g4": 31.0, "vn_nv_g8": 29.0, "vn_nv_g16": 28.0, "vn_nv_g32": 27.5,
}


class Compose(unittest.TestCase):
    def test_header_and_cells_follow_the_title(self):
        deck = "Some bench\n.include spice/tanlix.sp\nR1 a 0 1k\n.include /abs/drive.inc\n.end\n"
        lines = model.compose(deck, "/run/header.spice", "/run/cells.spice", gain=16, root="/project").splitlines()
        self.assertEqual(lines[:4], ["Some bench", ".include /run/header.spice", ".include /run/cells.spice",
                                     ".param gain=16"])
        self.assertIn(".include /project/spice/tanlix.sp", lines)
        self.assertIn(".include /abs/drive.inc", lines)
        self.assertIn("R1 a 0 1k", lines)

    def test_every_model_deck_composes_with_one_thread(self):
        for deck, gain, _, _ in model.DECKS:
            with self.subTest(deck=deck, gain=gain):
                text = model.compose(read(os.path.join(ROOT, "benches", deck)), "h", "n", gain)
                self.assertIn("set num_threads=1", text)
                for path in re.findall(r"(?m)^\.include (\S+)", text)[2:]:
                    self.assertTrue(os.path.exists(path), path)

    def test_bench_fixtures_are_copied_in_with_their_own_includes(self):
        text = model.compose(read(os.path.join(ROOT, "benches", "model_circuit.sp")), "h", "n")
        self.assertNotIn(".include benches/", text)
        self.assertRegex(text, r"(?m)^ESEL4 sel4 0 vddd 0 ")
        self.assertRegex(text, r"(?m)^CLOADP outp 0 2p$")

    def test_noise_runs_at_every_gain_and_the_circuit_at_16_and_32(self):
        noise = sorted(gain for deck, gain, _, _ in model.DECKS if deck == "noise.sp")
        circuit = sorted(gain for deck, gain, _, _ in model.DECKS if deck == "model_circuit.sp")
        self.assertEqual(noise, [2, 4, 8, 16, 32])
        self.assertEqual(circuit, [16, 32])
        text = model.compose(read(os.path.join(ROOT, "benches", "noise.sp")), "h", "n", 32)
        self.assertIn(".param gain=32", text.splitlines()[:4])

    def test_deck_without_title_fails(self):
        for deck in ("", ".include spice/tanlix.sp\n.end\n"):
            with self.subTest(deck=deck):
                with self.assertRaises(model.BenchError):
                    model.compose(deck, "h", "n")


class ReadFigures(unittest.TestCase):
    def test_figures_of_a_log(self):
        figures = model.read_figures(read(os.path.join(CASES, "model_ngspice.log")), ("core_transfer", "core_r_ohm"))
        self.assertEqual(figures, {"core_transfer": 1.00085, "core_r_ohm": 12259.1})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model.BenchError, "ota_a0"):
            model.read_figures(read(os.path.join(CASES, "model_ngspice.log")), ("core_transfer", "ota_a0"))

    def test_garbled_or_unfinite_value_fails(self):
        for log in ("core_transfer = 1.0x\n", "core_transfer = nan\n", "core_transfer = \n", "core_transfer = inf\n"):
            with self.subTest(log=log):
                with self.assertRaises(model.BenchError):
                    model.read_figures(log, ("core_transfer",))

    def test_simulator_error_fails(self):
        with self.assertRaisesRegex(model.BenchError, "simulator error"):
            model.read_figures("core_transfer = 1.0\nError: no such vector\n", ("core_transfer",))

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(model.BenchError, "twice"):
            model.read_figures("core_transfer = 1.0\ncore_transfer = 1.1\n", ("core_transfer",))


class Parameters(unittest.TestCase):
    def test_bleed_from_the_feedback_share(self):
        # a quarter of the output at the OTA inputs: Rb is a third of RL16
        values = model.parameters(BLOCK_FIGURES)
        self.assertAlmostEqual(values["rb_ohm"], 64e3, delta=1e-6)
        self.assertEqual(values["rl16_ohm"], 192e3)
        self.assertEqual(values["fs4_hz"], 3.5e6)
        self.assertEqual(values["offset_mv"], -1.5)

    def test_noise_density_per_tap(self):
        values = model.parameters(BLOCK_FIGURES)
        self.assertEqual([values[f"noise{tap}_nv"] for tap in model.TAPS], [35.0, 31.0, 29.0, 28.0, 27.5])
        self.assertNotIn("noise_nv", values)

    def test_missing_noise_at_a_gain_fails(self):
        figures = dict(BLOCK_FIGURES)
        del figures["vn_nv_g32"]
        with self.assertRaises(KeyError):
            model.parameters(figures)

    def test_share_outside_zero_to_one_fails(self):
        for beta in (0.0, 1.0, 1.5, -1.0):
            with self.subTest(beta=beta):
                with self.assertRaises(model.BenchError):
                    model.parameters(dict(BLOCK_FIGURES, ota_beta16=beta))

    def test_failed_measure_fails(self):
        # a failed meas leaves the -1 that the decks start from
        for name in ("ota_fu_hz", "string_pole16_hz", "core_r_ohm", "string_pole32_hz", "vn_nv_g2"):
            with self.subTest(name=name):
                with self.assertRaises(model.BenchError):
                    model.parameters(dict(BLOCK_FIGURES, **{name: -1.0}))

    def test_plusargs_carry_every_parameter(self):
        arguments = model.plusargs(model.parameters(BLOCK_FIGURES))
        self.assertIn("+tanlix_rl16_ohm=192000", arguments)
        self.assertIn("+tanlix_offset_mv=-1.5", arguments)
        self.assertIn("+tanlix_noise2_nv=35", arguments)
        self.assertIn("+tanlix_rl32_ohm=384000", arguments)
        self.assertEqual(len(arguments), 22)


class BenchFailures(unittest.TestCase):
    def run_bench(self, path):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("header.spice", "cells.spice"):
                open(os.path.join(folder, name), "w").close()
            environment = dict(os.environ, PATH=path, SIGNOFF_DIR=folder,
                               SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                               SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"))
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=environment,
                                  capture_output=True, text=True, timeout=60)

    def test_failed_simulation_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as tools:
            os.symlink(os.path.join(CASES, "fake_ngspice"), os.path.join(tools, "ngspice"))
            result = self.run_bench(tools + os.pathsep + os.environ["PATH"])
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("gain_error_pct", result.stdout)

    def test_missing_simulator_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as tools:
            result = self.run_bench(tools)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("gain_error_pct", result.stdout)

    def test_outside_signoff_exits_non_zero(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=environment,
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)


# THE MODEL IN ICARUS
class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = os.path.join(cls.folder.name, "decode.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary, os.path.join(ROOT, "model", "tanlix_model.sv"),
                        os.path.join(CASES, "model_decode_tb.sv")], check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, *arguments):
        result = subprocess.run(["vvp", "-n", self.binary, *arguments], capture_output=True, text=True, check=True)
        return result.stdout

    def gains(self, log):
        return [(code, float(gain)) for code, gain in re.findall(r"sel=(\w+) gain=(\S+)", log)]

    def test_tap_decode_and_lower_gain_wins(self):
        expected = [("00000", 2), ("00001", 2), ("00010", 4), ("00100", 8), ("01000", 16), ("10000", 32),
                    ("01010", 4), ("01100", 8), ("11000", 16), ("10001", 2), ("00011", 2), ("10000", 32)]
        measured = self.gains(self.run_model())
        self.assertEqual([code for code, _ in measured], [code for code, _ in expected])
        for (code, gain), (_, value) in zip(expected, measured):
            with self.subTest(sel=code):
                self.assertAlmostEqual(value, gain, delta=1e-4 * gain)

    def test_unknown_select_gives_nan_then_recovers(self):
        log = self.run_model()
        self.assertRegex(log, r"unknown outp=nan outn=nan")
        self.assertAlmostEqual(float(re.search(r"recovered gain=(\S+)", log).group(1)), 32, delta=1e-3)

    def test_offset_is_referred_to_the_input(self):
        self.assertAlmostEqual(float(re.search(r"offset output=(\S+)", self.run_model()).group(1)), 0, delta=1e-9)
        log = self.run_model("+tanlix_offset_mv=-10")
        self.assertAlmostEqual(float(re.search(r"offset output=(\S+)", log).group(1)), -0.32, delta=1e-5)

    def test_trim_adds_a_step_per_code_at_the_input(self):
        # gain 32, so each 0.5 mV step is 16 mV at the output
        outputs = {int(code): float(value) for code, value in re.findall(r"trim=(-?\d+) output=(\S+)", self.run_model())}
        self.assertEqual(sorted(outputs), [-32, -1, 1, 31])
        for code, value in outputs.items():
            with self.subTest(trim=code):
                self.assertAlmostEqual(value, -code * 0.5e-3 * 32, delta=1e-6)
        log = self.run_model("+tanlix_trim_step_mv=2", "+tanlix_offset_mv=-10")
        outputs = {int(code): float(value) for code, value in re.findall(r"trim=(-?\d+) output=(\S+)", log)}
        self.assertAlmostEqual(outputs[-32], (-10 + 64) * 1e-3 * 32, delta=1e-5)
        self.assertAlmostEqual(outputs[31], (-10 - 62) * 1e-3 * 32, delta=1e-5)

    def test_unknown_trim_gives_nan_then_recovers(self):
        log = self.run_model()
        self.assertRegex(log, r"unknown trim outp=nan outn=nan")
        self.assertAlmostEqual(float(re.search(r"trim recovered output=(\S+)", log).group(1)), 0, delta=1e-9)

    def test_plusarg_overrides_a_parameter(self):
        measured = self.gains(self.run_model("+tanlix_rl16_ohm=8"))
        self.assertAlmostEqual(measured[4][1], 8, delta=1e-3)

    def test_noise_density_follows_the_closed_tap(self):
        for tap in (2, 8, 32):
            with self.subTest(tap=tap):
                log = self.run_model(f"+tanlix_noise{tap}_nv=1000")
                rms = {int(code, 2): float(value) for code, value in re.findall(r"noise sel=(\w+) rms=(\S+)", log)}
                self.assertEqual(sorted(rms), [1, 2, 4, 8, 16])
                gain_of = {1: 2, 2: 4, 4: 8, 8: 16, 16: 32}
                for code, value in rms.items():
                    if gain_of[code] == tap:
                        self.assertGreater(value, 1e-6)
                    else:
                        self.assertLess(value, 1e-9)


class ModelBenchOffset(unittest.TestCase):
    # the testbench that benches/model.py runs, at default parameters
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = os.path.join(cls.folder.name, "model_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary]
                       + [os.path.join(ROOT, source) for source in model.MODEL_SOURCES],
                       check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def offset(self, *arguments):
        result = subprocess.run(["vvp", "-n", self.binary, "+test=offset", *arguments], cwd=self.folder.name,
                                capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return model.read_figures(result.stdout, ("model_offset_mv",))["model_offset_mv"]

    def test_offset_follows_the_trim_code(self):
        self.assertAlmostEqual(self.offset("+trim=-7", "+tanlix_trim_step_mv=0.5"), 3.5, delta=0.02)
        self.assertAlmostEqual(self.offset("+gain=32", "+trim=-32", "+tanlix_offset_mv=1.25", "+tanlix_trim_step_mv=0.5"),
                               17.25, delta=0.02)

    def test_trim_outside_the_code_range_fails(self):
        result = subprocess.run(["vvp", "-n", self.binary, "+test=offset", "+trim=32"], cwd=self.folder.name,
                                capture_output=True, text=True, timeout=120)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("model_offset_mv", result.stdout)


# RECORDS
def uniform(values, step):
    return [index * step for index in range(len(values))], values


class Spectra(unittest.TestCase):
    def test_fft_matches_the_sum(self):
        values = [math.sin(0.3 * n) + 0.1 * n for n in range(60)]
        for k, term in enumerate(records.fft(values)):
            direct = sum(values[n] * complex(math.cos(2 * math.pi * k * n / 60), -math.sin(2 * math.pi * k * n / 60))
                         for n in range(60))
            self.assertAlmostEqual(abs(term - direct), 0, delta=1e-9)

    def test_sine_in_white_noise(self):
        # 0.8 V at 100 kHz over 8 periods, plus white noise of 1 uV/rtHz
        step, count = 10e-9, 8000
        generator = random.Random(5)
        sigma = 1e-6 / math.sqrt(2 * step)
        values = [0.8 * math.sin(2 * math.pi * 100e3 * n * step) + generator.gauss(0, sigma) for n in range(count + 1)]
        figures = records.sine_figures(*uniform(values, step), noise_band=(10e3, 10e6))
        self.assertAlmostEqual(figures["amplitude_v"], 0.8, delta=1e-3)
        self.assertAlmostEqual(figures["floor_nv"], 1000, delta=100)
        self.assertEqual(figures["bins"], count)
        self.assertAlmostEqual(figures["bin_hz"], 12.5e3)

    def test_noise_floor_and_rms(self):
        step, count = 10e-9, 4000
        generator = random.Random(7)
        sigma = 1e-3
        values = [0.5 + generator.gauss(0, sigma) for _ in range(count + 1)]
        figures = records.noise_figures(*uniform(values, step), band=(0, 50e6))
        self.assertAlmostEqual(figures["rms_mv"], 1.0, delta=0.05)
        self.assertAlmostEqual(figures["floor_nv"], sigma * math.sqrt(2 * step) * 1e9, delta=0.05 * 141)

    def test_fundamental_off_a_bin_fails(self):
        values = [math.sin(2 * math.pi * 100e3 * n * 10e-9) for n in range(2501)]
        with self.assertRaises(ValueError):
            records.sine_figures(*uniform(values, 10e-9))

    def test_uneven_grid_fails(self):
        times = [index * 1e-8 for index in range(100)]
        times[50] += 3e-9
        with self.assertRaises(ValueError):
            records.periodic_record(times, [0.0] * 100)

    def test_gains_of_a_sweep(self):
        log = "model_gain2 = 1.999\nmodel_gain4 = 3.998\nmodel_gain8 = 7.99\nmodel_gain16 = 15.9\nmodel_gain32 = 31.9\n"
        self.assertEqual(records.read_gains(log), {2: 1.999, 4: 3.998, 8: 7.99, 16: 15.9, 32: 31.9})
        for broken in (log.replace("model_gain8 = 7.99\n", ""), log.replace("15.9", "nan")):
            with self.subTest(log=broken):
                with self.assertRaises(ValueError):
                    records.read_gains(broken)


# MODEL NOISE FROM ITS OWN OUTPUT
def white_record(density, gain=1.0, seed=11, step=100e-9, count=10240):
    """A zero-input output record of white noise: density V/rtHz at the input, one-sided."""
    generator = random.Random(seed)
    sigma = density * gain / math.sqrt(2 * step)
    return uniform([generator.gauss(0, sigma) for _ in range(count + 1)], step)


class InputDensity(unittest.TestCase):
    def test_known_density_within_a_few_percent(self):
        for gain in (2.0, 32.0):
            with self.subTest(gain=gain):
                measured = model.input_density(*white_record(30e-9, gain), gain)
                self.assertAlmostEqual(measured, 30.0, delta=1.2)

    def test_factor_of_two_shows(self):
        single = model.input_density(*white_record(30e-9, 16.0), 16.0)
        double = model.input_density(*white_record(60e-9, 16.0), 16.0)
        self.assertAlmostEqual(double / single, 2.0, delta=1e-9)
        # the same record referred by half the gain reads twice as high
        self.assertAlmostEqual(model.input_density(*white_record(30e-9, 16.0), 8.0) / single, 2.0, delta=1e-9)

    def test_offset_and_out_of_band_tone_stay_out(self):
        times, values = white_record(30e-9, 4.0)
        shifted = [value + 0.2 + 0.05 * math.sin(2 * math.pi * 2e6 * time) for time, value in zip(times, values)]
        self.assertAlmostEqual(model.input_density(times, shifted, 4.0), model.input_density(times, values, 4.0),
                               delta=0.3)

    def test_short_record_fails(self):
        with self.assertRaisesRegex(model.BenchError, "bins"):
            model.input_density(*white_record(30e-9, 2.0, count=2048), 2.0)

    def test_bad_gain_fails(self):
        for gain in (0.0, -2.0):
            with self.subTest(gain=gain):
                with self.assertRaises(model.BenchError):
                    model.input_density(*white_record(30e-9), gain)

    def test_uneven_record_fails(self):
        times, values = white_record(30e-9)
        times[500] += 30e-9
        with self.assertRaises(model.BenchError):
            model.input_density(times, values, 1.0)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise_g4.txt")
            with self.assertRaisesRegex(model.BenchError, "noise_g4.txt"):
                model.record_density(path, 4.0)
            times, values = white_record(30e-9, 4.0)
            lines = [f"{time:.9e} {value:.12e}" for time, value in zip(times, values)]
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            self.assertAlmostEqual(model.record_density(path, 4.0), model.input_density(times, values, 4.0),
                                   delta=1e-6)
            for broken in (lines[:3000] + ["3.0e-4 nan"] + lines[3001:], lines[:3000] + ["3.0e-4"] + lines[3001:],
                           lines[:3000] + ["garbled line"] + lines[3001:], lines[:3000]):
                with open(path, "w") as handle:
                    handle.write("\n".join(broken) + "\n")
                with self.assertRaises(model.BenchError):
                    model.record_density(path, 4.0)

if __name__ == "__main__":
    unittest.main()
