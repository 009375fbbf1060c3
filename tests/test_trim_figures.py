import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import trim  # noqa: E402

VDD = 1.2
EDGE = 20e-12
SLOT = 625e-12
FRAME = 2.5e-9


def square(rises, width):
    """Breakpoints of pulses of VDD that rise at each time in rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, VDD), (rise + width, VDD), (rise + width + EDGE, 0.0)]
    return points


def step(at, high_first=False):
    low, high = (VDD, 0.0) if high_first else (0.0, VDD)
    return [(0.0, low), (at, low), (at + EDGE, high)]


def sample(points, times):
    values = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def code_steps(sequence, strobes):
    """Breakpoints of one code bit list: sequence[k] holds from strobe k's read one frame later."""
    changes = [strobe + FRAME for strobe in strobes]
    return sequence[0], list(zip(changes, sequence[1:]))


def bit_points(sequence, strobes, bit):
    start, changes = code_steps(sequence, strobes)
    level = VDD if start >> bit & 1 else 0.0
    points = [(0.0, level)]
    for at, code in changes:
        new_level = VDD if code >> bit & 1 else 0.0
        points += [(at, level), (at + EDGE, new_level)]
        level = new_level
    return points + [(1.0, level)]


def columns_for(skews_ps, frames=60, codes=((16, 17, 18, 17), (16,), (16,)), current=-1e-3,
                out_of_range=False):
    """A run whose channels 2 to 4 carry fixed skews in ps, trimmed channel by channel.

    codes gives each channel's code in each decision and then its final code."""
    first = 1e-9
    frame_starts = [first + frame * FRAME for frame in range(frames)]
    strobes = [first + (11 * k + 10) * FRAME + 0.2e-9 for k in range(1, 4)]
    signals = {
        "gate1": square(frame_starts, 2 * SLOT),
        "xtop.mckd": square([first + slot * SLOT - 150e-12 for slot in range(4 * frames)], SLOT / 2),
        "sense1": square([start + 10e-12 for start in frame_starts], 2 * SLOT),
        "pd": step(5e-9, high_first=True),
        "stb": square(strobes, FRAME - 0.1e-9),
        "done": step(first + 50 * FRAME),
        "finish": step(first + 54 * FRAME),
        "out_of_range": step(first + 46 * FRAME if out_of_range else 1.0),
    }
    for index, channel in enumerate((2, 3, 4)):
        skew = skews_ps[index] * 1e-12
        starts = [start + (channel - 1) * SLOT + skew for start in frame_starts]
        signals[f"gate{channel}"] = square(starts, 2 * SLOT)
        signals[f"sense{channel}"] = square([start + 10e-12 for start in starts], 2 * SLOT)
        signals[f"frozen{channel}"] = step(first + (46 + index) * FRAME)
        for bit in range(5):
            signals[f"c{channel}_{bit}"] = bit_points(codes[index], strobes, bit)

    times = sorted({t for points in signals.values() for t, _ in points if t <= first + frames * FRAME})
    columns = {"time": times}
    for name, points in signals.items():
        columns[f"v({name})"] = sample(points, times)
    columns["i(Vdd)"] = [current] * len(times)
    columns["i(Vibias)"] = [20e-6] * len(times)
    columns["v(ibias)"] = [0.45] * len(times)
    return columns


class TrimFiguresTest(unittest.TestCase):

    def test_untrimmed_minus_8_ps_fails_the_row(self):
        result = trim.figures(columns_for((-8.0, 0.0, 0.0)), VDD, [True, False, False])
        self.assertAlmostEqual(result["residual_signed_ps"], -8.0, places=6)
        self.assertAlmostEqual(result["residual_ps"], 8.0, places=6)
        self.assertGreater(result["residual_ps"], 3.0)

    def test_late_channel_is_positive(self):
        result = trim.figures(columns_for((2.5, 0.0, 0.0)), VDD, [True, False, False])
        self.assertAlmostEqual(result["residual_signed_ps"], 2.5, places=6)
        self.assertAlmostEqual(result["residual2_threshold_ps"], 2.5, places=6)
        self.assertAlmostEqual(result["untrimmed_skew2_ps"], 2.5, places=6)

    def test_worst_channel_in_both_orders(self):
        mask = [True, True, True]
        result = trim.figures(columns_for((1.0, -4.0, 2.0)), VDD, mask)
        self.assertAlmostEqual(result["residual_signed_ps"], -4.0, places=6)
        result = trim.figures(columns_for((-4.0, 1.0, 6.0)), VDD, mask)
        self.assertAlmostEqual(result["residual_signed_ps"], 6.0, places=6)
        self.assertAlmostEqual(result["residual_ps"], 6.0, places=6)

    def test_code_power_decisions_and_latency(self):
        result = trim.figures(columns_for((0.0, 0.0, 0.0), current=-2e-3), VDD, [True, False, False])
        self.assertEqual(result["code2"], 17)
        self.assertAlmostEqual(result["power_mw"], 2.4, places=6)
        self.assertAlmostEqual(result["ibias_ua"], 20.0, places=6)
        self.assertAlmostEqual(result["ibias_pin_v"], 0.45, places=6)
        self.assertEqual(result["dither_decision"], 3)
        self.assertEqual(result["decisions2"], 3)
        self.assertEqual(result["out_of_range"], 0)
        self.assertAlmostEqual(result["latency_min_ps"], 160.0, places=3)

    def test_early_dither_is_its_decision(self):
        codes = ((16, 17, 16, 16), (16,), (16,))
        result = trim.figures(columns_for((0.0, 0.0, 0.0), codes=codes), VDD, [True, False, False])
        self.assertEqual(result["dither_decision"], 2)

    def test_freeze_on_the_rail_gives_no_convergence(self):
        codes = ((29, 30, 31, 31), (16,), (16,))
        result = trim.figures(columns_for((9.0, 0.0, 0.0), codes=codes, out_of_range=True),
                              VDD, [True, False, False])
        self.assertEqual(result["out_of_range"], 1)
        self.assertEqual(result["code2"], 31)
        self.assertNotIn("dither_decision", result)
        self.assertNotIn("dither_decision2", result)

    def test_code_that_never_moved_gives_no_convergence(self):
        codes = ((16, 16, 16, 16), (16,), (16,))
        result = trim.figures(columns_for((0.0, 0.0, 0.0), codes=codes), VDD, [True, False, False])
        self.assertNotIn("dither_decision", result)

    def test_one_channel_without_dither_withholds_the_figure(self):
        codes = ((16, 17, 18, 17), (16, 15, 14, 13), (16,))
        result = trim.figures(columns_for((0.0, 0.0, 0.0), codes=codes), VDD, [True, True, False])
        self.assertEqual(result["dither_decision2"], 3)
        self.assertNotIn("dither_decision", result)


class FirstDitherTest(unittest.TestCase):

    def test_sequences(self):
        self.assertEqual(trim.first_dither([16, 17, 16]), 2)
        self.assertEqual(trim.first_dither([16, 15, 14, 15]), 3)
        self.assertIsNone(trim.first_dither([16, 17, 18, 19]))
        self.assertIsNone(trim.first_dither([31, 31, 31, 31, 31]))
        self.assertIsNone(trim.first_dither([16]))
        self.assertIsNone(trim.first_dither([]))

    def test_missing_finish_fails(self):
        columns = columns_for((-8.0, 0.0, 0.0))
        columns["v(finish)"] = [0.0] * len(columns["time"])
        with self.assertRaises(measure.MeasureError):
            trim.figures(columns, VDD, [True, False, False])

    def test_missing_column_fails(self):
        columns = columns_for((-8.0, 0.0, 0.0))
        del columns["v(gate2)"]
        with self.assertRaises(KeyError):
            trim.figures(columns, VDD, [True, False, False])


def decision_columns(steps_mv, strobe_pin=None, codes=(16, 15)):
    """One channel-4 decision: fck every frame, rst falling in frame 0 and stb rising in frame 9,
    as the engine sets them, and Cs_a - Cs_b moving by steps_mv[k] 1 ns into detector frame k + 1."""
    first = 1e-9
    edges = [first + frame * FRAME for frame in range(14)]
    strobe_pin = first + 9 * FRAME + 0.15e-9 if strobe_pin is None else strobe_pin
    signals = {
        "fck": square(edges, 2 * SLOT),
        "rst": step(first + 0.15e-9, high_first=True),
        "stb": square([strobe_pin], FRAME),
    }
    difference = [(0.0, 0.0), (edges[1] + 0.9e-9, 0.0)]
    level = 0.0
    for frame, step_mv in enumerate(steps_mv, start=1):
        difference.append((edges[frame] + 0.9e-9, level))
        level += step_mv * 1e-3
        difference.append((edges[frame] + 1.1e-9, level))
    difference.append((edges[-1], level))
    signals["xtop.xdetector.ca"] = [(t, 0.6 + v / 2) for t, v in difference]
    signals["xtop.xdetector.cb"] = [(t, 0.6 - v / 2) for t, v in difference]
    for channel in (2, 3, 4):
        code = codes[0] if channel == 4 else 16
        for bit in range(5):
            level_bit = VDD if code >> bit & 1 else 0.0
            signals[f"c{channel}_{bit}"] = [(0.0, level_bit), (edges[-1], level_bit)]
    times = sorted({t for points in signals.values() for t, _ in points if t <= edges[-1]})
    columns = {"time": times}
    for name, points in signals.items():
        columns[f"v({name})"] = sample(points, times)
    return columns


class DecisionFiguresTest(unittest.TestCase):
    STEPS = (180.0, -4.0, -3.0, -2.0, -170.0, 5.0, 6.0, 7.0, 8.0)

    def test_strobe_level_and_steps(self):
        result = trim.decision_figures(decision_columns(self.STEPS), VDD, [False, False, True])
        self.assertEqual(result["decisions"], 1)
        self.assertAlmostEqual(result["cs_diff_d1_mv"], sum(self.STEPS), places=6)
        self.assertAlmostEqual(result["step1_mv"], 180.0, places=6)
        self.assertAlmostEqual(result["step5_mv"], -170.0, places=6)
        self.assertAlmostEqual(result["step9_mv"], 8.0, places=6)
        self.assertEqual(result["code_d1"], 16)

    def test_sign_follows_cs_a(self):
        steps = tuple(-value for value in self.STEPS)
        result = trim.decision_figures(decision_columns(steps), VDD, [False, False, True])
        self.assertAlmostEqual(result["cs_diff_d1_mv"], -sum(self.STEPS), places=6)

    def test_run_without_a_strobe_fails(self):
        columns = decision_columns(self.STEPS)
        columns["v(stb)"] = [0.0] * len(columns["time"])
        with self.assertRaises(measure.MeasureError):
            trim.decision_figures(columns, VDD, [False, False, True])

    def test_window_of_the_wrong_length_fails(self):
        columns = decision_columns(self.STEPS, strobe_pin=1e-9 + 7 * FRAME + 0.15e-9)
        with self.assertRaises(measure.MeasureError):
            trim.decision_figures(columns, VDD, [False, False, True])

    def test_two_channels_fail(self):
        with self.assertRaises(measure.MeasureError):
            trim.decision_figures(decision_columns(self.STEPS), VDD, [False, True, True])


class LogFaultsTest(unittest.TestCase):
    STOP = "39: condition met: stop  when v(finish) > 0.6\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"

    def test_stop_condition_is_not_a_fault(self):
        self.assertEqual(trim.log_faults("Circuit: wavealign trim run\n" + self.STOP), [])

    def test_giving_up_without_the_stop_is_a_fault(self):
        text = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
        self.assertEqual(trim.log_faults(text), [trim.GAVE_UP])

    def test_fatal_messages(self):
        for message in ("doAnalyses: TRAN:  Timestep too small; time = 3.27e-07",
                        "Instance: aengine   Message: XSPICE time is behind vtime:"):
            with self.subTest(message=message):
                self.assertTrue(trim.log_faults(message + "\n" + self.STOP))


if __name__ == "__main__":
    unittest.main()
