import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import offset_b  # noqa: E402


def run_values(timing, delays_ps, gate_slews_ps):
    """Measures of an input path run that delays each pin edge by delays_ps and gives gate_slews_ps."""
    slot1 = offset_b.slot_start_ps(1, 1, timing)
    values = {}
    for name in offset_b.PIN_EDGES:
        pin = slot1 + (0.0 if name == "mckd_rise" else timing.edges[name]) - timing.pin_lead[name]
        values[f"pin_{name}"] = pin * 1e-12
        values[f"gate_{name}"] = (pin + delays_ps[name]) * 1e-12
        values[f"pin_{name}_time"] = timing.pin_slews[name] * 0.75e-12
        values[f"gate_{name}_time"] = gate_slews_ps[name] * 0.75e-12
    return values


class PinTiming(unittest.TestCase):
    def setUp(self):
        self.timing = offset_b.Timing(85.0)

    def test_lead_is_the_path_delay(self):
        delays = {"mckd_rise": 60.0, "mckd_fall": 50.0, "sense_rise": 40.0, "sense_fall": 30.0}
        slews = dict(self.timing.pin_slews)
        result = offset_b.pin_timing(self.timing, run_values(self.timing, delays, slews))
        for name, delay in delays.items():
            self.assertAlmostEqual(result.pin_lead[name], delay, places=6)
        # a second pass with the lead in place leaves it where it is
        again = offset_b.pin_timing(result, run_values(result, delays, slews))
        self.assertAlmostEqual(again.pin_lead["sense_rise"], 40.0, places=6)

    def test_slow_gate_sharpens_the_pin(self):
        timing = offset_b.Timing(85.0, slews={"sense_rise": 200.0})
        slews = {name: timing.slews[name] for name in offset_b.PIN_EDGES}
        slews["sense_rise"] = 400.0
        delays = {name: 50.0 for name in offset_b.PIN_EDGES}
        result = offset_b.pin_timing(timing, run_values(timing, delays, slews))
        self.assertAlmostEqual(result.pin_slews["sense_rise"], 100.0, places=6)
        self.assertAlmostEqual(result.pin_slews["mckd_fall"], timing.slews["mckd_fall"], places=6)

    def test_missing_or_backward_measure_fails(self):
        delays = {name: 50.0 for name in offset_b.PIN_EDGES}
        values = run_values(self.timing, delays, dict(self.timing.pin_slews))
        del values["gate_sense_fall"]
        with self.assertRaises(offset_b.OffsetError):
            offset_b.pin_timing(self.timing, values)
        delays["mckd_rise"] = -20.0
        with self.assertRaises(offset_b.OffsetError):
            offset_b.pin_timing(self.timing, run_values(self.timing, delays, dict(self.timing.pin_slews)))

    def test_pin_sources_lead_the_table(self):
        timing = offset_b.Timing(85.0)
        plain = offset_b.phase_sources(timing, 2)
        timing.pin_lead["sense_rise"] = 50.0
        moved = offset_b.phase_sources(timing, 2)
        first = lambda text: float(text.splitlines()[0].split("'(")[1].split(")")[0])
        self.assertAlmostEqual(first(plain) - first(moved), 50.0, places=1)


class HeldFlops(unittest.TestCase):
    def test_channel_and_strobe_start_held(self):
        lines = offset_b.initial_lines(1.2, channel=3).splitlines()
        self.assertIn(".ic v(xdut.xrt.xpf3.c)=0", lines)
        self.assertIn(".ic v(xdut.xrt.xpf2.c)=1.2", lines)
        self.assertIn(".ic v(xdut.xrt.xpsr.c)=0", lines)
        self.assertIn(".ic v(xdut.xrt.xpan.c)=1.2", lines)
        strobe = offset_b.initial_lines(1.2, reset=False, channel=3).splitlines()
        self.assertIn(".ic v(xdut.xrt.xpsr.c)=1.2", strobe)


if __name__ == "__main__":
    unittest.main()
