import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_run = load("logic_run", "benches/logic/run.py")
flow_report = load("flow_report", "flow/report.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class LogicCounts(unittest.TestCase):
    def test_known_counts(self):
        text = case("logic_counts.txt")
        self.assertEqual(logic_run.read_count(text, "failures"), 3)
        self.assertEqual(logic_run.read_count(text, "unknown_outputs"), 7)

    def test_garbled_count_fails(self):
        text = case("logic_garbled.txt")
        for name in ("failures", "unknown_outputs"):
            with self.assertRaises(ValueError):
                logic_run.read_count(text, name)

    def test_missing_count_fails(self):
        with self.assertRaises(ValueError):
            logic_run.read_count(case("logic_missing.txt"), "failures")

    def test_two_counts_fail(self):
        with self.assertRaises(ValueError):
            logic_run.read_count("failures = 0\nfailures = 4\n", "failures")

    def test_longer_name_is_not_taken(self):
        with self.assertRaises(ValueError):
            logic_run.read_count("all_failures = 0\n", "failures")


class FlowFigures(unittest.TestCase):
    def test_known_slacks_keep_their_sign(self):
        text = case("flow_timing.txt")
        self.assertEqual(flow_report.read_figure(text, "setup_slack_ns"), 13.6081)
        self.assertEqual(flow_report.read_figure(text, "hold_slack_ns"), -0.042)

    def test_garbled_slack_fails(self):
        text = case("flow_timing_garbled.txt")
        for name in ("setup_slack_ns", "hold_slack_ns"):
            with self.assertRaises(ValueError):
                flow_report.read_figure(text, name)

    def test_missing_slack_fails(self):
        with self.assertRaises(ValueError):
            flow_report.read_figure(case("flow_timing_missing.txt"), "setup_slack_ns")

    def test_route_violations_after_last_iteration(self):
        self.assertEqual(flow_report.read_route_violations(case("flow_route.json")), 2)

    def test_garbled_route_violations_fail(self):
        with self.assertRaises(ValueError):
            flow_report.read_route_violations(case("flow_route_garbled.json"))

    def test_missing_route_violations_fail(self):
        with self.assertRaises(ValueError):
            flow_report.read_route_violations(case("flow_route_missing.json"))
        with self.assertRaises(ValueError):
            flow_report.read_route_violations('{"detailedroute__route__drc_errors__iter:0": 5}')


if __name__ == "__main__":
    unittest.main()
