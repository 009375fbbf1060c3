import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import typical_summary  # noqa: E402

LINE = ("trim tt: untrimmed_skew2_ps=-8.1354, residual2_signed_ps=2.3143, code2=27, "
        "residual_ps=2.3143, residual_signed_ps=2.3143, residual_threshold_ps=2.0245, "
        "dither_decision=13, power_mw=2.1828")


class SummaryTest(unittest.TestCase):

    def test_reads_code_and_residual(self):
        figures = typical_summary.summary("row x\n" + LINE + "\nNot a sign-off.\n")
        self.assertEqual(figures["code2"], "27")
        self.assertEqual(figures["residual_signed_ps"], "2.3143")

    def test_no_trim_line_fails(self):
        with self.assertRaises(ValueError):
            typical_summary.summary("trim tt: the command of bench trim had not finished\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            typical_summary.summary(LINE.replace("code2=27", "code2=x"))


if __name__ == "__main__":
    unittest.main()
