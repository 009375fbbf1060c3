import os
import subprocess
import sys
import tempfile
import unittest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)

import dcde_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def table_text(delays, latencies, codes=None):
    codes = range(len(delays)) if codes is None else codes
    rows = [" code            delay_ps        latency_ps"]
    rows += [f" {code:.8e}  {delay:.8e}  {latency:.8e}" for code, delay, latency in zip(codes, delays, latencies)]
    return "\n".join(rows) + "\n"


def known_table():
    # 1.2 ps a code, with a long step from 3 to 4 and a short one from 20 to 21
    delays = [300.0 + 1.2 * code for code in range(32)]
    for code in range(4, 32):
        delays[code] += 0.3
    for code in range(21, 32):
        delays[code] -= 0.5
    latencies = [140.0 + 1.2 * code for code in range(32)]
    return delays, latencies


class FiguresTest(unittest.TestCase):

    def figures(self, delays, latencies):
        return dcde_post.dcde_figures({
            "code": [float(code) for code in range(32)],
            "delay_ps": delays,
            "latency_ps": latencies,
        })

    def test_known_table(self):
        figures = self.figures(*known_table())
        self.assertAlmostEqual(figures["max_step_ps"], 1.5, places=9)
        self.assertAlmostEqual(figures["min_step_ps"], 0.7, places=9)
        self.assertAlmostEqual(figures["range_ps"], 31 * 1.2 - 0.2, places=9)
        self.assertAlmostEqual(figures["range_up_ps"], 15 * 1.2 - 0.5, places=9)
        self.assertAlmostEqual(figures["range_down_ps"], 16 * 1.2 + 0.3, places=9)
        self.assertAlmostEqual(figures["latency_code0_ps"], 140.0, places=9)
        self.assertAlmostEqual(figures["latency_code31_ps"], 140.0 + 31 * 1.2, places=9)

    def test_falling_delay_gives_negative_steps(self):
        delays, latencies = known_table()
        figures = self.figures(delays[::-1], latencies)
        self.assertAlmostEqual(figures["max_step_ps"], -0.7, places=9)
        self.assertAlmostEqual(figures["min_step_ps"], -1.5, places=9)
        self.assertLess(figures["range_up_ps"], 0)

    def test_failed_measure_sentinel_fails(self):
        delays, latencies = known_table()
        delays[7] = -1e12
        with self.assertRaises(MeasureError):
            self.figures(delays, latencies)

    def test_missing_code_fails(self):
        delays, latencies = known_table()
        with self.assertRaises(MeasureError):
            dcde_post.dcde_figures({
                "code": [float(code) for code in range(31)],
                "delay_ps": delays[:31],
                "latency_ps": latencies[:31],
            })

    def test_missing_column_fails(self):
        delays, _ = known_table()
        with self.assertRaises(MeasureError):
            dcde_post.dcde_figures({"code": [float(code) for code in range(32)], "delay_ps": delays})


class ScriptTest(unittest.TestCase):

    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, dcde_post.TABLE), "w") as handle:
                    handle.write(text)
            return subprocess.run(
                [sys.executable, os.path.join(BENCHES, "dcde_post.py")],
                env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)

    def test_prints_figures(self):
        result = self.run_script(table_text(*known_table()))
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(printed["range_up_ps"]), 17.5, places=3)
        self.assertAlmostEqual(float(printed["latency_code31_ps"]), 177.2, places=3)

    def test_missing_table_fails(self):
        result = self.run_script(None)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_table_fails(self):
        text = table_text(*known_table()).replace("3.01200000e+02", "3.0l200000e+02")
        self.assertNotEqual(text, table_text(*known_table()))
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_short_table_fails(self):
        delays, latencies = known_table()
        self.assertNotEqual(self.run_script(table_text(delays[:20], latencies[:20])).returncode, 0)


if __name__ == "__main__":
    unittest.main()
