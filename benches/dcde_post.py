#!/usr/bin/env python3
"""Step, range and latency figures of the dcde bench, from its table against code."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_wrdata, step_figures  # noqa: E402

TABLE = "dcde_table.txt"
CODES = 32
MID_CODE = 16


def dcde_figures(table):
    """Figures of a table with columns code, delay_ps and latency_ps, one row a code."""
    for name in ("code", "delay_ps", "latency_ps"):
        if name not in table:
            raise MeasureError(f"table has no column {name}")
    codes = table["code"]
    delays = table["delay_ps"]
    latencies = table["latency_ps"]
    if codes != [float(code) for code in range(CODES)]:
        raise MeasureError(f"table must hold codes 0 to {CODES - 1} once each, in order")

    # a measure that found no edge leaves the deck's sentinel of -1 s
    if min(delays) <= 0 or min(latencies) <= 0:
        raise MeasureError("a delay or latency is not positive, so a measure found no edge")

    steps = step_figures(delays)
    return {
        "max_step_ps": steps["max_step"],
        "min_step_ps": steps["min_step"],
        "range_ps": steps["range"],
        "range_up_ps": delays[CODES - 1] - delays[MID_CODE],
        "range_down_ps": delays[MID_CODE] - delays[0],
        "latency_code0_ps": latencies[0],
        "latency_code31_ps": latencies[CODES - 1],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dcde_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = dcde_figures(read_wrdata(os.path.join(folder, TABLE)))
    except MeasureError as error:
        print(f"dcde_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
