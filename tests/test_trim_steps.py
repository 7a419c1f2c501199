import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim_steps  # noqa: E402

CODES = list(range(-32, 32))
HEADER = " v-sweep          v(vos)          "
CODE_ERROR = "not -32 to 31"


def linear(code):
    return 7.3 - 0.5 * code


def write_table(folder, rows, header=HEADER, name="trim_steps.txt"):
    # rows: lists of fields, written as wrdata spaces them
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" " + "  ".join(field if isinstance(field, str) else f"{field:.8e}" for field in row) + "\n")
    return path


def rows_of(offset, codes=CODES):
    return [[float(code), offset(code)] for code in codes]


def run_main(path):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = trim_steps.main(["trim_steps.py", path])
    return code, output.getvalue(), errors.getvalue()


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_linear_table(self):
        path = write_table(self.folder.name, rows_of(linear))
        steps, reach, wrong_way = trim_steps.figures(trim_steps.read_offsets(path))
        self.assertEqual(len(steps), 63)
        for step in steps:
            self.assertAlmostEqual(step, 0.5, delta=1e-9)
        self.assertAlmostEqual(reach[0], 16.0, delta=1e-9)
        self.assertAlmostEqual(reach[1], 15.5, delta=1e-9)
        self.assertEqual(wrong_way, 0)

    def test_printed_figures(self):
        path = write_table(self.folder.name, rows_of(linear))
        code, output, errors = run_main(path)
        self.assertEqual(code, 0, errors)
        lines = output.splitlines()
        self.assertEqual(lines.count("trim_step_mv = 0.5"), 63)
        self.assertEqual([line for line in lines if line.startswith("trim_range_mv")],
                         ["trim_range_mv = 16", "trim_range_mv = 15.5"])
        self.assertEqual(lines[-1], "trim_wrong_way_steps = 0")
        self.assertEqual(len(lines), 66)

    def test_reversed_and_flat_steps(self):
        offsets = [linear(code) for code in CODES]
        # code 5 above code 4, and code -10 equal to code -11
        offsets[CODES.index(5)] = linear(4) + 0.1
        offsets[CODES.index(-10)] = linear(-11)
        path = write_table(self.folder.name, [[float(code), value] for code, value in zip(CODES, offsets)])
        steps, _, wrong_way = trim_steps.figures(trim_steps.read_offsets(path))
        self.assertEqual(wrong_way, 2)
        self.assertAlmostEqual(steps[CODES.index(4)], -0.1, delta=1e-9)
        self.assertAlmostEqual(steps[CODES.index(-11)], 0.0, delta=1e-9)
        code, output, errors = run_main(path)
        self.assertEqual(code, 0, errors)
        self.assertEqual(output.splitlines()[-1], "trim_wrong_way_steps = 2")


class BadTables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def assertRejected(self, path, reason):
        with self.assertRaisesRegex(trim_steps.StepError, reason):
            trim_steps.read_offsets(path)
        code, output, errors = run_main(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")
        self.assertRegex(errors, "^trim_steps: .*" + reason)

    def test_missing_file(self):
        self.assertRejected(os.path.join(self.folder.name, "absent.txt"), "No such file")

    def test_wrong_header(self):
        self.assertRejected(write_table(self.folder.name, rows_of(linear), header=" v-sweep  v(od)"), "expected columns")

    def test_no_header(self):
        self.assertRejected(write_table(self.folder.name, rows_of(linear)[1:], header=" -3.20000000e+01  2.33e+01"),
                            "expected columns")

    def test_not_a_number(self):
        rows = rows_of(linear)
        rows[20][1] = "7.3e"
        self.assertRejected(write_table(self.folder.name, rows), "not a number")

    def test_row_short_of_columns(self):
        rows = rows_of(linear)
        rows[40] = rows[40][:1]
        self.assertRejected(write_table(self.folder.name, rows), "expected 2 columns")

    def test_codes_shifted_by_one(self):
        self.assertRejected(write_table(self.folder.name, rows_of(linear, range(-31, 33))), CODE_ERROR)

    def test_codes_in_half_steps(self):
        rows = [[code / 2, linear(code / 2)] for code in CODES]
        self.assertRejected(write_table(self.folder.name, rows), CODE_ERROR)

    def test_one_code_too_many(self):
        self.assertRejected(write_table(self.folder.name, rows_of(linear, range(-32, 33))), CODE_ERROR)

    def test_too_few_rows(self):
        self.assertRejected(write_table(self.folder.name, rows_of(linear, range(-32, 31))), "only 63 rows")

    def test_empty_file(self):
        path = os.path.join(self.folder.name, "trim_steps.txt")
        open(path, "w").close()
        self.assertRejected(path, "got nothing")


class Post(unittest.TestCase):
    # as signoff runs the bench's post: from the root, with the run's folder in SIGNOFF_DIR
    def test_table_is_read_from_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, rows_of(linear))
            result = subprocess.run([sys.executable, os.path.join("benches", "trim_steps.py"), "trim_steps.txt"],
                                    cwd=ROOT, capture_output=True, text=True, timeout=60,
                                    env=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "trim_wrong_way_steps = 0")


if __name__ == "__main__":
    unittest.main()
