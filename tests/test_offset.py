import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import offset  # noqa: E402


class SyntheticDetector:
    """Cs_a - Cs_b = gain * (skew - pump_offset); the latch adds its own offset in mV."""

    def __init__(self, pump_offset_ps, gain_mv_per_ps=9.5, latch_mv=0.0):
        self.pump_offset_ps = pump_offset_ps
        self.gain = gain_mv_per_ps
        self.latch_mv = latch_mv
        self.skews = []

    @property
    def flip_ps(self):
        return self.pump_offset_ps - self.latch_mv / self.gain

    def __call__(self, skew_ps):
        self.skews.append(skew_ps)
        dv = self.gain * (skew_ps - self.pump_offset_ps)
        return {"p": int(dv + self.latch_mv > 0), "dv_mv": dv}


class FindFlip(unittest.TestCase):
    def test_flip_of_either_sign(self):
        for pump_offset in (0.45, -0.45, 0.0, 0.13):
            with self.subTest(pump_offset=pump_offset):
                detector = SyntheticDetector(pump_offset, gain_mv_per_ps=offset.GAIN_MV_PER_PS)
                result = offset.find_flip(detector)
                self.assertAlmostEqual(result["estimate_ps"], pump_offset, places=9)
                self.assertLess(abs(result["flip_skew_ps"] - detector.flip_ps), 0.04)

    def test_estimate_uses_the_given_gain(self):
        detector = SyntheticDetector(0.3, gain_mv_per_ps=9.0)
        result = offset.find_flip(detector, gain_mv_per_ps=12.0)
        self.assertAlmostEqual(result["estimate_ps"], 0.3 * 9.0 / 12.0, places=9)
        self.assertLess(abs(result["flip_skew_ps"] - detector.flip_ps), 0.04)

    def test_gain_off_by_a_third_is_taken_up_by_the_bisections(self):
        for gain in (7.0, 14.0):
            with self.subTest(gain=gain):
                detector = SyntheticDetector(-0.5, gain_mv_per_ps=gain)
                result = offset.find_flip(detector)
                self.assertLess(abs(result["flip_skew_ps"] - detector.flip_ps), 0.04)

    def test_latch_offset_is_found_by_the_bisections(self):
        for latch in (3.0, -3.0):
            with self.subTest(latch_mv=latch):
                detector = SyntheticDetector(0.2, gain_mv_per_ps=9.0, latch_mv=latch)
                result = offset.find_flip(detector, gain_mv_per_ps=9.0)
                self.assertAlmostEqual(result["estimate_ps"], 0.2, places=9)
                self.assertLess(abs(result["flip_skew_ps"] - detector.flip_ps), 0.04)

    def test_five_decisions_starting_at_zero(self):
        detector = SyntheticDetector(0.3)
        offset.find_flip(detector, gain_mv_per_ps=detector.gain)
        self.assertEqual(len(detector.skews), 5)
        self.assertEqual(detector.skews[0], 0.0)
        self.assertAlmostEqual(detector.skews[1], 0.3, places=9)
        self.assertAlmostEqual(abs(detector.skews[2] - detector.skews[1]), 0.3, places=9)

    def test_flip_outside_the_interval_fails(self):
        detector = SyntheticDetector(0.0, latch_mv=9.5)
        with self.assertRaises(offset.OffsetError):
            offset.find_flip(detector)

    def test_missing_or_garbled_decisions_fail(self):
        cases = (
            lambda skew: {"p": 1, "dv_mv": float("nan")},
            lambda skew: {"p": 1},
            lambda skew: {"p": 1, "dv_mv": "1.0"},
            lambda skew: {"p": None, "dv_mv": 1.0},
            lambda skew: {"p": 0.5, "dv_mv": 1.0},
        )
        for decide in cases:
            with self.subTest(decide=decide):
                with self.assertRaises(offset.OffsetError):
                    offset.find_flip(decide)


LOG = """
Circuit: wavealign skew detector, one decision of the offset search
ca_end              =  5.631000e-01
cb_end              =  5.580000e-01
vcm_ref             =  5.690000e-01
ca_hi               =  6.720000e-01 at=  6.848359e-09
ca_lo               =  4.610000e-01 at=  2.424341e-08
cb_hi               =  6.780000e-01 at=  6.659281e-09
cb_lo               =  4.650000e-01 at=  2.612612e-08
ca_before           =  5.670000e-01
ca_after            =  6.600000e-01
width               =  1.600000e-10 targ=  6.002820e-09 trig=  5.842820e-09
p_read              =  1.199000e+00
"""


class Slope(unittest.TestCase):
    def test_known_slope_of_either_sign(self):
        self.assertAlmostEqual(offset.slope([(0, 1.0), (1, 12.0), (-0.5, -4.5)]), 11.0, places=9)
        self.assertAlmostEqual(offset.slope([(0, 1.0), (1, -10.0)]), -11.0, places=9)

    def test_no_spread_gives_none(self):
        self.assertIsNone(offset.slope([(0.3, 1.0)]))
        self.assertIsNone(offset.slope([(0.3, 1.0), (0.3, 2.0)]))


class ParseLog(unittest.TestCase):
    def test_known_values(self):
        summary = offset.summarize(offset.parse_measures(LOG), 1.2)
        self.assertEqual(summary["p"], 1)
        self.assertAlmostEqual(summary["dv_mv"], 5.1, places=6)
        self.assertAlmostEqual(summary["width_ps"], 160.0, places=6)
        self.assertAlmostEqual(summary["step_mv"], 93.0, places=6)
        self.assertAlmostEqual(summary["cs_drift_mv"], (0.5631 + 0.558) / 2 * 1e3 - 569.0, places=6)

    def test_excursion_is_the_largest_deviation_either_way(self):
        values = offset.parse_measures(LOG)
        self.assertAlmostEqual(offset.summarize(values, 1.2)["cs_excursion_mv"], 109.0, places=6)
        values.update(ca_lo=0.449, cb_hi=0.600)
        self.assertAlmostEqual(offset.summarize(values, 1.2)["cs_excursion_mv"], 120.0, places=6)

    def test_missing_measure_fails(self):
        text = LOG.replace("p_read              =  1.199000e+00\n", "")
        with self.assertRaises(offset.OffsetError):
            offset.parse_measures(text)

    def test_failed_measure_fails(self):
        text = LOG.replace("=  1.600000e-10 targ=  6.002820e-09 trig=  5.842820e-09", "=  failed")
        with self.assertRaises(offset.OffsetError):
            offset.parse_measures(text)

    def test_empty_log_fails(self):
        with self.assertRaises(offset.OffsetError):
            offset.parse_measures("")

    def test_undecided_latch_fails(self):
        text = LOG.replace("p_read              =  1.199000e+00", "p_read              =  6.000000e-01")
        with self.assertRaises(offset.OffsetError):
            offset.summarize(offset.parse_measures(text), 1.2)


if __name__ == "__main__":
    unittest.main()
