import glob
import os
import re
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))
KIT_MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
KIT_PASSIVES = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1")
WIRE_LOAD_FILE = "tanlix.sp"


def cards(path):
    # joined continuation lines, comments and blank lines dropped
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    return lines


def own_subcircuits():
    names = set()
    for path in CIRCUITS:
        for card in cards(path):
            if card.lower().startswith(".subckt"):
                names.add(card.split()[1].lower())
    return names


class Circuits(unittest.TestCase):
    def test_circuits_exist(self):
        names = {os.path.basename(path) for path in CIRCUITS}
        for cell in ("tanlix.sp", "tanlix_core.sp", "tanlix_core_load.sp", "tanlix_bias.sp", "tanlix_ota.sp",
                     "tanlix_cmfb.sp", "tanlix_rl_array.sp", "tanlix_trim.sp", "tanlix_level_shift.sp"):
            self.assertIn(cell, names)

    def test_only_kit_devices_and_own_cells(self):
        own = own_subcircuits()
        for path in CIRCUITS:
            for card in cards(path):
                word = card.split()[0]
                kind = word[0].upper()
                with self.subTest(file=os.path.basename(path), card=word):
                    if word.startswith("."):
                        self.assertIn(word.lower(), (".subckt", ".ends", ".param"))
                    elif kind == "X":
                        fields = [f for f in card.split() if "=" not in f]
                        model = fields[-1].lower()
                        self.assertTrue(model in KIT_MOS + KIT_PASSIVES or model in own, model)
                    elif kind == "C":
                        # estimated wire loads, top level only
                        self.assertEqual(os.path.basename(path), WIRE_LOAD_FILE)
                    else:
                        self.fail(f"{word}: no ideal element may sit in a circuit")

    def test_mos_have_junction_geometry(self):
        for path in CIRCUITS:
            for card in cards(path):
                if card.split()[0][0].upper() == "X" and any(m in card for m in KIT_MOS):
                    with self.subTest(card=card.split()[0]):
                        for key in ("ad", "as", "pd", "ps", "w", "l"):
                            self.assertRegex(card, rf"\b{key}=")
                        width = float(re.search(r"\bw=([0-9.]+)", card).group(1))
                        self.assertLessEqual(width, 100.0)

    def test_no_multiplier(self):
        for path in CIRCUITS:
            for card in cards(path):
                self.assertNotRegex(card.lower(), r"\bm\s*=", card)


class GainPieces(unittest.TestCase):
    # R and the string are one drawn piece, so RL/R is a ratio of piece counts
    def pieces(self, cell, subcircuit):
        found, inside = [], False
        for card in cards(os.path.join(ROOT, "spice", cell)):
            words = card.split()
            if words[0].lower() == ".subckt":
                inside = words[1].lower() == subcircuit
            elif inside and "sky130_fd_pr__res_high_po" in words:
                found.append(words)
        return found

    def size(self, words):
        return {key: value for key, value in (word.split("=") for word in words if "=" in word)}

    def test_r_and_string_share_one_piece(self):
        gain = self.pieces("tanlix_core.sp", "tanlix_core")
        string = self.pieces("tanlix_rl_array.sp", "tanlix_rl_side")
        self.assertTrue(gain and string)
        for words in gain + string:
            self.assertEqual(self.size(words), {"w": "2.85", "l": "25.65"}, " ".join(words))

    def test_every_tap_is_a_ratio_of_counts(self):
        resistor = [words for words in self.pieces("tanlix_core.sp", "tanlix_core") if words[0].upper().startswith(("XRP", "XRN"))]
        side = self.pieces("tanlix_rl_array.sp", "tanlix_rl_side")
        self.assertEqual(len(resistor), 4)

        # walk the string from OUT, one piece at a time
        following = {words[1].upper(): words[2].upper() for words in side}
        self.assertEqual(len(following), len(side))
        node, count, taps = "OUT", 0, {}
        while node in following:
            node, count = following[node], count + 1
            if node.startswith("TAP"):
                taps[node] = count
        self.assertEqual(count, len(side))
        self.assertEqual(sorted(taps), ["TAP16", "TAP2", "TAP32", "TAP4", "TAP8"])
        for tap, pieces in taps.items():
            with self.subTest(tap=tap):
                self.assertEqual(2 * pieces / len(resistor), int(tap[3:]))


class TrimUnits(unittest.TestCase):
    def setUp(self):
        self.cards = [card.split() for card in cards(os.path.join(ROOT, "spice", "tanlix_trim.sp"))]

    def test_bits_are_binary_counts_of_one_unit(self):
        units = [card for card in self.cards if card[0].upper().startswith("XU")]
        sizes = {tuple(field for field in card if field.startswith(("w=", "l="))) for card in units}
        self.assertEqual(len(sizes), 1, sizes)
        counts = {}
        for card in units:
            self.assertEqual(card[2:5], ["ITRIM", "VDDA", "VDDA"], card[0])
            counts[card[1]] = counts.get(card[1], 0) + 1
        self.assertEqual(counts, {f"D{bit}": 2 ** bit for bit in range(6)})

    def test_reference_is_sixty_units_of_the_same_device(self):
        units = {tuple(field for field in card if field.startswith(("w=", "l="))) for card in self.cards
                 if card[0].upper().startswith("XU")}
        reference = [card for card in self.cards if card[0].upper().startswith("XREF")]
        self.assertEqual(len(reference), 60)
        for card in reference:
            self.assertEqual(card[1:5], ["ITRIM", "ITRIM", "VDDA", "VDDA"], card[0])
            self.assertEqual({tuple(field for field in card if field.startswith(("w=", "l=")))}, units)

    def test_sign_bit_alone_steers_into_sumn(self):
        steering = {card[0].upper(): card[1] for card in self.cards if card[0].upper().startswith("XON")}
        self.assertEqual(steering, {f"XON{bit}": "SUMN" if bit == 5 else "SUMP" for bit in range(6)})
        for bit in range(6):
            off = [card for card in self.cards if card[0].upper() == f"XOFF{bit}"]
            self.assertEqual(off[0][1:4], ["VSSA", f"ON{bit}", f"D{bit}"])


class Corners(unittest.TestCase):
    def test_corners_reach_both_ends(self):
        with open(os.path.join(ROOT, "signoff", "tanlix.limits.toml"), "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        temperatures = {corner["temp"] for corner in corners}
        supplies = {corner["vdd"] for corner in corners}
        processes = {corner["process"] for corner in corners}
        self.assertTrue({-40, 85} <= temperatures)
        self.assertTrue({3.0, 3.6} <= supplies)
        self.assertTrue({"tt", "ss", "ff"} <= processes)


class Decks(unittest.TestCase):
    def test_every_bench_runs_one_thread(self):
        benches = []
        for config in ("signoff/tanlix.toml", "runs/crossings.toml"):
            with open(os.path.join(ROOT, config), "rb") as handle:
                benches += tomllib.load(handle).get("bench", [])
        for bench in benches:
            if "deck" not in bench:
                continue
            with self.subTest(bench=bench["name"]):
                with open(os.path.join(ROOT, bench["deck"])) as handle:
                    self.assertIn("set num_threads=1", handle.read())

    def test_row_decks_drive_through_one_kilohm_and_load_two_picofarad(self):
        # body, switch and neutraliser_forms simulate one device, the array or
        # stand-alone input stages, not the macro; the model bench is a command
        # with decks of its own
        with open(os.path.join(ROOT, "signoff", "tanlix.toml"), "rb") as handle:
            benches = tomllib.load(handle)["bench"]
        for bench in benches:
            if bench["name"] in ("body", "switch", "neutraliser_forms") or "deck" not in bench:
                continue
            with self.subTest(bench=bench["name"]):
                text = with_bench_includes(bench["deck"])
                for pattern in (r"(?m)^RSRCP inp_src inp 1k\b", r"(?m)^RSRCN inn_src inn 1k\b",
                                r"(?m)^\.param rvcm=1k\b", r"(?m)^RVCM vcm_src vcm \{rvcm\}", r"(?m)^IREF 0 iref 20u\b",
                                r"(?m)^RIREF iref 0 10meg\b", r"(?m)^CLOADP outp 0 2p\b",
                                r"(?m)^CLOADN outn 0 2p\b"):
                    self.assertRegex(text, pattern)

    def test_logic_drives_the_select_pins_at_vddd(self):
        text = with_bench_includes("benches/ctrl.inc")
        self.assertRegex(text, r"(?m)^\.model to_pins dac_bridge\(out_low=0 out_high=\{vddd\}")
        self.assertRegex(text, r"(?m)^\.model to_logic adc_bridge\(in_low=\{0\.3\*vddd\} in_high=\{0\.7\*vddd\}\)")
        for line in range(5):
            self.assertRegex(text, rf"(?m)^RSEL{line} drive{line} sel{line} 1k\b")
        for line in range(6):
            self.assertRegex(text, rf"(?m)^ETRIM_PIN{line} trim_pin{line} 0 vddd 0 ")
            self.assertRegex(text, rf"(?m)^RTRIM{line} trim_drive{line} trim{line} 1k\b")
            self.assertRegex(text, rf"(?m)^CTRIM{line} trim{line} 0 10f\b")
        for deck in ("benches/tran.sp", "benches/gain_change.sp", "benches/gain_change_g32.sp"):
            with self.subTest(deck=deck):
                text = with_bench_includes(deck)
                self.assertIn(".include benches/ctrl.inc", text)
                self.assertNotRegex(text, r"(?m)^ESEL")


    def test_noise_spectrum_measures_the_noise_bench_circuit(self):
        # the plotted sweep must differ from the noise row's deck only in its title and control block
        def circuit(name):
            with open(os.path.join(ROOT, "benches", name)) as handle:
                text = handle.read()
            return re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text).splitlines()[1:]

        self.assertEqual(circuit("noise_spectrum.sp"), circuit("noise.sp"))
        with open(os.path.join(ROOT, "benches", "noise_spectrum.sp")) as handle:
            self.assertRegex(handle.read(), r"(?m)^noise v\(od\) vdif dec ")


def with_bench_includes(path):
    """A deck's text followed by every file of benches/ that it includes."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    for name in re.findall(r"(?m)^\.include (benches/\S+)", text):
        text += with_bench_includes(name)
    return text


if __name__ == "__main__":
    unittest.main()
