import cmath
import math
import os
import re
import subprocess
import tempfile
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(HERE, "cases")

# as signoff starts ngspice
SPICE_INIT = ("set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
COMPLAINT = re.compile(r"^\s*(error|warning)\b", re.I | re.M)
PROBE_SOURCES = ("VSAP", "VSAN", "VTP", "VTN", "ITP", "ITN")
LOOP_FIGURES = ("pm_deg", "pm_p_deg", "pm_n_deg", "crossover_mhz", "dc_gain_db")
LOOP_BENCHES = ("dm_loop", "cm_loop", "core_loop", "bias_loop", "ota_booster_loop", "vcm_buffer_loop")
GAIN_ERRORS = ("gain_error_pct", "gain_error_pct_iref16", "gain_error_pct_iref24")


def read(path):
    with open(path) as handle:
        return handle.read()


def control_block(deck):
    match = re.search(r"^\.control\b.*?^\.endc\b", read(os.path.join(BENCHES, deck)), re.S | re.M | re.I)
    if not match:
        raise ValueError(f"{deck} has no .control block")
    return match.group(0)


def simulate(title, netlist, control, post=None):
    # post: arguments of a script run in the deck's folder, as signoff runs a bench's post
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICE_INIT) + "\n")
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(f"{title}\n{netlist}\n{control}\n.end\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60)
        log = result.stdout + result.stderr
        if post:
            script = subprocess.run(["python3"] + post, cwd=folder, capture_output=True, text=True, timeout=60)
            result.stdout += script.stdout
            log += script.stdout + script.stderr
            post_code = script.returncode
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    if post:
        return log, figures, post_code
    return log, figures


def number(figures, name):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        return None


class DeckCase(unittest.TestCase):
    def figure(self, figures, name):
        value = number(figures, name)
        self.assertIsNotNone(value, f"no {name} printed")
        return value

    def assertClean(self, log):
        self.assertIsNone(COMPLAINT.search(log), log)


# LOOP SIDES
# Two VCCS stages, the second loaded by its own R and C and by the replica
# gate (rg, cg) on the far side of the probe.
LOW_MARGIN = dict(gm1=1e-3, r1=100e3, c1=100e-12, gm2=1e-3, r2=20e3, c2=0.4e-12, rg=20e3, cg=0.4e-12)
HIGH_MARGIN = dict(gm1=1e-3, r1=50e3, c1=50e-12, gm2=1e-3, r2=20e3, c2=50e-15, rg=50e3, cg=50e-15)


def loop_gain(side, frequency):
    s = 2j * math.pi * frequency
    first = side["gm1"] * side["r1"] / (1 + s * side["r1"] * side["c1"])
    second = side["gm2"] / (1 / side["r2"] + 1 / side["rg"] + s * (side["c2"] + side["cg"]))
    return first * second


def crossover_hz(side):
    low, high = 1e3, 3e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop_gain(side, middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def phase_margin_deg(side):
    # two real poles, so the phase stays above -180 deg and never wraps
    return 180 + math.degrees(cmath.phase(loop_gain(side, crossover_hz(side))))


def gain_db(side):
    return 20 * math.log10(abs(loop_gain(side, 1.0)))


class CoreLoop(DeckCase):
    # the deck's control block writes both sides' curves, and loop_margin.py
    # judges them as the bench's post does
    def run_deck(self, side_p, side_n):
        # The probe sources are taken from the deck as well, because the
        # control block's signs follow their orientation.
        probe = [line for line in read(os.path.join(BENCHES, "core_loop.sp")).splitlines()
                 if line.split()[:1] and line.split()[0].upper() in PROBE_SOURCES]
        self.assertEqual(len(probe), len(PROBE_SOURCES))
        parameters = [f".param {name}_{suffix}={value!r}"
                      for suffix, side in (("p", side_p), ("n", side_n)) for name, value in side.items()]
        netlist = "\n".join(parameters + [read(os.path.join(CASES, "core_loop_sides.sp"))] + probe)
        return simulate("Synthetic loops for the core_loop control block", netlist, control_block("core_loop.sp"),
                        post=[os.path.join(BENCHES, "loop_margin.py"), "p=core_loop_gain_p.txt",
                              "n=core_loop_gain_n.txt"])

    def check_figures(self, side_p, side_n):
        log, figures, code = self.run_deck(side_p, side_n)
        self.assertClean(log)
        self.assertEqual(code, 0, log)
        worse = side_p if phase_margin_deg(side_p) < phase_margin_deg(side_n) else side_n
        self.assertAlmostEqual(self.figure(figures, "pm_p_deg"), phase_margin_deg(side_p), delta=0.3)
        self.assertAlmostEqual(self.figure(figures, "pm_n_deg"), phase_margin_deg(side_n), delta=0.3)
        self.assertAlmostEqual(self.figure(figures, "pm_deg"), phase_margin_deg(worse), delta=0.3)
        self.assertAlmostEqual(self.figure(figures, "crossover_mhz"), crossover_hz(worse) / 1e6,
                               delta=0.02 * crossover_hz(worse) / 1e6)
        self.assertAlmostEqual(self.figure(figures, "dc_gain_db"), gain_db(worse), delta=0.1)
        return figures

    def test_p_side_worse(self):
        figures = self.check_figures(LOW_MARGIN, HIGH_MARGIN)
        self.assertEqual(figures["pm_deg"], figures["pm_p_deg"])

    def test_n_side_worse(self):
        figures = self.check_figures(HIGH_MARGIN, LOW_MARGIN)
        self.assertEqual(figures["pm_deg"], figures["pm_n_deg"])

    def test_positive_feedback_prints_nothing(self):
        _, figures, code = self.run_deck(dict(LOW_MARGIN, gm2=-1e-3), HIGH_MARGIN)
        self.assertNotEqual(code, 0)
        for name in LOOP_FIGURES:
            self.assertNotIn(name, figures)

    def test_no_loop_prints_nothing(self):
        _, figures, code = self.run_deck(HIGH_MARGIN, dict(LOW_MARGIN, gm1=0.0))
        self.assertNotEqual(code, 0)
        for name in LOOP_FIGURES:
            self.assertNotIn(name, figures)


class LoopDecks(unittest.TestCase):
    # every loop bench sweeps from 1 Hz and leaves the figures to loop_margin.py
    def test_loop_benches_use_the_shared_post(self):
        with open(os.path.join(ROOT, "signoff", "tanlix.toml"), "rb") as handle:
            benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
        for name in LOOP_BENCHES:
            with self.subTest(bench=name):
                self.assertRegex(benches[name].get("post", ""), r"^python3 benches/loop_margin\.py ")
                control = control_block(f"{name}.sp")
                sweeps = re.findall(r"(?m)^ac dec \d+ (\S+) ", control)
                self.assertTrue(sweeps)
                for start in sweeps:
                    self.assertEqual(float(start), 1.0)
                self.assertNotRegex(control, r"(?m)^\s*(echo|meas|print)\b")

    def test_loop_benches_close_every_other_loop(self):
        breaks = {"dm_loop": "senp", "cm_loop": "vcmc", "core_loop": "shp", "bias_loop": "nref",
                  "ota_booster_loop": "ocg", "vcm_buffer_loop": "vcmb"}
        joins = {"senp": "VJSENP senp otap 0", "vcmc": "VJCM vcmc cmota 0", "shp": "VJRGP shp rgp 0",
                 "nref": "VJREF nref nsense 0", "ocg": "VJBOOST ocg cgt 0", "vcmb": "VJBUF vcmb vcmbs 0"}
        for name in LOOP_BENCHES:
            text = read(os.path.join(BENCHES, f"{name}.sp"))
            for node, join in joins.items():
                with self.subTest(bench=name, node=node):
                    if node == breaks[name]:
                        self.assertNotIn(join, text)
                    else:
                        self.assertIn(join, text)


class Dc(DeckCase):
    def run_deck(self, gain, margin_n, margin_p, drop=None, sample=0):
        lines = read(os.path.join(CASES, "dc_devices.sp")).splitlines()
        if drop:
            kept = [line for line in lines if not line.upper().startswith(drop + " ")]
            self.assertEqual(len(kept), len(lines) - 1)
            lines = kept
        parameters = f".param gain={gain} margin_n={margin_n!r} margin_p={margin_p!r} sample={sample}"
        netlist = "\n".join([parameters] + lines)
        return simulate("Synthetic circuit for the dc control block", netlist, control_block("dc.sp"))

    def least_device(self, log):
        match = re.search(r"^least margin in (\S+) with (\S+) V in$", log, re.M)
        self.assertIsNotNone(match, log)
        return match.group(1), float(match.group(2))

    # SATURATION MARGIN
    def test_least_margin_in_nmos_list(self):
        log, figures = self.run_deck(2, 0.035, 0.060)
        self.assertClean(log)
        self.assertAlmostEqual(self.figure(figures, "sat_margin_mv"), 35.0, delta=0.01)
        self.assertEqual(self.least_device(log), ("xdut.xota.xin1", -0.4))

    def test_least_margin_in_pmos_list(self):
        log, figures = self.run_deck(2, 0.060, 0.045)
        self.assertClean(log)
        self.assertAlmostEqual(self.figure(figures, "sat_margin_mv"), 45.0, delta=0.01)
        self.assertEqual(self.least_device(log), ("xdut.xbias.xfdn2", 0.4))

    # an unreadable device must not leave the other devices' least margin
    def test_missing_device_prints_no_passing_margin(self):
        _, figures = self.run_deck(2, 0.035, 0.060, drop="XSKN1")
        margin = number(figures, "sat_margin_mv")
        self.assertTrue(margin is None or margin < 0, f"sat_margin_mv = {margin}")

    # GAIN ERROR
    def test_gain_error(self):
        log, figures = self.run_deck(16, 0.5, 0.5)
        self.assertClean(log)
        for name, expected in zip(GAIN_ERRORS, (1.0, 0.8, 1.2)):
            self.assertAlmostEqual(self.figure(figures, name), expected, delta=1e-3, msg=name)
        self.assertAlmostEqual(self.figure(figures, "r_transfer"), 0.75, delta=1e-4)

    # a mismatch sample reads the gain alone
    def test_sample_prints_the_gain_alone(self):
        log, figures = self.run_deck(16, 0.035, 0.060, sample=1)
        self.assertClean(log)
        self.assertAlmostEqual(self.figure(figures, "gain_error_pct"), 1.0, delta=1e-3)
        for name in ("sat_margin_mv", "gain_error_pct_iref16", "gain_error_pct_iref24"):
            self.assertIsNone(number(figures, name), name)

    def test_missing_output_prints_no_gain_error(self):
        _, figures = self.run_deck(16, 0.5, 0.5, drop="EOD")
        self.figure(figures, "r_transfer")
        for name in GAIN_ERRORS:
            self.assertIsNone(number(figures, name), name)


class VcmPin(DeckCase):
    def run_deck(self, gain, drop=None):
        lines = read(os.path.join(CASES, "vcm_pin_load.sp")).splitlines()
        if drop:
            kept = [line for line in lines if not line.upper().startswith(drop + " ")]
            self.assertEqual(len(kept), len(lines) - 1)
            lines = kept
        netlist = "\n".join([f".param gain={gain}"] + lines)
        return simulate("Synthetic load for the vcm_pin control block", netlist, control_block("vcm_pin.sp"))

    def test_current_into_the_pin(self):
        resistor_na = 1.65 / 10.001e6 * 1e9
        for gain in (2, 32):
            with self.subTest(gain=gain):
                log, figures = self.run_deck(gain)
                self.assertClean(log)
                full = 0.8 / gain
                self.assertAlmostEqual(self.figure(figures, "vcm_pin_na"), resistor_na, delta=0.1)
                self.assertAlmostEqual(self.figure(figures, "vcm_pin_high_na"), resistor_na + 1e3 * full, delta=0.1)
                self.assertAlmostEqual(self.figure(figures, "vcm_pin_low_na"), resistor_na - 1e3 * full, delta=0.1)

    def test_missing_source_prints_no_passing_current(self):
        _, figures = self.run_deck(2, drop="VCMREF")
        for name in ("vcm_pin_na", "vcm_pin_high_na", "vcm_pin_low_na"):
            value = number(figures, name)
            self.assertTrue(value is None or abs(value) > 100, f"{name} = {value}")


# TRIM PINS OF THE LOGIC
class TrimPins(DeckCase):
    # the shared bit function with ctrl.inc's trim parameter and pin sources
    # alone, the override after them as signoff appends it, and the same
    # code through the static lines of trim_lines.inc
    def decode(self, element, node):
        bits_function = [line for line in read(os.path.join(BENCHES, "trim_bits.inc")).splitlines()
                         if line.lower().startswith(".func trim_bit(")]
        self.assertEqual(len(bits_function), 1)
        lines = [line for line in read(os.path.join(BENCHES, element[0])).splitlines()
                 if re.match(element[1], line)]
        self.assertEqual(len(lines), 7)
        control = "\n".join([".control", "op"] + [f"let bit{line} = v({node}{line})" for line in range(6)]
                            + [f"print bit{line}" for line in range(6)] + [".endc"])
        for trim in range(-32, 32):
            with self.subTest(source=element[0], trim=trim):
                netlist = "\n".join(["VDDD vddd 0 1.62"] + bits_function + lines + [f".param trim={float(trim)}"])
                log, figures = simulate("Trim pins", netlist, control)
                self.assertClean(log)
                bits = [self.figure(figures, f"bit{line}") for line in range(6)]
                self.assertEqual(bits, [1.62 if (trim & 63) >> line & 1 else 0.0 for line in range(6)])

    def test_every_code_gives_its_twos_complement_bits(self):
        self.decode(("ctrl.inc", r"(?i)^(\.param trim|ETRIM_PIN\d)\b"), "trim_pin")

    def test_static_lines_give_the_same_bits(self):
        self.decode(("trim_lines.inc", r"(?i)^(VCODE|BTRIM\d)\b"), "trim")

if __name__ == "__main__":
    unittest.main()
