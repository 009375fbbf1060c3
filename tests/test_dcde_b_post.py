import os
import subprocess
import sys
import tempfile
import unittest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)

import dcde_b_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def known_table():
    # 1.3 ps a code, with a long step from 3 to 4 and a short one from 20 to 21
    delays = [150.0 + 1.3 * code for code in range(32)]
    for code in range(4, 32):
        delays[code] += 0.3
    for code in range(21, 32):
        delays[code] -= 0.5
    latencies = [40.0 + 1.3 * code for code in range(32)]
    return delays, latencies


def known_cases():
    # latency 60 ps at code 16 and zero skew, 1.3 ps a code, 9 ps a skew step;
    # code 0 at skew -9 lies below zero, which is allowed
    latencies = [60.0 + 1.3 * (code - 16) + skew for code, skew in zip(dcde_b_post.CASE_CODES, dcde_b_post.CASE_SKEWS)]
    latencies[0] = -4.0
    pins = [200.0 - value for value in latencies]
    gates = [250.0 - value for value in latencies]
    gates[8] = 0.0
    return latencies, pins, gates


def case_table(latencies, pins, gates, codes=None, skews=None):
    return {
        "case": [float(index) for index in range(len(latencies))],
        "code_of_case": list(dcde_b_post.CASE_CODES if codes is None else codes),
        "skew_of_case": list(dcde_b_post.CASE_SKEWS if skews is None else skews),
        "latency_of_case_ps": latencies,
        "pin_pulse_ps": pins,
        "gate_pulse_ps": gates,
    }


def text_of(table):
    names = list(table)
    rows = [" ".join(names)]
    for values in zip(*table.values()):
        rows.append(" ".join(f"{value:.8e}" for value in values))
    return "\n".join(rows) + "\n"


class FiguresTest(unittest.TestCase):

    def figures(self, delays, latencies):
        return dcde_b_post.dcde_figures({
            "code": [float(code) for code in range(32)],
            "delay_ps": delays,
            "latency_ps": latencies,
        })

    def test_known_table(self):
        figures = self.figures(*known_table())
        self.assertAlmostEqual(figures["max_step_ps"], 1.6, places=9)
        self.assertAlmostEqual(figures["min_step_ps"], 0.8, places=9)
        self.assertAlmostEqual(figures["range_ps"], 31 * 1.3 - 0.2, places=9)
        self.assertAlmostEqual(figures["range_up_ps"], 15 * 1.3 - 0.5, places=9)
        self.assertAlmostEqual(figures["range_down_ps"], 16 * 1.3 + 0.3, places=9)

    def test_falling_delay_gives_negative_steps(self):
        delays, latencies = known_table()
        figures = self.figures(delays[::-1], latencies)
        self.assertAlmostEqual(figures["min_step_ps"], -1.6, places=9)
        self.assertLess(figures["range_up_ps"], 0)

    def test_failed_delay_fails(self):
        delays, latencies = known_table()
        delays[7] = -1e12
        with self.assertRaises(MeasureError):
            self.figures(delays, latencies)

    def test_failed_latency_fails(self):
        delays, latencies = known_table()
        latencies[3] = -1e12
        with self.assertRaises(MeasureError):
            self.figures(delays, latencies)

    def test_missing_code_fails(self):
        delays, latencies = known_table()
        with self.assertRaises(MeasureError):
            dcde_b_post.dcde_figures({
                "code": [float(code) for code in range(31)],
                "delay_ps": delays[:31],
                "latency_ps": latencies[:31],
            })


class CasesTest(unittest.TestCase):

    def test_known_cases(self):
        figures = dcde_b_post.case_figures(case_table(*known_cases()))
        self.assertAlmostEqual(figures["latency_code16_zero_ps"], 60.0, places=9)
        self.assertAlmostEqual(figures["latency_code31_late_ps"], 60.0 + 15 * 1.3 + 9, places=9)
        self.assertAlmostEqual(figures["latency_code16_early_ps"], 51.0, places=9)
        self.assertAlmostEqual(figures["latency_code0_early_ps"], -4.0, places=9)
        self.assertAlmostEqual(figures["pin_pulse_ps"], 200.0 - (60.0 + 15 * 1.3 + 9), places=9)
        self.assertEqual(figures["gate_pulse_ps"], 0.0)

    def test_swapped_skews_fail(self):
        skews = list(dcde_b_post.CASE_SKEWS)
        skews[0], skews[2] = skews[2], skews[0]
        with self.assertRaises(MeasureError):
            dcde_b_post.case_figures(case_table(*known_cases(), skews=skews))

    def test_failed_case_fails(self):
        latencies, pins, gates = known_cases()
        pins[4] = -1e12
        with self.assertRaises(MeasureError):
            dcde_b_post.case_figures(case_table(latencies, pins, gates))

    def test_missing_column_fails(self):
        table = case_table(*known_cases())
        del table["gate_pulse_ps"]
        with self.assertRaises(MeasureError):
            dcde_b_post.case_figures(table)


class ScriptTest(unittest.TestCase):

    def run_script(self, table, cases):
        with tempfile.TemporaryDirectory() as folder:
            if table is not None:
                with open(os.path.join(folder, dcde_b_post.TABLE), "w") as handle:
                    handle.write(table)
            if cases is not None:
                with open(os.path.join(folder, dcde_b_post.CASES), "w") as handle:
                    handle.write(cases)
            return subprocess.run(
                [sys.executable, os.path.join(BENCHES, "dcde_b_post.py")],
                env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)

    def texts(self):
        delays, latencies = known_table()
        table = text_of({"code": [float(code) for code in range(32)], "delay_ps": delays, "latency_ps": latencies})
        return table, text_of(case_table(*known_cases()))

    def test_prints_figures(self):
        result = self.run_script(*self.texts())
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(printed["range_up_ps"]), 19.0, places=3)
        self.assertAlmostEqual(float(printed["latency_code16_zero_ps"]), 60.0, places=3)

    def test_missing_cases_fail(self):
        table, _ = self.texts()
        self.assertNotEqual(self.run_script(table, None).returncode, 0)

    def test_garbled_table_fails(self):
        table, cases = self.texts()
        garbled = table.replace("1.50000000e+02", "1.5OOOOOOOe+02")
        self.assertNotEqual(garbled, table)
        self.assertNotEqual(self.run_script(garbled, cases).returncode, 0)


if __name__ == "__main__":
    unittest.main()
