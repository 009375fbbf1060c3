import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402


def ramp(start, stop, t0, t1, steps=50):
    times = [t0 + (t1 - t0) * index / steps for index in range(steps + 1)]
    values = [start + (stop - start) * index / steps for index in range(steps + 1)]
    return times, values


class CrossingTest(unittest.TestCase):

    def test_rising_ramp_crosses_at_half(self):
        times, values = ramp(0.0, 1.2, 100e-12, 140e-12)
        self.assertAlmostEqual(measure.crossings(times, values, 0.6, "rise")[0], 120e-12, delta=1e-16)

    def test_falling_edge_is_not_a_rise(self):
        times, values = ramp(1.2, 0.0, 100e-12, 140e-12)
        self.assertEqual(measure.crossings(times, values, 0.6, "rise"), [])
        self.assertAlmostEqual(measure.crossings(times, values, 0.6, "fall")[0], 120e-12, delta=1e-16)

    def test_level_moves_the_crossing(self):
        times, values = ramp(0.0, 1.2, 0.0, 40e-12)
        self.assertAlmostEqual(measure.crossings(times, values, 0.9, "rise")[0], 30e-12, delta=1e-16)

    def test_crossing_after_skips_earlier_edges(self):
        times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
        values = [0.0, 1.2, 0.0, 1.2, 0.0]
        self.assertAlmostEqual(measure.crossing_after(times, values, 0.6, "rise", 1e-9), 2.5e-9, delta=1e-18)

    def test_missing_edge_fails(self):
        times, values = ramp(0.0, 0.5, 0.0, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.crossing_after(times, values, 0.6, "rise", 0.0)

    def test_unknown_edge_fails(self):
        times, values = ramp(0.0, 1.2, 0.0, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.crossings(times, values, 0.6, "up")


class SkewTest(unittest.TestCase):

    def test_late_channel_is_positive(self):
        self.assertAlmostEqual(measure.skew_ps(1.000e-9, 1.630e-9, 1), 5.0, places=9)

    def test_early_channel_is_negative(self):
        self.assertAlmostEqual(measure.skew_ps(1.000e-9, 2.242e-9, 2), -8.0, places=9)

    def test_worst_keeps_sign_in_both_orders(self):
        self.assertEqual(measure.worst_magnitude([1.0, -8.0, 3.0]), -8.0)
        self.assertEqual(measure.worst_magnitude([-8.0, 1.0, 9.5]), 9.5)
        with self.assertRaises(measure.MeasureError):
            measure.worst_magnitude([])


class AverageTest(unittest.TestCase):

    def test_ramp_mean_between_samples(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(measure.average(times, values, 0.5, 2.5), 1.5)
        self.assertAlmostEqual(measure.average(times, values, 0.0, 1.0), 0.5)

    def test_pulse_mean_is_duty(self):
        times = [0.0, 1.0, 1.0 + 1e-9, 3.0, 3.0 + 1e-9, 4.0]
        values = [0.0, 0.0, 2.0, 2.0, 0.0, 0.0]
        self.assertAlmostEqual(measure.average(times, values, 0.0, 4.0), 1.0, places=6)

    def test_span_outside_the_data_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
        with self.assertRaises(measure.MeasureError):
            measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)


class ValueAtTest(unittest.TestCase):

    def test_between_and_on_samples(self):
        times, values = [0.0, 1.0, 3.0], [0.0, 2.0, -2.0]
        self.assertAlmostEqual(measure.value_at(times, values, 0.5), 1.0)
        self.assertAlmostEqual(measure.value_at(times, values, 2.0), 0.0)
        self.assertAlmostEqual(measure.value_at(times, values, 3.0), -2.0)
        self.assertAlmostEqual(measure.value_at(times, values, 0.0), 0.0)

    def test_outside_the_data_fails(self):
        for time in (-0.1, 3.1):
            with self.subTest(time=time), self.assertRaises(measure.MeasureError):
                measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], time)


class StepTest(unittest.TestCase):

    def test_even_steps(self):
        figures = measure.step_figures([10.0 + 1.2 * code for code in range(32)])
        self.assertAlmostEqual(figures["max_step"], 1.2)
        self.assertAlmostEqual(figures["min_step"], 1.2)
        self.assertAlmostEqual(figures["range"], 37.2)

    def test_wrong_sign_step_is_found_in_both_orders(self):
        delays = [0.0, 1.0, 2.0, 1.5, 3.0, 6.0]
        figures = measure.step_figures(delays)
        self.assertAlmostEqual(figures["min_step"], -0.5)
        self.assertAlmostEqual(figures["max_step"], 3.0)
        reversed_figures = measure.step_figures(list(reversed(delays)))
        self.assertAlmostEqual(reversed_figures["min_step"], -3.0)
        self.assertAlmostEqual(reversed_figures["max_step"], 0.5)
        self.assertAlmostEqual(reversed_figures["range"], -6.0)

    def test_short_or_garbled_table_fails(self):
        for bad in ([], [1.0], [1.0, float("nan")], [1.0, "2"]):
            with self.assertRaises(measure.MeasureError):
                measure.step_figures(bad)


class WrdataTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        path = self.write("time v(a) v(b)\n0 0 1.2\n1e-12 0.6 0.6\n2e-12 1.2 0\n")
        columns = measure.read_wrdata(path)
        self.assertEqual(columns["v(a)"], [0.0, 0.6, 1.2])
        self.assertEqual(columns["time"][2], 2e-12)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata("/nonexistent/table.txt")

    def test_garbled_rows_fail(self):
        for text in ("time v(a)\n0 0\n1e-12\n2e-12 1\n",
                     "time v(a)\n0 0\n1e-12 x\n2e-12 1\n",
                     "time v(a)\n0 0\n0 1\n1e-12 1\n",
                     "time v(a)\n0 0\n"):
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(self.write(text))


if __name__ == "__main__":
    unittest.main()
