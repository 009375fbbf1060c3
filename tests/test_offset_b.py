import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import offset_b  # noqa: E402


class LinearDetector:
    """Cs_a - Cs_b = gain * (skew - offset); the comparator decides p = 1 above threshold_mv."""

    def __init__(self, offset_ps, gain_mv_per_ps, threshold_mv):
        self.offset_ps = offset_ps
        self.gain = gain_mv_per_ps
        self.threshold_mv = threshold_mv

    def __call__(self, skew_ps):
        dv = self.gain * (skew_ps - self.offset_ps)
        return {"p": int(dv > self.threshold_mv), "dv_mv": dv}

    def strobe(self, dv_mv):
        return int(dv_mv > self.threshold_mv), dv_mv


class Flip(unittest.TestCase):
    def test_flip_of_either_sign(self):
        for offset, threshold in ((5.3, 0.25), (-0.4, -2.0)):
            with self.subTest(offset=offset):
                detector = LinearDetector(offset, 5.4, threshold)
                result = offset_b.measure_sample(detector, gain_mv_per_ps=5.8)
                expected = offset + threshold / 5.4
                self.assertLess(abs(result["flip_skew_ps"] - expected), 0.05)


class Schedule(unittest.TestCase):
    def test_engine_levels_of_channel_3(self):
        levels = offset_b.engine_frames(11, 3)
        self.assertEqual([frame for frame in range(12) if levels[frame]["a1"]], [0, 1, 7, 8, 11])
        self.assertEqual([frame for frame in range(12) if levels[frame]["an"]], [2, 3, 4, 5])
        self.assertEqual([frame for frame in range(12) if levels[frame]["b1"]], [3, 4, 5, 6])
        self.assertEqual([frame for frame in range(12) if levels[frame]["stb"]], [10])
        self.assertEqual((levels[5]["sel2"], levels[5]["sel3"], levels[5]["sel4"]), (0, 1, 0))

    def test_controls_change_150_ps_after_fck(self):
        text = offset_b.control_sources(11, 2)
        line = next(line for line in text.splitlines() if line.startswith("Van "))
        self.assertIn(f"{offset_b.fck_edge_ps(2) + 135:.1f}p {{0*vdd}}", line)
        self.assertIn(f"{offset_b.fck_edge_ps(2) + 165:.1f}p {{1*vdd}}", line)
        self.assertIn(f"{offset_b.fck_edge_ps(6) + 165:.1f}p {{0*vdd}}", line)
        # the run starts in the strobe frame before, with rst high
        rst = next(line for line in text.splitlines() if line.startswith("Vrst "))
        self.assertTrue(rst.startswith("Vrst rst_s 0 PWL(0.0p {1*vdd}"))

    def test_skew_on_the_channel_only(self):
        timing = offset_b.Timing(85.0)
        text = offset_b.phase_sources(timing, 4)
        sense4 = next(line for line in text.splitlines() if line.startswith("Vsense4 "))
        sense2 = next(line for line in text.splitlines() if line.startswith("Vsense2 "))
        start = (offset_b.slot_start_ps(0, 4, timing) + 85.0) % offset_b.FRAME_PS
        # 30 ps edges: the ramp starts 15 ps before the 50% instant, and the phase is high two slots
        self.assertIn(f"'({start - 15.0:.1f} + skew_ps)*1p' 30.0p 30.0p 1220.0p 2500.0p", sense4)
        self.assertNotIn("skew_ps", sense2)

    def test_fckq_rises_after_the_slot_1_mckd_fall(self):
        timing = offset_b.Timing(85.0, 40.0)
        self.assertAlmostEqual(offset_b.fckq_rise_ps(0, timing) - offset_b.fck_edge_ps(0), 625.0)


def frame_values(ca, cb):
    values = {}
    for frame, (a, b) in enumerate(zip(ca, cb), start=1):
        values[f"ca_f{frame}"] = a
        values[f"cb_f{frame}"] = b
    return values


class Charges(unittest.TestCase):
    def test_frame_steps_in_mv_with_sign(self):
        ca = [0.600 + 0.001 * frame for frame in range(10)]
        cb = [0.600 + 0.003 * frame for frame in range(10)]
        steps = offset_b.frame_steps(frame_values(ca, cb))
        self.assertEqual(len(steps), 9)
        for step in steps:
            self.assertAlmostEqual(step, -2.0)
        swapped = offset_b.frame_steps(frame_values(cb, ca))
        self.assertAlmostEqual(swapped[0], 2.0)

    def test_pulse_charges_top_and_bottom(self):
        values = {"ca_pair0": 0.600, "cb_pair0": 0.600, "ca_pair1": 0.710, "cb_pair1": 0.500,
                  "ca_pair2": 0.612, "cb_pair2": 0.611}
        charges = offset_b.pulse_charges(values)
        self.assertAlmostEqual(charges["source_top_mv"], 110.0)
        self.assertAlmostEqual(charges["sink_bottom_mv"], 100.0)
        self.assertAlmostEqual(charges["source_bottom_mv"], 111.0)
        self.assertAlmostEqual(charges["sink_top_mv"], 98.0)
        self.assertAlmostEqual(charges["source_spread_pct"], -1.0 / 110.5 * 100.0)

    def test_a_missing_pulse_fails(self):
        values = {"ca_pair0": 0.600, "cb_pair0": 0.600, "ca_pair1": 0.600, "cb_pair1": 0.500,
                  "ca_pair2": 0.550, "cb_pair2": 0.600}
        with self.assertRaises(offset_b.OffsetError):
            offset_b.pulse_charges(values)


class Inputs(unittest.TestCase):
    def test_missing_and_garbled_measures_fail(self):
        with self.assertRaises(offset_b.OffsetError):
            offset_b.parse_measures("ca_end = 0.5\n", ("ca_end", "cb_end"))
        with self.assertRaises(offset_b.OffsetError):
            offset_b.parse_measures("ca_end = nan\ncb_end = 0.5\n", ("ca_end", "cb_end"))
        with self.assertRaises(offset_b.OffsetError):
            offset_b.parse_measures("ca_end = failed\ncb_end = 0.5\n", ("ca_end", "cb_end"))

    def test_edges_file(self):
        header = ("corner,mckd_rise_ps,mckd_fall_ps,sense1_rise_ps,sense1_fall_ps,psi1_rise_ps,psi1_fall_ps,fck_rise_ps,"
                  "fck_fall_ps,fckq_rise_ps,fckq_fall_ps,fck_rise_time_ps,mckd_low_v,mckd_high_v\n")
        # mck at 0: mckd 200 ps later, sense 70 ps after mckd, fck 45 ps after the slot 4 mckd fall
        row = "ss_hot,200,505,270,1650,-735,610,-75,1175,550,1800,42,0.24,0.87\n"
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "edges.csv")
            with open(path, "w") as handle:
                handle.write("# generated for a test\n" + header + row)
            timing = offset_b.read_edges(path, "ss_hot")
            self.assertAlmostEqual(timing.latency_ps, 70.0)
            self.assertAlmostEqual(timing.edges["mckd_fall"], 305.0)
            self.assertAlmostEqual(timing.edges["fck_rise"], -275.0)
            self.assertAlmostEqual(timing.fck_after_mckd_ps, 45.0)
            self.assertAlmostEqual(timing.edges["fckq_rise"], 350.0)
            self.assertAlmostEqual(timing.slews["fck_rise"], 42.0)
            self.assertAlmostEqual(timing.fck_to_slot1_ps, 275.0)
            self.assertAlmostEqual(timing.edges["sense_fall"], 1450.0)
            self.assertEqual(timing.mckd_levels, (0.24, 0.87))
            # the same instants a frame later give the same timing
            later = ",".join(["ss_hot"] + [str(float(field) + 2500.0) for field in row.strip().split(",")[1:11]]
                             + ["42", "0.24", "0.87"])
            with open(path, "w") as handle:
                handle.write(header + later + "\n")
            self.assertAlmostEqual(offset_b.read_edges(path, "ss_hot").edges["fck_rise"], -275.0)
            with self.assertRaises(offset_b.OffsetError):
                offset_b.read_edges(path, "ff_cold")
            with open(path, "w") as handle:
                handle.write(header + "tt,0,312,abc,1335,-837,412,-272,977,352,1602,30,0,1.2\n")
            with self.assertRaises(offset_b.OffsetError):
                offset_b.read_edges(path, "tt")
            with open(path, "w") as handle:
                handle.write("corner,mckd_rise_ps\ntt,0\n")
            with self.assertRaises(offset_b.OffsetError):
                offset_b.read_edges(path, "tt")
            with self.assertRaises(offset_b.OffsetError):
                offset_b.read_edges(os.path.join(directory, "none.csv"), "tt")


if __name__ == "__main__":
    unittest.main()
