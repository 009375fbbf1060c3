import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import hold_b  # noqa: E402
import offset_b  # noqa: E402


class Pulses(unittest.TestCase):
    def test_eight_of_each_with_the_chop(self):
        timing = offset_b.Timing(85.0)
        for channel in (2, 3, 4):
            schedule = hold_b.pulses(channel, timing)
            ones = [(gate, frame) for gate, frame, slot, _, _ in schedule if slot == 1]
            others = [(gate, frame) for gate, frame, slot, _, _ in schedule if slot == channel]
            self.assertEqual(len(ones), 8)
            self.assertEqual(len(others), 8)
            self.assertEqual(sorted(frame for gate, frame in ones if gate == "a"), [1, 2, 8, 9])
            self.assertEqual(sorted(frame for gate, frame in ones if gate == "b"), [4, 5, 6, 7])
            self.assertEqual(sorted(frame for gate, frame in others if gate == "a"), [3, 4, 5, 6])
            self.assertNotIn(0, [frame for _, frame, _, _, _ in schedule])
            self.assertNotIn(10, [frame for _, frame, _, _, _ in schedule])

    def test_crossing_edge_by_channel(self):
        timing = offset_b.Timing(85.0)
        for channel, expected in ((2, offset_b.fck_edge_ps(3)), (3, offset_b.fckq_rise_ps(3, timing)),
                                  (4, offset_b.fck_edge_ps(3) + 1250.0)):
            plan = next(plan for plan in hold_b.plan_edges(channel, timing) if plan["name"] == "cross_on_f3")
            self.assertAlmostEqual(plan["time"], expected)
            # the last straight pulse is channel n's in frame 2, the first crossed one channel n's in frame 3
            self.assertEqual(plan["last"][:3], ("b", 2, channel))
            self.assertEqual(plan["next"][:3], ("a", 3, channel))


class Margins(unittest.TestCase):
    def values(self, channel, timing, shift_ps=0.0):
        values = {}
        for plan in hold_b.plan_edges(channel, timing):
            name = plan["name"]
            for node in hold_b.control_nodes(plan["control"], channel):
                label = node.replace(".", "_")
                values[f"{name}_{label}_go"] = (plan["time"] + 100.0 + shift_ps) * 1e-12
                values[f"{name}_{label}_set"] = (plan["time"] + 200.0 + shift_ps) * 1e-12
            if plan["last"]:
                values[f"{name}_in_p"] = (plan["last"][4] + 150.0) * 1e-12
                values[f"{name}_in_n"] = (plan["last"][4] + 170.0) * 1e-12
                values[f"{name}_shut"] = (plan["last"][4] + 60.0) * 1e-12
            if plan["next"]:
                values[f"{name}_open"] = (plan["next"][3] + 80.0) * 1e-12
        return values

    def test_known_margins(self):
        timing = offset_b.Timing(85.0)
        margins = hold_b.margins(self.values(2, timing), 2, timing)
        plan = next(plan for plan in hold_b.plan_edges(2, timing) if plan["name"] == "a1_off_f2")
        self.assertAlmostEqual(margins["a1_off_f2_after_ps"], plan["time"] + 100.0 - plan["last"][4] - 170.0, places=6)
        self.assertAlmostEqual(margins["a1_off_f2_after_close_ps"], plan["time"] + 100.0 - plan["last"][4] - 60.0, places=6)
        self.assertAlmostEqual(margins["a1_off_f2_before_ps"], plan["next"][3] + 80.0 - plan["time"] - 200.0, places=6)
        later = hold_b.margins(self.values(2, timing, shift_ps=50.0), 2, timing)
        self.assertAlmostEqual(later["a1_off_f2_before_ps"], margins["a1_off_f2_before_ps"] - 50.0, places=6)
        self.assertAlmostEqual(later["a1_off_f2_after_ps"], margins["a1_off_f2_after_ps"] + 50.0, places=6)

    def test_a_missing_measure_fails(self):
        timing = offset_b.Timing(85.0)
        values = self.values(3, timing)
        del values["cross_on_f3_open"]
        with self.assertRaises(hold_b.HoldError):
            hold_b.margins(values, 3, timing)
        values = self.values(3, timing)
        del values["an_on_f3_xsel_ea3_set"]
        with self.assertRaises(hold_b.HoldError):
            hold_b.margins(values, 3, timing)


if __name__ == "__main__":
    unittest.main()
