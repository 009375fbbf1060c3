#!/usr/bin/env python3
"""Offset of the chopped detector with per-gate selects: the channel-n skew at which its decision flips."""

import argparse
import csv
import math
import os
import re
import resource
import string
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "offset_decision_b.sp")

SLOT_PS = 625.0
FRAME_PS = 2500.0
# fck rises at the start of the reset frame 0, so the reset frame's own fck
# falling edge turns a1 on before the first window frame
FCK0_PS = 400.0
EDGE_PS = 30.0
CONTROL_DELAY_PS = 150.0

# Latency from mckd rising to sense_n rising at the pulse gate and the place of
# fck after the mckd fall of slot 4, by corner. Without a timing file the
# latency is the middle of each corner's range over codes 0 to 31 and route
# skews of -9 to +9 ps (clkdiv4 testbench), and fck rises 40 ps after mckd falls.
CORNER_LATENCY_PS = {"tt": 85.0, "ss_hot": 160.0, "ss_cold": 170.0, "ff_cold": 65.0}
FCK_AFTER_MCKD_PS = 40.0
# The phase path's table of edges by corner, when there is one; the variable
# names another copy of it
EDGES_FILE = os.environ.get("WAVEALIGN_PHASE_EDGES", "")
if not EDGES_FILE and os.path.exists(os.path.join(ROOT, "benches", "phase_edges.csv")):
    EDGES_FILE = os.path.join(ROOT, "benches", "phase_edges.csv")

# engine frames of one decision, then the reset frame of the next one
WINDOW = range(1, 10)
STROBE_FRAME = 10
NEXT_RESET_FRAME = 11
CONTROLS = ("rst", "a1", "an", "b1", "bn", "cross", "stb", "sel2", "sel3", "sel4", "pd")

# Engine levels a decision, as frames in which each is high. The detector turns
# them into the control table's edges with its own flops.
HIGH_FRAMES = {
    "a1": (0, 1, 7, 8),
    "an": (2, 3, 4, 5),
    "bn": (0, 1, 7, 8),
    "b1": (3, 4, 5, 6),
    "cross": (2, 3, 4, 5),
    "rst": (10,),
    "stb": (10,),
}

GAIN_MV_PER_PS = 7.5
CORNER_GAIN_MV_PER_PS = {"tt": 5.8, "ss_cold": 5.5, "ss_hot": 5.0, "ff_cold": 6.3}
MIN_SPREAD_PS = 0.3
NEAR_PS = 0.2
MAX_DECISIONS = 5
GAIN_FACTOR = 5.0
THRESHOLD_SPAN_MV = 32.0
THRESHOLD_STEPS = 7
AGREEMENT_MV = 0.5
SAME_SAMPLE_MV = 0.1
TSTEP_PS = 5
NGSPICE_TIMEOUT_S = 2400


class OffsetError(RuntimeError):
    pass


SIGNALS = ("mckd", "sense", "psi", "fck", "fckq")
PIN_EDGES = ("mckd_rise", "mckd_fall", "sense_rise", "sense_fall")


class Timing:
    """Where the phase path puts the detector's inputs at one corner: 50% instants in ps
    from mckd rising in slot 1 (sense is channel 1's, and the other channels follow a
    slot apart), and each signal's 10 to 90% rise and fall times."""

    def __init__(self, latency_ps, fck_after_mckd_ps=FCK_AFTER_MCKD_PS, source="default", edges=None, slews=None,
                 mckd_levels=None):
        if not 0.0 < fck_after_mckd_ps < SLOT_PS / 2:
            raise OffsetError(f"fck {fck_after_mckd_ps} ps after the mckd fall is not in mckd's low half")
        # psi_n rises 100 ps after mckd falls in slot n - 2 and falls 100 ps after the fall in slot n
        self.edges = {
            "mckd_fall": SLOT_PS / 2,
            "sense_rise": latency_ps,
            "sense_fall": latency_ps + 2 * SLOT_PS,
            "psi_rise": SLOT_PS / 2 + 100.0 - 2 * SLOT_PS,
            "psi_fall": SLOT_PS / 2 + 100.0,
            "fck_rise": fck_after_mckd_ps - SLOT_PS / 2,
            "fck_fall": fck_after_mckd_ps - SLOT_PS / 2 + 2 * SLOT_PS,
            "fckq_rise": SLOT_PS / 2 + fck_after_mckd_ps,
            "fckq_fall": SLOT_PS / 2 + fck_after_mckd_ps + 2 * SLOT_PS,
        }
        self.edges.update(edges or {})
        self.slews = {f"{signal}_{edge}": EDGE_PS * 0.8 for signal in SIGNALS for edge in ("rise", "fall")}
        self.slews.update(slews or {})
        # mckd's low and high levels in volts, None for the rails
        self.mckd_levels = mckd_levels
        # The table's mckd and sense edges are those at the pulse gate, after the
        # held-on pass gate. The pins are driven this much earlier and with these
        # 10 to 90% times so that the gate sees the table (see pin_timing).
        self.pin_lead = {name: 0.0 for name in PIN_EDGES}
        self.pin_slews = {name: self.slews[name] for name in PIN_EDGES}
        self.source = source
        self._check()

    def _check(self):
        e = self.edges
        if not -100.0 < e["sense_rise"] < 300.0:
            raise OffsetError(f"sense latency of {e['sense_rise']} ps is outside -100 to 300 ps")
        if not 100.0 < e["mckd_fall"] < SLOT_PS - 100.0:
            raise OffsetError(f"mckd falls {e['mckd_fall']} ps after it rises")
        if not -SLOT_PS < e["fck_rise"] < 0.0:
            raise OffsetError(f"fck rises {e['fck_rise']} ps from slot 1, outside slot 4")
        for name, (low, high) in (("fck_fall", (SLOT_PS, 2 * SLOT_PS)), ("fckq_rise", (0.0, SLOT_PS)),
                                  ("sense_fall", (e["sense_rise"] + SLOT_PS, e["sense_rise"] + 3 * SLOT_PS)),
                                  ("fckq_fall", (2 * SLOT_PS, 3 * SLOT_PS)),
                                  ("psi_rise", (-2 * SLOT_PS, -SLOT_PS)), ("psi_fall", (0.0, SLOT_PS))):
            if not low < e[name] < high:
                raise OffsetError(f"{name} at {e[name]} ps from slot 1 lies outside {low} to {high} ps")
        for name, slew in list(self.slews.items()) + list(getattr(self, "pin_slews", {}).items()):
            if not 0.0 < slew < 600.0:
                raise OffsetError(f"10 to 90% time of {name} is {slew} ps")

    @property
    def latency_ps(self):
        return self.edges["sense_rise"]

    @property
    def fck_after_mckd_ps(self):
        return self.edges["fck_rise"] + SLOT_PS - self.edges["mckd_fall"]

    @property
    def fck_to_slot1_ps(self):
        return -self.edges["fck_rise"]

    def describe(self):
        levels = "" if self.mckd_levels is None else f" from {self.mckd_levels[0]} to {self.mckd_levels[1]} V"
        pins = ", ".join(f"{name} {self.pin_lead[name]:.1f} ps earlier in {self.pin_slews[name]:.1f} ps"
                         for name in PIN_EDGES)
        return (f"latency {self.latency_ps:.1f} ps, mckd high {self.edges['mckd_fall']:.1f} ps{levels}, "
                f"fck {self.fck_after_mckd_ps:.1f} ps after mckd falls, slews {self.slews}, from {self.source}; "
                f"at the pins {pins}")


# columns of the phase path's table, each a 50% instant in ps from mck rising in slot 1
EDGE_COLUMNS = {
    "mckd_rise": "mckd_rise_ps", "mckd_fall": "mckd_fall_ps", "sense_rise": "sense1_rise_ps",
    "sense_fall": "sense1_fall_ps",
    "psi_rise": "psi1_rise_ps", "psi_fall": "psi1_fall_ps", "fck_rise": "fck_rise_ps",
    "fck_fall": "fck_fall_ps", "fckq_rise": "fckq_rise_ps", "fckq_fall": "fckq_fall_ps",
}


def wrap(time_ps, low_ps):
    """time_ps moved by whole frames into [low_ps, low_ps + frame)."""
    return (time_ps - low_ps) % FRAME_PS + low_ps


def timing_from_row(row, source):
    try:
        times = {name: float(row[column]) for name, column in EDGE_COLUMNS.items()}
    except (KeyError, TypeError, ValueError):
        raise OffsetError(f"{source}: a row lacks one of " + ", ".join(EDGE_COLUMNS.values())) from None
    origin = times.pop("mckd_rise")
    relative = {name: time - origin for name, time in times.items()}
    edges = {
        "mckd_fall": wrap(relative["mckd_fall"], 0.0),
        "sense_rise": wrap(relative["sense_rise"], -SLOT_PS),
        "sense_fall": wrap(relative["sense_fall"], wrap(relative["sense_rise"], -SLOT_PS) + SLOT_PS),
        "psi_rise": wrap(relative["psi_rise"], -2 * SLOT_PS),
        "psi_fall": wrap(relative["psi_fall"], 0.0),
        "fck_rise": wrap(relative["fck_rise"], -SLOT_PS),
        "fck_fall": wrap(relative["fck_fall"], SLOT_PS),
        "fckq_rise": wrap(relative["fckq_rise"], 0.0),
        "fckq_fall": wrap(relative["fckq_fall"], 2 * SLOT_PS),
    }
    slews = {}
    for signal in SIGNALS:
        for edge in ("rise", "fall"):
            name = "sense1" if signal == "sense" else "psi1" if signal == "psi" else signal
            column = f"{name}_{edge}_time_ps"
            if row.get(column) not in (None, ""):
                try:
                    slews[f"{signal}_{edge}"] = float(row[column])
                except ValueError:
                    raise OffsetError(f"{source}: {column} reads {row[column]!r}") from None
    levels = None
    if row.get("mckd_low_v") not in (None, "") and row.get("mckd_high_v") not in (None, ""):
        try:
            levels = (float(row["mckd_low_v"]), float(row["mckd_high_v"]))
        except ValueError:
            raise OffsetError(f"{source}: mckd's levels read {row['mckd_low_v']!r} and {row['mckd_high_v']!r}") from None
        if not levels[0] < levels[1]:
            raise OffsetError(f"{source}: mckd's low level {levels[0]} V is not below its high level {levels[1]} V")
    return Timing(edges["sense_rise"], source=source, edges=edges, slews=slews, mckd_levels=levels)


def read_edges(path, corner):
    """Timing of one corner from the phase path's table; lines starting with # are comments."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}") from None
    for row in rows:
        if (row.get("corner") or "").strip() == corner:
            return timing_from_row(row, path)
    raise OffsetError(f"{path} has no row for corner {corner!r}")


def corner_timing(corner):
    if EDGES_FILE:
        return read_edges(EDGES_FILE, corner)
    try:
        return Timing(CORNER_LATENCY_PS[corner])
    except KeyError:
        raise OffsetError(f"no sense latency for corner {corner!r}") from None


def fck_edge_ps(frame):
    """fck rising edge that starts engine frame `frame` (0 is the reset frame)."""
    return FCK0_PS + frame * FRAME_PS


def slot_start_ps(frame, slot, timing):
    """Start of slot `slot` (1 to 4) of engine frame `frame`."""
    return fck_edge_ps(frame) + timing.fck_to_slot1_ps + (slot - 1) * SLOT_PS


def engine_frames(last_frame, channel):
    """Engine levels per frame from the reset frame 0 to last_frame; frame 11 is the next reset frame."""
    levels = {}
    for frame in range(0, last_frame + 1):
        decision_frame = frame if frame <= STROBE_FRAME else frame - NEXT_RESET_FRAME
        row = {name: int(decision_frame in frames) for name, frames in HIGH_FRAMES.items()}
        row.update({f"sel{n}": int(channel == n) for n in (2, 3, 4)})
        row["pd"] = 0
        levels[frame] = row
    return levels


def control_sources(last_frame, channel):
    levels = engine_frames(last_frame, channel)
    lines = []
    for name in CONTROLS:
        # the run starts in the strobe frame of the decision before
        first = engine_frames(STROBE_FRAME, channel)[STROBE_FRAME][name]
        points = [(0.0, first)]
        before = first
        for frame in range(0, last_frame + 1):
            after = levels[frame][name]
            if before != after:
                middle = fck_edge_ps(frame) + CONTROL_DELAY_PS
                points.append((middle - EDGE_PS / 2, before))
                points.append((middle + EDGE_PS / 2, after))
            before = after
        pwl = " ".join(f"{time:.1f}p {{{level}*vdd}}" for time, level in points)
        lines.append(f"V{name} {name}_s 0 PWL({pwl})")
        # the engine's cells drive the controls through about 1 kohm, as in the trim bench
        lines.append(f"R{name} {name}_s {name} 1k")
    return "\n".join(lines)


def pulse_source(name, rise_ps, fall_ps, rise_slew_ps, fall_slew_ps, period_ps, extra="", levels=None):
    """A PULSE source whose 50% instants are rise_ps (plus extra, a parameter expression)
    and fall_ps, with 10 to 90% times as given."""
    rise_full, fall_full = rise_slew_ps / 0.8, fall_slew_ps / 0.8
    start = rise_ps % period_ps
    if start < rise_full / 2:
        start += period_ps
    width = (fall_ps - rise_ps) % period_ps - rise_full / 2 - fall_full / 2
    if width <= 0:
        raise OffsetError(f"{name} is high for less than its edges")
    low, high = ("0", "{vdd}") if levels is None else (f"{levels[0]:.4f}", f"{levels[1]:.4f}")
    return (f"V{name} {name}_s 0 PULSE({low} {high} '({start - rise_full / 2:.1f}{extra})*1p' {rise_full:.1f}p "
            f"{fall_full:.1f}p {width:.1f}p {period_ps:.1f}p)")


def clock_sources(timing):
    """mckd, fck and fckq where the phase path puts them, frame 0's slot 1 at slot_start_ps(0, 1)."""
    slot1 = slot_start_ps(0, 1, timing)
    e, s = timing.edges, timing.slews
    lead, pin = timing.pin_lead, timing.pin_slews
    return "\n".join([
        pulse_source("mck", slot1 - lead["mckd_rise"], slot1 + e["mckd_fall"] - lead["mckd_fall"],
                     pin["mckd_rise"], pin["mckd_fall"], SLOT_PS, levels=timing.mckd_levels),
        pulse_source("fck", slot1 + e["fck_rise"], slot1 + e["fck_fall"], s["fck_rise"], s["fck_fall"], FRAME_PS),
        pulse_source("fckq", slot1 + e["fckq_rise"], slot1 + e["fckq_fall"], s["fckq_rise"], s["fckq_fall"], FRAME_PS),
    ])


def phase_sources(timing, channel):
    """sense_n and psi_n as channel 1's, n - 1 slots later; channel `channel` carries the skew."""
    slot1 = slot_start_ps(0, 1, timing)
    e, s = timing.edges, timing.slews
    lead, pin = timing.pin_lead, timing.pin_slews
    lines = []
    for n in range(1, 5):
        shift = slot1 + (n - 1) * SLOT_PS
        skew = " + skew_ps" if n == channel else ""
        lines.append(pulse_source(f"sense{n}", shift + e["sense_rise"] - lead["sense_rise"],
                                  shift + e["sense_fall"] - lead["sense_fall"],
                                  pin["sense_rise"], pin["sense_fall"], FRAME_PS, skew))
        lines.append(f"Rsense{n} sense{n}_s sense{n} {{rphase}}")
        lines.append(pulse_source(f"psi{n}", shift + e["psi_rise"], shift + e["psi_fall"],
                                  s["psi_rise"], s["psi_fall"], FRAME_PS))
        lines.append(f"Rpsi{n} psi{n}_s psi{n} {{rphase}}")
    return "\n".join(lines)


# flops of chop_retime that start high: the two reset flops of the strobe frame before
FLOPS = ("xa1", "xan", "xb1", "xbn", "xc0", "xc1", "xc2", "xrs", "xrf", "xss", "xsr", "xf2", "xf3", "xf4")
FLOPS_HIGH = ("xrs", "xrf")


# flops of chop_retime that hold the engine's levels since fck fell, with the
# level each holds in the strobe frame before
HELD_FLOPS = {"xpan": "an", "xpbn": "bn", "xpc0": "cross", "xpsr": "stb", "xpf2": "sel2", "xpf3": "sel3", "xpf4": "sel4"}


def initial_lines(vdd, reset=True, channel=None):
    """Flop slave nodes (c, the complement of q) and the SR latch with p low."""
    lines = []
    for flop in FLOPS:
        high = reset and flop in FLOPS_HIGH
        lines.append(f".ic v(xdut.xrt.{flop}.c)={0 if high else vdd}")
    for flop, level in HELD_FLOPS.items():
        if level == "stb":
            high = reset
        elif level.startswith("sel"):
            high = channel == int(level[3])
        else:
            high = False
        lines.append(f".ic v(xdut.xrt.{flop}.c)={0 if high else vdd}")
    lines.append(f".ic v(xdut.xl.q)=0 v(xdut.xl.qb)={vdd}")
    return "\n".join(lines)


# Cs_a and Cs_b are read again this long after fckq rises in the strobe frame,
# with the comparator decided and before rst_r rises two slots later
KICK_PS = 1000.0

SIGNATURE = ("vcm_op", "nbias_op", "pbias_op")


def signature_lines():
    return [f".meas tran {name} find v(xdut.{name[:-3]}) at=5p" for name in SIGNATURE]


def frame_mark_ps(frame, timing):
    """Instant between frames, where every pulse of frame - 1 is in and frame's Q_1 has not opened."""
    return slot_start_ps(frame, 1, timing) + min(timing.latency_ps, 0.0) - 20.0


def pair_marks_ps(channel, timing):
    """Frame 1's instants before Q_1, between Q_1 and Q_n, and after Q_n, where both caps are still.

    The middle one is 50 ps after Q_n opens at the pins of slot 2 or later, which is
    before that pulse has passed the gate and its two drivers, and at least 360 ps after
    Q_1 has closed, by which time its charge is in at every corner.
    """
    before = frame_mark_ps(1, timing)
    between = slot_start_ps(1, 2, timing) + max(timing.latency_ps, 0.0) + 50.0
    after = frame_mark_ps(2, timing)
    return before, between, after


def fckq_rise_ps(frame, timing):
    """fckq rising edge in engine frame `frame`, in the low half of slot 1."""
    return slot_start_ps(frame, 1, timing) + timing.edges["fckq_rise"]


def measure_lines(vdd, timing, channel):
    strobe = fckq_rise_ps(STROBE_FRAME, timing) - 20.0
    read = fck_edge_ps(NEXT_RESET_FRAME + 1) + 20.0
    kick = fckq_rise_ps(STROBE_FRAME, timing) + KICK_PS
    window = fck_edge_ps(1)
    lines = [
        f".meas tran ca_end find v(xdut.ca) at={strobe:.1f}p",
        f".meas tran cb_end find v(xdut.cb) at={strobe:.1f}p",
        f".meas tran vcm_ref find v(xdut.vcm) at={window:.1f}p",
        f".meas tran ca_hi max v(xdut.ca) from={window:.1f}p to={strobe:.1f}p",
        f".meas tran ca_lo min v(xdut.ca) from={window:.1f}p to={strobe:.1f}p",
        f".meas tran cb_hi max v(xdut.cb) from={window:.1f}p to={strobe:.1f}p",
        f".meas tran cb_lo min v(xdut.cb) from={window:.1f}p to={strobe:.1f}p",
        f".meas tran width trig v(sense1) val='vdd/2' td={slot_start_ps(1, 1, timing) - 100.0:.1f}p rise=1 "
        f"targ v(mckd) val='vdd/2' td={slot_start_ps(1, 1, timing):.1f}p fall=1",
        f".meas tran p_read find v(p) at={read:.1f}p",
        f".meas tran ca_kick find v(xdut.ca) at={kick:.1f}p",
        f".meas tran cb_kick find v(xdut.cb) at={kick:.1f}p",
    ]
    for frame in range(1, STROBE_FRAME + 1):
        mark = frame_mark_ps(frame, timing)
        lines.append(f".meas tran ca_f{frame} find v(xdut.ca) at={mark:.1f}p")
        lines.append(f".meas tran cb_f{frame} find v(xdut.cb) at={mark:.1f}p")
    for name, mark in zip(("pair0", "pair1", "pair2"), pair_marks_ps(channel, timing)):
        lines.append(f".meas tran ca_{name} find v(xdut.ca) at={mark:.1f}p")
        lines.append(f".meas tran cb_{name} find v(xdut.cb) at={mark:.1f}p")
    return "\n".join(lines + signature_lines())


FRAME_MEASURES = tuple(f"{cap}_f{frame}" for frame in range(1, STROBE_FRAME + 1) for cap in ("ca", "cb"))
PAIR_MEASURES = tuple(f"{cap}_pair{index}" for index in range(3) for cap in ("ca", "cb"))
REQUIRED = ("ca_end", "cb_end", "vcm_ref", "ca_hi", "ca_lo", "cb_hi", "cb_lo",
            "width", "p_read", "ca_kick", "cb_kick") + SIGNATURE + FRAME_MEASURES + PAIR_MEASURES


def frame_steps(values):
    """Step of Cs_a - Cs_b in mV over each window frame 1 to 9, from the marks at frames 1 to 10."""
    difference = [values[f"ca_f{frame}"] - values[f"cb_f{frame}"] for frame in range(1, STROBE_FRAME + 1)]
    return [(later - earlier) * 1e3 for earlier, later in zip(difference, difference[1:])]


def pulse_charges(values):
    """Frame 1's steps in mV: source and sink at the top of the excursion (Cs_a, between vcm and
    vcm + dV) and at its bottom (Cs_b), with their spreads in percent of their mean.

    Q_1 on gate a sources into Cs_a from vcm up and sinks Cs_b from vcm down; Q_n on gate b
    sources into Cs_b from below vcm back up and sinks Cs_a from above vcm back down.
    """
    source_top = (values["ca_pair1"] - values["ca_pair0"]) * 1e3
    sink_bottom = (values["cb_pair0"] - values["cb_pair1"]) * 1e3
    source_bottom = (values["cb_pair2"] - values["cb_pair1"]) * 1e3
    sink_top = (values["ca_pair1"] - values["ca_pair2"]) * 1e3
    for name, step in (("source_top", source_top), ("sink_bottom", sink_bottom),
                       ("source_bottom", source_bottom), ("sink_top", sink_top)):
        if step <= 0.0:
            raise OffsetError(f"frame 1's {name} step is {step:.3f} mV, so a pulse is missing or of the wrong sign")

    def spread(top, bottom):
        return (top - bottom) / ((top + bottom) / 2) * 100.0

    return {
        "source_top_mv": source_top,
        "source_bottom_mv": source_bottom,
        "sink_top_mv": sink_top,
        "sink_bottom_mv": sink_bottom,
        "source_spread_pct": spread(source_top, source_bottom),
        "sink_spread_pct": spread(sink_top, sink_bottom),
    }


def threshold_controls(channel):
    """Controls of a strobe run: Cs floating, both gates idle, stb rising in frame 0."""
    levels = {"rst": 0, "a1": 0, "an": 0, "b1": 0, "bn": 0, "cross": 0,
              "sel2": int(channel == 2), "sel3": int(channel == 3), "sel4": int(channel == 4), "pd": 0}
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_s 0 PWL(0p {{{level}*vdd}})")
        lines.append(f"R{name} {name}_s {name} 1k")
    # stb rises after the first fck edge, as the engine's level does, so that
    # stb_r is taken at the fckq edge that follows and not cut at once
    middle = fck_edge_ps(0) + CONTROL_DELAY_PS
    lines.append(f"Vstb stb_s 0 PWL(0p 0 {middle - EDGE_PS / 2:.1f}p 0 {middle + EDGE_PS / 2:.1f}p {{vdd}})")
    lines.append("Rstb stb_s stb 1k")
    return "\n".join(lines)


def threshold_initial(vdd, ca_v, cb_v, channel=None):
    return initial_lines(vdd, reset=False, channel=channel) + f"\n.ic v(xdut.ca)={ca_v:.6f} v(xdut.cb)={cb_v:.6f}"


# stb_r rises at fckq rising in frame 0 and p is read 20 ps after frame 1's fck edge
THRESHOLD_REQUIRED = ("ca_strobe", "cb_strobe", "p_read") + SIGNATURE


def threshold_measures(timing):
    strobe = fckq_rise_ps(0, timing) - 20.0
    read = fck_edge_ps(1) + 20.0
    return "\n".join([
        f".meas tran ca_strobe find v(xdut.ca) at={strobe:.1f}p",
        f".meas tran cb_strobe find v(xdut.cb) at={strobe:.1f}p",
        f".meas tran p_read find v(p) at={read:.1f}p",
    ] + signature_lines())


def _write(path, skew_ps, timing, channel, controls, measures, initial, saves, stop_ps, header, netlist, tstep_ps):
    with open(TEMPLATE) as handle:
        template = string.Template(handle.read())
    text = template.substitute(
        header=header,
        netlist=netlist,
        skew_ps=skew_ps,
        clocks=clock_sources(timing),
        phases=phase_sources(timing, channel),
        controls=controls,
        measures=measures,
        initial=initial,
        saves=saves,
        tstep=f"{tstep_ps}p",
        tstop=f"{stop_ps:.1f}p",
    )
    with open(path, "w") as handle:
        handle.write(text)


def write_threshold_deck(path, ca_v, cb_v, header, netlist, vdd, timing, channel, tstep_ps=TSTEP_PS):
    stop = fck_edge_ps(1) + 100.0
    _write(path, "0", timing, channel, threshold_controls(channel), threshold_measures(timing),
           threshold_initial(vdd, ca_v, cb_v, channel), "v(xdut.ca) v(xdut.cb) v(p)", stop, header, netlist, tstep_ps)


def write_deck(path, skew_ps, header, netlist, vdd, timing, channel, tstep_ps=TSTEP_PS):
    last = NEXT_RESET_FRAME
    stop = fck_edge_ps(last + 1) + 100.0
    _write(path, f"{skew_ps:.6f}", timing, channel, control_sources(last + 1, channel),
           measure_lines(vdd, timing, channel), initial_lines(vdd, channel=channel),
           "v(xdut.ca) v(xdut.cb) v(xdut.vcm) v(p) v(sense1) v(mckd)", stop, header, netlist, tstep_ps)


def parse_measures(text, required=REQUIRED):
    """Values of the .meas lines in an ngspice log; a missing or failed measure is an error."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        name, field = match.group(1).lower(), match.group(2)
        if name not in required:
            continue
        try:
            value = float(field)
        except ValueError:
            raise OffsetError(f"measure {name} reads {field!r}") from None
        if not math.isfinite(value):
            raise OffsetError(f"measure {name} is not finite")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise OffsetError("measures missing from the log: " + ", ".join(missing))
    return values


def summarize(values, vdd):
    """Decision bit and figures of one decision, in mV and ps."""
    p_level = values["p_read"]
    if 0.2 * vdd < p_level < 0.8 * vdd:
        raise OffsetError(f"p is at {p_level:.3f} V when the engine reads it")
    width_ps = values["width"] * 1e12
    if not 50.0 < width_ps < 300.0:
        raise OffsetError(f"pulse width at the pins is {width_ps:.1f} ps")
    vcm = values["vcm_ref"]
    excursion = max(abs(values[name] - vcm) for name in ("ca_hi", "ca_lo", "cb_hi", "cb_lo"))
    drift = (values["ca_end"] + values["cb_end"]) / 2 - vcm
    kick_a = values["ca_kick"] - values["ca_end"]
    kick_b = values["cb_kick"] - values["cb_end"]
    summary = {
        "p": int(p_level > vdd / 2),
        "dv_mv": (values["ca_end"] - values["cb_end"]) * 1e3,
        "frame_steps_mv": frame_steps(values),
        "cs_excursion_mv": excursion * 1e3,
        "cs_drift_mv": drift * 1e3,
        "width_ps": width_ps,
        "lowest_v": min(values["ca_lo"], values["cb_lo"]),
        "highest_v": max(values["ca_hi"], values["cb_hi"]),
        "kick_cm_mv": (kick_a + kick_b) / 2 * 1e3,
        "kick_dm_mv": (kick_a - kick_b) * 1e3,
    }
    summary.update(pulse_charges(values))
    return summary


def _decision(decide, skew_ps):
    result = decide(skew_ps)
    bit = result.get("p")
    dv = result.get("dv_mv")
    if bit not in (0, 1) or isinstance(bit, bool):
        raise OffsetError(f"decision at {skew_ps:.3f} ps gave p = {bit!r}")
    if isinstance(dv, bool) or not isinstance(dv, (int, float)) or not math.isfinite(dv):
        raise OffsetError(f"decision at {skew_ps:.3f} ps gave no Cs_a - Cs_b")
    return bit, float(dv)


def find_threshold(strobe, span_mv=THRESHOLD_SPAN_MV, steps=THRESHOLD_STEPS):
    """Comparator threshold in Cs_a - Cs_b, by bisection over +-span_mv.

    strobe(dv_mv) sets Cs_a - Cs_b to about dv_mv, strobes once and returns
    (p, dv_mv as measured at the strobe). p = 1 means Cs_a - Cs_b lay above the
    threshold, and None that p had not settled, so the strobe sat on it. Returns the
    middle of the final interval and its width, or an unsettled strobe's level and the
    interval that was still open.
    """
    low, high = -math.inf, math.inf
    target_low, target_high = -span_mv, span_mv
    for _ in range(steps):
        target = (target_low + target_high) / 2
        bit, measured = strobe(target)
        if isinstance(measured, bool) or not isinstance(measured, (int, float)) or not math.isfinite(measured):
            raise OffsetError(f"strobe at {target:.3f} mV gave no Cs_a - Cs_b")
        if bit is None:
            # p had not settled where the engine reads it: the strobe sat on the threshold,
            # which lies within the interval still open
            return measured, target_high - target_low
        if bit not in (0, 1) or isinstance(bit, bool):
            raise OffsetError(f"strobe at {target:.3f} mV gave p = {bit!r}")
        if bit == 1:
            high = min(high, measured)
            target_high = target
        else:
            low = max(low, measured)
            target_low = target
        if low >= high:
            raise OffsetError(f"p = 1 at {high:.3f} mV below p = 0 at {low:.3f} mV")
    if not (math.isfinite(low) and math.isfinite(high)):
        raise OffsetError(f"the comparator's threshold lies beyond +-{span_mv} mV")
    return (low + high) / 2, high - low


def check_agreement(decisions, threshold_mv, width_mv, agreement_mv=AGREEMENT_MV):
    """Each decision's p must follow the sign of its Cs_a - Cs_b against the threshold."""
    for skew, bit, dv in decisions:
        if abs(dv - threshold_mv) <= width_mv / 2 + agreement_mv:
            continue
        if bit != int(dv > threshold_mv):
            raise OffsetError(
                f"the decision at {skew:.3f} ps gave p = {bit} with Cs_a - Cs_b = {dv:.3f} mV, "
                f"against a threshold of {threshold_mv:.3f} mV"
            )


def secant_flip(decide, dv0, threshold_mv, gain_mv_per_ps=GAIN_MV_PER_PS,
                near_ps=NEAR_PS, max_decisions=MAX_DECISIONS):
    """Skew at which Cs_a - Cs_b at the strobe meets the threshold.

    dv0 is Cs_a - Cs_b of the decision at zero skew. The second decision goes to the
    linear estimate with the design gain; each further one to the secant's meeting
    with the threshold through the last two, until that step is under near_ps.
    Returns the flip, the decisions after the first as (skew_ps, p, dv_mv), and the
    last secant gain.
    """
    decisions = []
    last_skew, last_dv = 0.0, dv0
    skew = (threshold_mv - dv0) / gain_mv_per_ps
    if abs(skew) < MIN_SPREAD_PS:
        skew = math.copysign(MIN_SPREAD_PS, skew)
    while True:
        if len(decisions) + 1 >= max_decisions:
            raise OffsetError(
                f"after {max_decisions} decisions Cs_a - Cs_b was {last_dv:.3f} mV at {last_skew:.3f} ps, "
                f"against a threshold of {threshold_mv:.3f} mV"
            )
        bit, dv = _decision(decide, skew)
        decisions.append((skew, bit, dv))
        gain = (dv - last_dv) / (skew - last_skew)
        if not gain_mv_per_ps / GAIN_FACTOR < gain < gain_mv_per_ps * GAIN_FACTOR:
            raise OffsetError(
                f"Cs_a - Cs_b moved {gain:.3f} mV/ps between {last_skew:.3f} and {skew:.3f} ps, "
                f"against a design gain of {gain_mv_per_ps} mV/ps"
            )
        step = (threshold_mv - dv) / gain
        if abs(step) <= near_ps:
            return skew + step, decisions, gain
        last_skew, last_dv = skew, dv
        skew += step


def measure_sample(simulator, gain_mv_per_ps=GAIN_MV_PER_PS):
    """The flip of one sample: a decision at zero skew, the comparator's threshold about
    its common level, then decisions along the secant to the threshold."""
    bit0, dv0 = _decision(simulator, 0.0)
    threshold, width = find_threshold(simulator.strobe)
    flip, decisions, gain = secant_flip(simulator, dv0, threshold, gain_mv_per_ps)
    decisions.insert(0, (0.0, bit0, dv0))
    check_agreement(decisions, threshold, width)
    last_skew, _, last_dv = decisions[-1]
    return {
        "flip_skew_ps": flip,
        "zero_ps": last_skew - last_dv / gain,
        "threshold_mv": threshold,
        "threshold_width_mv": width,
        "gain_mv_per_ps": gain,
        "decisions": len(decisions),
    }


# the pin edges are set from this many short runs of the input path
PIN_PASSES = 3


def pin_measure_lines(vdd, timing):
    """50% instants and 20 to 80% times of mckd and of channel 1's sense, at the pins and at gate a."""
    low, high = timing.mckd_levels or (0.0, vdd)
    lines = []
    slot1 = slot_start_ps(1, 1, timing)
    for where, mckd, sense in (("pin", "mckd", "sense1"), ("gate", "xdut.mckd_a", "xdut.sense_a")):
        for node, name, (bottom, top) in ((mckd, "mckd", (low, high)), (sense, "sense", (0.0, vdd))):
            for edge in ("rise", "fall"):
                # mckd falls in the slot before about 330 ps ahead of slot 1
                start = slot1 - (300.0 if edge == "rise" else 150.0)
                first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
                lines.append(f".meas tran {where}_{name}_{edge} when v({node})={vdd / 2:.4f} {edge}=1 td={start:.1f}p")
                lines.append(f".meas tran {where}_{name}_{edge}_time trig v({node}) val={bottom + first * (top - bottom):.4f} "
                             f"{edge}=1 td={start:.1f}p targ v({node}) val={bottom + last * (top - bottom):.4f} "
                             f"{edge}=1 td={start:.1f}p")
    return "\n".join(lines)


def pin_timing(timing, values):
    """Timing whose pin edges lead the table by the measured delay of the input path and whose pin
    10 to 90% times are scaled by the gate's error against the table."""
    result = Timing.__new__(Timing)
    result.__dict__.update(timing.__dict__)
    result.pin_lead = dict(timing.pin_lead)
    result.pin_slews = dict(timing.pin_slews)
    for name in PIN_EDGES:
        signal, edge = name.split("_")
        try:
            delay = (values[f"gate_{signal}_{edge}"] - values[f"pin_{signal}_{edge}"]) * 1e12
            # 20 to 80% scaled to 10 to 90%
            gate_slew = values[f"gate_{signal}_{edge}_time"] * 1e12 * 4 / 3
            values[f"gate_{signal}_{edge}"]
        except KeyError as error:
            raise OffsetError(f"the input path run did not find {error}") from None
        if not 0.0 <= delay < 300.0:
            raise OffsetError(f"{name} takes {delay:.1f} ps from the pin to the pulse gate")
        # the pin moves by the gate's error against the table
        wanted_ps = slot_start_ps(1, 1, timing) + (0.0 if name == "mckd_rise" else timing.edges[name])
        result.pin_lead[name] = timing.pin_lead[name] + values[f"gate_{signal}_{edge}"] * 1e12 - wanted_ps
        # The pass gate's edge depends on the one it is given, so the pin's time
        # is scaled by the gate's error and kept no sharper than the bench's edge.
        result.pin_slews[name] = max(timing.pin_slews[name] * timing.slews[name] / gate_slew, EDGE_PS * 0.8)
    return result


def write_pin_deck(path, header, netlist, vdd, timing, channel, tstep_ps=TSTEP_PS):
    _write(path, "0", timing, channel, control_sources(1, channel), pin_measure_lines(vdd, timing),
           initial_lines(vdd, channel=channel), "v(mckd) v(sense1) v(xdut.mckd_a) v(xdut.sense_a)",
           fck_edge_ps(2), header, netlist, tstep_ps)


def calibrate_pins(directory, header, netlist, vdd, timing, channel, passes=PIN_PASSES):
    """Pin edges that put the table's edges at the pulse gate, from short runs of frames 0 and 1."""
    for count in range(1, passes + 1):
        deck = os.path.join(directory, f"pins_{count}.sp")
        log = os.path.join(directory, f"pins_{count}.log")
        write_pin_deck(deck, header, netlist, vdd, timing, channel)
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise OffsetError(f"ngspice exited with {result.returncode}, see {log}")
        values = {}
        for line in text.splitlines():
            match = re.match(r"^\s*((?:pin|gate)_[a-z_]+)\s*=\s*(\S+)", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
        timing = pin_timing(timing, values)
        print(f"input path pass {count}, pin to gate and gate's 10 to 90% time: " + ", ".join(
            f"{name} {(values[f'gate_{name}'] - values[f'pin_{name}']) * 1e12:.1f} ps "
            f"{values[f'gate_{name}_time'] * 1e12 * 4 / 3:.1f} ps" for name in PIN_EDGES), file=sys.stderr)
    return timing


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Simulator:
    """Runs the decisions and the strobe runs of one sample, each in its own deck."""

    def __init__(self, directory, header, netlist, vdd, timing, channel, tstep_ps=TSTEP_PS):
        self.directory = directory
        self.timing = timing
        self.channel = channel
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.tstep_ps = tstep_ps
        self.decisions = []
        self.strobes = []
        self.cpu = {"decision": [], "strobe": []}
        self.signature = None
        self.common_v = None

    def _run(self, kind, count, write):
        name = f"offset_{kind}_{count}"
        deck = os.path.join(self.directory, name + ".sp")
        log = os.path.join(self.directory, name + ".log")
        write(deck)
        start = children_cpu_s()
        with open(log, "w") as output:
            result = subprocess.run(
                ["ngspice", "-b", deck], cwd=self.directory, stdout=output,
                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S,
            )
        self.cpu[kind].append(children_cpu_s() - start)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise OffsetError(f"ngspice exited with {result.returncode}, see {log}")
        for fatal in ("Timestep too small", "simulation aborted", "doAnalyses: ", "Error:"):
            if fatal in text:
                raise OffsetError(f"ngspice reported '{fatal.strip()}', see {log}")
        return text, log

    def _check_signature(self, values, log):
        levels = {name: values[name] for name in SIGNATURE}
        if self.signature is None:
            self.signature = levels
            return
        for name, level in levels.items():
            if abs(level - self.signature[name]) * 1e3 > SAME_SAMPLE_MV:
                raise OffsetError(
                    f"{name} is {level:.6f} V in {log} against {self.signature[name]:.6f} V in the "
                    "first decision, so the runs do not hold the same mismatch sample"
                )

    def __call__(self, skew_ps):
        """One whole decision at skew_ps."""
        count = len(self.decisions) + 1
        text, log = self._run("decision", count, lambda deck: write_deck(
            deck, skew_ps, self.header, self.netlist, self.vdd, self.timing, self.channel, self.tstep_ps))
        values = parse_measures(text)
        self._check_signature(values, log)
        summary = summarize(values, self.vdd)
        if self.common_v is None:
            self.common_v = (values["ca_end"] + values["cb_end"]) / 2
        self.decisions.append((skew_ps, summary))
        print(
            f"decision {count}: skew {skew_ps:+.4f} ps, p = {summary['p']}, "
            f"Cs_a - Cs_b = {summary['dv_mv']:+.3f} mV, {self.cpu['decision'][-1]:.1f} s",
            file=sys.stderr,
        )
        return summary

    def strobe(self, dv_mv):
        """One strobe with Cs_a - Cs_b set to dv_mv about the first decision's common level."""
        if self.common_v is None:
            raise OffsetError("no decision has given the common level of Cs_a and Cs_b")
        count = len(self.strobes) + 1
        ca_v = self.common_v + dv_mv / 2e3
        cb_v = self.common_v - dv_mv / 2e3
        text, log = self._run("strobe", count, lambda deck: write_threshold_deck(
            deck, ca_v, cb_v, self.header, self.netlist, self.vdd, self.timing, self.channel, self.tstep_ps))
        values = parse_measures(text, THRESHOLD_REQUIRED)
        self._check_signature(values, log)
        p_level = values["p_read"]
        # still between its levels where the engine reads it: on the threshold
        bit = None if 0.2 * self.vdd < p_level < 0.8 * self.vdd else int(p_level > self.vdd / 2)
        measured = (values["ca_strobe"] - values["cb_strobe"]) * 1e3
        self.strobes.append((dv_mv, bit, measured))
        print(
            f"strobe {count}: Cs_a - Cs_b = {measured:+.3f} mV (set {dv_mv:+.3f}), "
            f"p = {'unsettled' if bit is None else bit}, "
            f"{self.cpu['strobe'][-1]:.1f} s",
            file=sys.stderr,
        )
        return bit, measured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", type=int, choices=(2, 3, 4), required=True)
    args = parser.parse_args(argv)
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"offset_b: environment incomplete ({error})", file=sys.stderr)
        return 2

    corner = os.environ.get("SIGNOFF_CORNER", "")
    design_gain = CORNER_GAIN_MV_PER_PS.get(corner, GAIN_MV_PER_PS)
    try:
        timing = calibrate_pins(directory, header, netlist, vdd, corner_timing(corner), args.channel)
        print(f"timing: {timing.describe()}", file=sys.stderr)
        simulator = Simulator(directory, header, netlist, vdd, timing, args.channel)
        result = measure_sample(simulator, design_gain)
    except (OffsetError, subprocess.TimeoutExpired) as error:
        print(f"offset_b: {error}", file=sys.stderr)
        return 1

    first = simulator.decisions[0][1]
    print(f"flip_skew_ps = {result['flip_skew_ps']:.4f}")
    print(f"zero_dv_skew_ps = {result['zero_ps']:.4f}")
    print(f"comparator_threshold_mv = {result['threshold_mv']:.3f}")
    print(f"threshold_interval_mv = {result['threshold_width_mv']:.3f}")
    print(f"gain_mv_per_ps = {result['gain_mv_per_ps']:.3f}")
    print(f"decisions = {result['decisions']}")
    for name in ("source_top_mv", "source_bottom_mv", "sink_top_mv", "sink_bottom_mv"):
        print(f"{name} = {first[name]:.3f}")
    print(f"source_spread_pct = {first['source_spread_pct']:.3f}")
    print(f"sink_spread_pct = {first['sink_spread_pct']:.3f}")
    for frame, step in enumerate(first["frame_steps_mv"], start=1):
        print(f"frame{frame}_step_mv = {step:.3f}")
    print(f"cs_excursion_mv = {first['cs_excursion_mv']:.2f}")
    print(f"cs_drift_mv = {first['cs_drift_mv']:.2f}")
    print(f"cs_lowest_v = {first['lowest_v']:.4f}")
    print(f"cs_highest_v = {first['highest_v']:.4f}")
    print(f"kick_cm_mv = {first['kick_cm_mv']:.2f}")
    print(f"kick_dm_mv = {first['kick_dm_mv']:.3f}")
    print(f"width_ps = {first['width_ps']:.1f}")
    print(
        f"cpu: decisions {sum(simulator.cpu['decision']):.1f} s, "
        f"strobes {sum(simulator.cpu['strobe']):.1f} s",
        file=sys.stderr,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
