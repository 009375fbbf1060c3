import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import offset  # noqa: E402


class SyntheticDetector:
    """Cs_a - Cs_b = gain * x + bend * x**2 with x = skew - pump_offset; the comparator
    decides p = 1 above threshold_mv."""

    def __init__(self, pump_offset_ps, gain_mv_per_ps=9.5, threshold_mv=0.0, kick_mv=0.0, bend=0.0):
        self.pump_offset_ps = pump_offset_ps
        self.gain = gain_mv_per_ps
        self.threshold_mv = threshold_mv
        self.bend = bend
        # what the strobe run measures differs from what it set by this much
        self.kick_mv = kick_mv
        self.skews = []
        self.strobes = []

    def dv(self, skew_ps):
        x = skew_ps - self.pump_offset_ps
        return self.gain * x + self.bend * x * x

    @property
    def flip_ps(self):
        low, high = self.pump_offset_ps - 50.0, self.pump_offset_ps + 50.0
        for _ in range(200):
            middle = (low + high) / 2
            if self.dv(middle) > self.threshold_mv:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def __call__(self, skew_ps):
        self.skews.append(skew_ps)
        dv = self.dv(skew_ps)
        return {"p": int(dv > self.threshold_mv), "dv_mv": dv}

    def strobe(self, dv_mv):
        measured = dv_mv + self.kick_mv
        self.strobes.append(dv_mv)
        return int(measured > self.threshold_mv), measured


def tolerance(detector):
    """Half the final threshold interval in ps, and the secant's last step."""
    return offset.THRESHOLD_SPAN_MV / 2 ** offset.THRESHOLD_STEPS / detector.gain + 1e-9


class Flip(unittest.TestCase):
    def test_flip_of_either_sign(self):
        for pump_offset, threshold in ((0.45, 0.0), (-0.45, 2.0), (2.7, -4.0), (-11.4, -4.1)):
            with self.subTest(pump_offset=pump_offset, threshold_mv=threshold):
                detector = SyntheticDetector(pump_offset, gain_mv_per_ps=6.4, threshold_mv=threshold)
                result = offset.measure_sample(detector, gain_mv_per_ps=7.5)
                self.assertAlmostEqual(result["zero_ps"], pump_offset, places=9)
                self.assertLessEqual(abs(result["flip_skew_ps"] - detector.flip_ps), tolerance(detector))

    def test_first_at_zero_then_at_the_estimate_then_the_secant(self):
        detector = SyntheticDetector(3.0, gain_mv_per_ps=6.0, threshold_mv=-3.0)
        result = offset.measure_sample(detector, gain_mv_per_ps=8.0)
        self.assertEqual(detector.skews[0], 0.0)
        threshold = result["threshold_mv"]
        self.assertAlmostEqual(detector.skews[1], (threshold + 3.0 * 6.0) / 8.0, places=9)
        self.assertEqual(len(detector.skews), 3)
        self.assertEqual(result["decisions"], 3)
        self.assertEqual(len(detector.strobes), offset.THRESHOLD_STEPS)

    def test_exact_design_gain_takes_two_decisions(self):
        detector = SyntheticDetector(-3.0, gain_mv_per_ps=14.0, threshold_mv=1.0)
        offset.measure_sample(detector, gain_mv_per_ps=14.0)
        self.assertEqual(len(detector.skews), 2)

    def test_bent_line_is_followed_to_the_threshold(self):
        # about the ff_cold sample: a secant of 6.7 mV/ps over 18 ps, 8.4 at the flip
        detector = SyntheticDetector(12.44, gain_mv_per_ps=8.4, threshold_mv=-6.25, bend=-0.094)
        result = offset.measure_sample(detector, gain_mv_per_ps=4.5)
        self.assertLessEqual(abs(result["flip_skew_ps"] - detector.flip_ps), 0.05)
        self.assertLessEqual(result["decisions"], offset.MAX_DECISIONS)

    def test_small_estimate_is_spread_to_the_minimum(self):
        for pump_offset, second in ((-0.05, -offset.MIN_SPREAD_PS), (0.05, offset.MIN_SPREAD_PS)):
            with self.subTest(pump_offset=pump_offset):
                detector = SyntheticDetector(pump_offset, threshold_mv=0.1)
                offset.measure_sample(detector)
                self.assertAlmostEqual(detector.skews[1], second, places=9)

    def test_no_gain_or_negative_gain_fails(self):
        for answer in (lambda skew: {"p": 0, "dv_mv": 3.0},
                       lambda skew: {"p": int(skew < 0), "dv_mv": -7.5 * skew + 1.0}):
            with self.subTest(answer=answer):
                with self.assertRaises(offset.OffsetError):
                    offset.secant_flip(answer, 1.0, 0.0)

    def test_no_convergence_fails(self):
        # Cs_a - Cs_b that jumps by 40 mV from one decision to the next never settles
        count = []

        def jumpy(skew):
            count.append(skew)
            dv = 7.5 * (skew - 5.0) + 20.0 * (-1) ** len(count)
            return {"p": int(dv > 0), "dv_mv": dv}

        with self.assertRaises(offset.OffsetError):
            offset.secant_flip(jumpy, -37.5, 0.0, gain_mv_per_ps=7.5)
        self.assertEqual(len(count), offset.MAX_DECISIONS - 1)

    def test_decision_against_the_threshold_fails(self):
        with self.assertRaises(offset.OffsetError):
            offset.check_agreement([(0.0, 1, -6.0), (0.8, 1, 1.0)], 0.0, 0.5)

    def test_decision_near_the_threshold_may_disagree(self):
        offset.check_agreement([(0.0, 0, -6.0), (0.7, 0, 0.3)], 0.0, 0.5)

    def test_missing_or_garbled_decisions_fail(self):
        cases = (
            lambda skew: {"p": 1, "dv_mv": float("nan")},
            lambda skew: {"p": 1},
            lambda skew: {"p": 1, "dv_mv": "1.0"},
            lambda skew: {"p": None, "dv_mv": 1.0},
            lambda skew: {"p": 0.5, "dv_mv": 1.0},
            lambda skew: {"p": True, "dv_mv": 1.0},
        )
        for decide in cases:
            with self.subTest(decide=decide):
                with self.assertRaises(offset.OffsetError):
                    offset.secant_flip(decide, 5.0, 0.0)


class Threshold(unittest.TestCase):
    def test_threshold_of_either_sign(self):
        for threshold in (4.3, -4.3, 0.0, 0.2, -15.1, 27.3):
            with self.subTest(threshold_mv=threshold):
                detector = SyntheticDetector(0.0, threshold_mv=threshold)
                found, width = offset.find_threshold(detector.strobe)
                self.assertLessEqual(abs(found - threshold), width / 2 + 1e-9)
                self.assertAlmostEqual(width, 2 * offset.THRESHOLD_SPAN_MV / 2 ** offset.THRESHOLD_STEPS, places=9)
                self.assertEqual(len(detector.strobes), offset.THRESHOLD_STEPS)

    def test_measured_levels_bound_the_threshold(self):
        detector = SyntheticDetector(0.0, threshold_mv=2.0, kick_mv=0.7)
        found, width = offset.find_threshold(detector.strobe)
        self.assertLessEqual(abs(found - 2.0), width / 2 + 1e-9)

    def test_threshold_beyond_the_span_fails(self):
        for threshold in (1.25 * offset.THRESHOLD_SPAN_MV, -1.25 * offset.THRESHOLD_SPAN_MV):
            with self.subTest(threshold_mv=threshold):
                detector = SyntheticDetector(0.0, threshold_mv=threshold)
                with self.assertRaises(offset.OffsetError):
                    offset.find_threshold(detector.strobe)

    def test_unsettled_strobe_sits_on_the_threshold(self):
        answers = iter([(1, 0.0), (0, -8.0), (None, -4.1)])
        found, width = offset.find_threshold(lambda dv: next(answers))
        self.assertEqual(found, -4.1)
        self.assertEqual(width, offset.THRESHOLD_SPAN_MV / 2)

    def test_one_below_a_zero_fails(self):
        answers = iter([(1, -3.0), (0, 2.0)])
        with self.assertRaises(offset.OffsetError):
            offset.find_threshold(lambda dv: next(answers))

    def test_garbled_strobe_fails(self):
        for answer in ((2, 1.0), (1, float("nan")), (0.5, 1.0), (True, 1.0), (None, None)):
            with self.subTest(answer=answer):
                with self.assertRaises(offset.OffsetError):
                    offset.find_threshold(lambda dv: answer)


LOG = """
Circuit: wavealign skew detector, one run of the offset search (a decision or a strobe)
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
vcm_op              =  5.690000e-01
nbias_op            =  4.120000e-01
pbias_op            =  6.870000e-01
"""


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
