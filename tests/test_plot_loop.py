#!/usr/bin/python3
# ------------------------------------------------------------------------
# test_plot_loop.py   Table reader and plot of make loop's transient
# ------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import plot_loop  # noqa: E402

CASE = os.path.join(HERE, "cases", "lock_transient.tsv")


def written(text):
    stream = tempfile.NamedTemporaryFile("w", suffix=".tsv", delete=False)
    stream.write(text)
    stream.close()
    return stream.name


def case_text():
    with open(CASE) as stream:
        return stream.read()


class Reader(unittest.TestCase):
    def test_known_table(self):
        corner, rows = plot_loop.read_transient(CASE)
        self.assertEqual(corner, "tt")
        self.assertEqual(len(rows), 3)
        self.assertAlmostEqual(rows[1]["time_ns"], 10.183)
        self.assertAlmostEqual(rows[2]["stepped_phase_ps"], 63.70)
        self.assertAlmostEqual(rows[0]["plain_phase_ps"], -31.60)
        self.assertAlmostEqual(rows[2]["stepped_tune_mv"], 562.150)

    def test_columns_in_another_order(self):
        lines = case_text().splitlines()
        swapped = []
        for line in lines:
            if line.startswith("#"):
                swapped.append(line)
                continue
            fields = line.split("\t")
            fields[2], fields[3] = fields[3], fields[2]
            swapped.append("\t".join(fields))
        corner, rows = plot_loop.read_transient(written("\n".join(swapped) + "\n"))
        self.assertAlmostEqual(rows[0]["plain_phase_ps"], -31.60)
        self.assertAlmostEqual(rows[0]["stepped_phase_ps"], 68.40)

    def test_missing_column_fails(self):
        text = case_text().replace("stepped_tune_mv", "stepped_tune")
        with self.assertRaisesRegex(ValueError, "no column stepped_tune_mv"):
            plot_loop.read_transient(written(text))

    def test_garbled_value_fails(self):
        text = case_text().replace("63.70", "6x.70")
        with self.assertRaisesRegex(ValueError, "line 6: stepped_phase_ps is '6x.70'"):
            plot_loop.read_transient(written(text))

    def test_short_row_fails(self):
        text = case_text().replace("\t562.150", "")
        with self.assertRaisesRegex(ValueError, "line 6 has 5 fields, not 6"):
            plot_loop.read_transient(written(text))

    def test_one_row_fails(self):
        text = "\n".join(case_text().splitlines()[:4]) + "\n"
        with self.assertRaisesRegex(ValueError, "holds 1 rows"):
            plot_loop.read_transient(written(text))

    def test_no_corner_fails(self):
        text = case_text().replace("# corner tt\n", "")
        with self.assertRaisesRegex(ValueError, "names no corner"):
            plot_loop.read_transient(written(text))

    def test_missing_file_fails(self):
        self.assertEqual(plot_loop.main([os.path.join(HERE, "cases", "no_such_table.tsv"), "--out", "x.png"]), 1)


class Plot(unittest.TestCase):
    def test_png_written(self):
        out = os.path.join(tempfile.mkdtemp(), "lock.png")
        self.assertEqual(plot_loop.main([CASE, "--out", out]), 0)
        with open(out, "rb") as stream:
            self.assertEqual(stream.read(8), b"\x89PNG\r\n\x1a\n")


if __name__ == "__main__":
    unittest.main()
