#!/usr/bin/env python3
"""Phase error of the four channels against their ideal places, from the divider_match_b bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_wrdata  # noqa: E402

EDGES = "divider_match_b_edges.txt"
SLOT_PS = 625.0
CHANNELS = 4


def signed_worst(errors):
    """The error of largest magnitude, with its sign; the first one wins a tie."""
    return max(errors, key=abs)


def phase_errors(edges):
    """Each channel's edge against (n - 1) x 625 ps after channel 1, channels 2 to 4."""
    if len(edges) != CHANNELS:
        raise MeasureError(f"expected {CHANNELS} edges, got {len(edges)}")
    if min(edges) <= 0:
        raise MeasureError("an edge is not positive, so a measure found no edge")
    return [edges[n] - edges[0] - n * SLOT_PS for n in range(1, CHANNELS)]


def match_figures(table):
    for name in ("channel", "phase_edge_ps", "output_edge_ps"):
        if name not in table:
            raise MeasureError(f"table has no column {name}")
    if table["channel"] != [float(n) for n in range(1, CHANNELS + 1)]:
        raise MeasureError(f"table must hold channels 1 to {CHANNELS} once each, in order")

    output_errors = phase_errors(table["output_edge_ps"])
    divider_errors = phase_errors(table["phase_edge_ps"])
    figures = {f"phase_error{n}_ps": error for n, error in enumerate(output_errors, start=2)}
    figures["phase_error_ps"] = signed_worst(output_errors)
    figures["divider_only_error_ps"] = signed_worst(divider_errors)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("divider_match_b_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = match_figures(read_wrdata(os.path.join(folder, EDGES)))
    except MeasureError as error:
        print(f"divider_match_b_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
