import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import divider_match_b_post as post  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402


def table(output_edges, phase_edges=None):
    phase_edges = phase_edges or [1000.0 + 625.0 * n for n in range(4)]
    return {"channel": [1.0, 2.0, 3.0, 4.0], "phase_edge_ps": list(phase_edges), "output_edge_ps": list(output_edges)}


class PhaseErrorTest(unittest.TestCase):

    def test_ideal_edges_give_zero(self):
        figures = post.match_figures(table([4000.0, 4625.0, 5250.0, 5875.0]))
        self.assertEqual(figures["phase_error_ps"], 0.0)

    def test_error_against_its_own_slot(self):
        # channel 3 late by 2.5 ps, channel 4 early by 1 ps
        figures = post.match_figures(table([4000.0, 4625.0, 5252.5, 5874.0]))
        self.assertAlmostEqual(figures["phase_error3_ps"], 2.5)
        self.assertAlmostEqual(figures["phase_error4_ps"], -1.0)
        self.assertAlmostEqual(figures["phase_error_ps"], 2.5)

    def test_late_reference_shows_in_every_channel(self):
        figures = post.match_figures(table([4002.0, 4625.0, 5250.0, 5875.0]))
        self.assertAlmostEqual(figures["phase_error2_ps"], -2.0)
        self.assertAlmostEqual(figures["phase_error_ps"], -2.0)

    def test_worst_keeps_sign_in_both_orders(self):
        self.assertEqual(post.signed_worst([1.0, -3.0, 2.0]), -3.0)
        self.assertEqual(post.signed_worst([-1.0, 3.0, -2.0]), 3.0)
        self.assertEqual(post.signed_worst([3.0, -1.0]), 3.0)
        self.assertEqual(post.signed_worst([-1.0, 3.0]), 3.0)

    def test_divider_error_from_phase_column(self):
        figures = post.match_figures(table([4000.0, 4625.0, 5250.0, 5875.0], [1000.0, 1625.0, 2250.0, 2880.0]))
        self.assertAlmostEqual(figures["divider_only_error_ps"], 5.0)
        self.assertEqual(figures["phase_error_ps"], 0.0)

    def test_missing_edge_fails(self):
        with self.assertRaises(MeasureError):
            post.match_figures(table([4000.0, -1e12, 5250.0, 5875.0]))

    def test_missing_column_fails(self):
        broken = table([4000.0, 4625.0, 5250.0, 5875.0])
        del broken["output_edge_ps"]
        with self.assertRaises(MeasureError):
            post.match_figures(broken)

    def test_wrong_channels_fail(self):
        broken = table([4000.0, 4625.0, 5250.0])
        broken["channel"] = [1.0, 2.0, 3.0]
        broken["phase_edge_ps"] = broken["phase_edge_ps"][:3]
        with self.assertRaises(MeasureError):
            post.match_figures(broken)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, post.EDGES)
            with open(path, "w") as handle:
                handle.write("channel phase_edge_ps output_edge_ps\n1 1000 4000\n2 1625 x\n")
            with self.assertRaises(MeasureError):
                read_wrdata(path)


if __name__ == "__main__":
    unittest.main()
