import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import record_run  # noqa: E402


class FiguresTest(unittest.TestCase):

    def test_only_named_numbers(self):
        text = "decision 1: skew +0.0\ncode2 = 25\n  residual_ps = 0.49  \nlabel = late\nbad = 1 2\n"
        self.assertEqual(record_run.figures_of(text), [("code2", "25"), ("residual_ps", "0.49")])

    def test_nothing_found(self):
        self.assertEqual(record_run.figures_of(""), [])
        self.assertEqual(record_run.figures_of("trim: ngspice exited with 1\n"), [])


class RecordTest(unittest.TestCase):

    def test_failed_run_is_written(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record.md")
            record_run.record(path, "trim_pd", "ss_cold", "failed, signoff exited with 1", [], 3.25, "signoff sim")
            with open(path) as handle:
                text = handle.read()
        self.assertIn("| result | failed, signoff exited with 1 |", text)
        self.assertIn("| CPU minutes (signoff and its simulations) | 3.2 |", text)
        self.assertIn("| (none) | |", text)


if __name__ == "__main__":
    unittest.main()
