#!/usr/bin/env python3
"""Step, range and latency figures of the dcde_b bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_wrdata, step_figures  # noqa: E402

TABLE = "dcde_b_table.txt"
CASES = "dcde_b_cases.txt"
CODES = 32
MID_CODE = 16
CASE_CODES = [0.0] * 3 + [16.0] * 3 + [31.0] * 3
CASE_SKEWS = [-9.0, 0.0, 9.0] * 3
SKEW_NAMES = {-9.0: "early", 0.0: "zero", 9.0: "late"}

# the deck's value for a measure that found no edge
MISSING = -1e11


def dcde_figures(table):
    """Step and range figures of a table with columns code, delay_ps and latency_ps."""
    for name in ("code", "delay_ps", "latency_ps"):
        if name not in table:
            raise MeasureError(f"table has no column {name}")
    codes = table["code"]
    delays = table["delay_ps"]
    if codes != [float(code) for code in range(CODES)]:
        raise MeasureError(f"table must hold codes 0 to {CODES - 1} once each, in order")
    if min(delays) <= 0:
        raise MeasureError("a delay is not positive, so a measure found no edge")
    if min(table["latency_ps"]) <= MISSING:
        raise MeasureError("a latency measure found no edge")

    steps = step_figures(delays)
    return {
        "max_step_ps": steps["max_step"],
        "min_step_ps": steps["min_step"],
        "range_ps": steps["range"],
        "range_up_ps": delays[CODES - 1] - delays[MID_CODE],
        "range_down_ps": delays[MID_CODE] - delays[0],
    }


def case_figures(table):
    """Latency at codes 0, 16 and 31 and route skews -9, 0 and +9, and the narrowest pulses."""
    names = ("case", "code_of_case", "skew_of_case", "latency_of_case_ps", "pin_pulse_ps", "gate_pulse_ps")
    for name in names:
        if name not in table:
            raise MeasureError(f"case table has no column {name}")
    if table["code_of_case"] != CASE_CODES or table["skew_of_case"] != CASE_SKEWS:
        raise MeasureError("case table must hold codes 0, 16 and 31 at skews -9, 0 and +9, in order")

    latencies = table["latency_of_case_ps"]
    pin_pulses = table["pin_pulse_ps"]
    gate_pulses = table["gate_pulse_ps"]

    # Latency may fall below zero at the far codes, so only the sentinel is rejected.
    if min(latencies + pin_pulses + gate_pulses) <= MISSING:
        raise MeasureError("a case measure found no edge")
    if min(gate_pulses) < 0:
        raise MeasureError("a gate pulse is negative")

    figures = {}
    for code, skew, latency in zip(CASE_CODES, CASE_SKEWS, latencies):
        figures[f"latency_code{code:.0f}_{SKEW_NAMES[skew]}_ps"] = latency
    figures["pin_pulse_ps"] = min(pin_pulses)
    figures["gate_pulse_ps"] = min(gate_pulses)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dcde_b_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = dcde_figures(read_wrdata(os.path.join(folder, TABLE)))
        figures.update(case_figures(read_wrdata(os.path.join(folder, CASES))))
    except MeasureError as error:
        print(f"dcde_b_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
