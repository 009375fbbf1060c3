#!/usr/bin/env python3
"""Code and residual skew from the output of the trim bench at tt."""

import re
import sys

WANTED = ("code2", "residual_signed_ps", "residual_ps", "residual_threshold_ps", "dither_decision")


def summary(text):
    match = re.search(r"^trim tt: (.*)$", text, re.MULTILINE)
    if not match:
        raise ValueError("no trim result at tt in the output")
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        figures[name.strip()] = value.strip()
    missing = [name for name in WANTED if name not in figures]
    if missing:
        raise ValueError("missing from the trim result: " + ", ".join(missing))
    for name in WANTED:
        float(figures[name])
    return figures


def main(path):
    with open(path) as handle:
        figures = summary(handle.read())
    print(f"channel 2 code: {figures['code2']} after {figures['dither_decision']} decisions")
    print(f"residual skew: {figures['residual_signed_ps']} ps at 50 % "
          f"({figures['residual_threshold_ps']} ps at the switch threshold), |residual| {figures['residual_ps']} ps")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"typical: {error}")
