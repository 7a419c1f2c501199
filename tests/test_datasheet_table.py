import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "doc", "datasheet_table.py")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_table  # noqa: E402


def run(values):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, values), "--config", "datasheet_config.toml",
                           "--root", CASES, "--run", "test run"], capture_output=True, text=True)


def cells(output):
    # table rows by name, as lists of cell texts
    rows = {}
    for line in output.splitlines()[2:]:
        fields = [field.strip() for field in line.strip("|").split("|")]
        rows[fields[0].strip("`")] = fields
    return rows


class KnownFigures(unittest.TestCase):
    def check(self, values):
        result = run(values)
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = cells(result.stdout)
        self.assertEqual(list(rows), ["gain_error", "noise", "bandwidth", "model_agreement", "core_transfer"])
        return rows

    def test_worst_and_typical_in_both_orders(self):
        for values in ("datasheet_values.csv", "datasheet_values_reversed.csv"):
            with self.subTest(values=values):
                rows = self.check(values)
                # about, limit, typical at tt, worst, where, view, run
                self.assertEqual(rows["gain_error"][1:], ["DC gain error", "-1 to 1 %", "0.2 %", "-0.7 %", "ss_cold (gain 16)",
                                                          "extracted core", "test run"])
                self.assertEqual(rows["noise"][3:6], ["30 nV/rtHz", "45 nV/rtHz", "ss_hot (gain 16)"])
                self.assertEqual(rows["bandwidth"][3:6], ["4.5 MHz", "2.5 MHz", "ss_hot (gain 16)"])
                self.assertEqual(rows["core_transfer"][3:6], ["1.002", "1.008", "ss_cold (gain 16)"])

    def test_row_with_no_figures_is_not_run(self):
        rows = self.check("datasheet_values.csv")
        self.assertEqual(rows["model_agreement"][2:], ["-0.5 to 0.5 %", "not run yet", "not run yet", "", "model", ""])

    def test_worst_is_nearest_a_limit(self):
        spec = {"name": "transfer", "min": 0.99, "max": 1.01}
        for entries in ([(0.993, "tt", ""), (1.008, "ff_cold", "")], [(1.008, "ff_cold", ""), (0.993, "tt", "")]):
            self.assertEqual(datasheet_table.worst(spec, entries)[0], 1.008)
        spec = {"name": "transfer", "min": 0.99, "max": 1.01}
        outside = [(1.02, "ss_hot", ""), (0.995, "tt", "")]
        self.assertEqual(datasheet_table.worst(spec, outside)[0], 1.02)

    def test_model_rows_name_the_model(self):
        spec = {"name": "model_agreement", "figure": "model.gain_error_pct"}
        self.assertEqual(datasheet_table.view_text(spec, [(0.1, "tt", "schematic")], ["tanlix_core"]), "model")


class BadInputs(unittest.TestCase):
    def test_bad_values_fail(self):
        for values in ("datasheet_garbled.csv", "datasheet_no_netlist.csv", "datasheet_wrong_unit.csv",
                       "datasheet_missing.csv"):
            with self.subTest(values=values):
                result = run(values)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn("datasheet_table.py:", result.stderr)

    def test_unknown_row_fails(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(os.path.join(CASES, "datasheet_values.csv"), {"noise": {"unit": "nV/rtHz"}})

    def test_missing_configuration_fails(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_config("absent.toml", CASES)


if __name__ == "__main__":
    unittest.main()
