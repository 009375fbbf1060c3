#!/usr/bin/env python3
"""Offset of the skew detector: the channel 2 skew at which its decision flips."""

import math
import os
import re
import resource
import string
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "offset_decision.sp")

SLOT_PS = 625.0
FRAME_PS = 2500.0
FCK_PS = 400.0
SLOT1_PS = FCK_PS + 212.5
LATENCY_PS = 150.0
EDGE_PS = 30.0
CONTROL_DELAY_PS = 150.0

# engine frames of one decision, then the reset frame of the next one
WINDOW = range(1, 10)
STROBE_FRAME = 10
NEXT_RESET_FRAME = 11

SPAN_PS = 0.6

# about the gain at tt, for the first estimate; the bisections take up its error
GAIN_MV_PER_PS = 7.5

# The print step caps the time step, and the pump charge needs it. At zero skew at tt,
# Cs_a - Cs_b was 4.56 mV with 1.25 ps and reltol 1e-4, 4.53 mV with 5 ps and reltol
# 1e-3, and 8.9 mV with 10 ps, so 5 ps with reltol 1e-3 is used (1.5 times faster
# than 2.5 ps with 1e-4).
TSTEP_PS = 5
BISECTIONS = 4
NGSPICE_TIMEOUT_S = 1800


class OffsetError(RuntimeError):
    pass


def fck_edge_ps(frame):
    return FCK_PS + frame * FRAME_PS


def slot1_ps(frame):
    """Start of slot 1 in the frame that follows fck edge `frame`."""
    return fck_edge_ps(frame) + 212.5


def engine_frames(last_frame):
    """Control levels per engine frame, from frame -1 (before the first fck edge) to last_frame."""
    levels = {}
    for frame in range(-1, last_frame + 1):
        window = frame in WINDOW
        levels[frame] = {
            "rst": int(frame <= 0 or frame >= NEXT_RESET_FRAME),
            "int1": int(window and frame != 5),
            "intn": int(window and frame != 9),
            "stb": int(frame == STROBE_FRAME),
            "sel2": 1,
            "sel3": 0,
            "sel4": 0,
            "pd": 0,
        }
    return levels


def control_sources(last_frame):
    levels = engine_frames(last_frame)
    lines = []
    for name in ("rst", "int1", "intn", "stb", "sel2", "sel3", "sel4", "pd"):
        points = [(0.0, levels[-1][name])]
        for frame in range(0, last_frame + 1):
            before, after = levels[frame - 1][name], levels[frame][name]
            if before != after:
                middle = fck_edge_ps(frame) + CONTROL_DELAY_PS
                points.append((middle - EDGE_PS / 2, before))
                points.append((middle + EDGE_PS / 2, after))
        pwl = " ".join(f"{time:.1f}p {{{level}*vdd}}" for time, level in points)
        lines.append(f"V{name} {name}_s 0 PWL({pwl})")
        lines.append(f"X{name} {name}_s {name} vdd vss bench_drive")
    return "\n".join(lines)


def phase_sources():
    """sense_n rises LATENCY_PS into slot n and psi_n 100 ps after mckd falls in slot n - 2."""
    lines = []
    for channel in range(1, 5):
        sense = (SLOT1_PS + (channel - 1) * SLOT_PS + LATENCY_PS) % FRAME_PS
        psi = (SLOT1_PS + (channel - 3) * SLOT_PS + SLOT_PS / 2 + 100.0) % FRAME_PS
        skew = " + skew_ps" if channel == 2 else ""
        for name, start in ((f"sense{channel}", sense), (f"psi{channel}", psi)):
            delay = f"'({start:.1f}{skew} - edge/2)*1p'" if name.startswith("sense") else f"'({start:.1f} - edge/2)*1p'"
            lines.append(
                f"V{name} {name}_s 0 PULSE(0 {{vdd}} {delay} {{edge*1p}} {{edge*1p}} "
                f"'(2*slot - edge)*1p' {{frame*1p}})"
            )
            lines.append(f"X{name} {name}_s {name} vdd vss bench_drive")
    return "\n".join(lines)


def initial_lines(vdd):
    """rst_r starts high (flop 1) and the other retimed controls and p start low."""
    flops = [f".ic v(xdut.xrt.xf{index}.c)={0 if index == 1 else vdd}" for index in range(1, 8)]
    return "\n".join(flops + [f".ic v(xdut.xl.q)=0 v(xdut.xl.qb)={vdd}"])


def measure_lines():
    first, last = 2, STROBE_FRAME + 1
    strobe = fck_edge_ps(last) - 20.0
    read = fck_edge_ps(last + 1) + 20.0
    step_start = slot1_ps(first) - 20.0
    step_end = slot1_ps(first) + 950.0
    lines = [
        f".meas tran ca_end find v(xdut.ca) at={strobe:.1f}p",
        f".meas tran cb_end find v(xdut.cb) at={strobe:.1f}p",
        f".meas tran vcm_ref find v(xdut.vcm) at={fck_edge_ps(first):.1f}p",
        f".meas tran ca_hi max v(xdut.ca) from={fck_edge_ps(first):.1f}p to={strobe:.1f}p",
        f".meas tran ca_lo min v(xdut.ca) from={fck_edge_ps(first):.1f}p to={strobe:.1f}p",
        f".meas tran cb_hi max v(xdut.cb) from={fck_edge_ps(first):.1f}p to={strobe:.1f}p",
        f".meas tran cb_lo min v(xdut.cb) from={fck_edge_ps(first):.1f}p to={strobe:.1f}p",
        f".meas tran ca_before find v(xdut.ca) at={step_start:.1f}p",
        f".meas tran ca_after find v(xdut.ca) at={step_end:.1f}p",
        f".meas tran width trig v(sense1) val='vdd/2' td={slot1_ps(first):.1f}p rise=1 "
        f"targ v(mckd) val='vdd/2' td={slot1_ps(first):.1f}p fall=1",
        f".meas tran p_read find v(p) at={read:.1f}p",
    ]
    return "\n".join(lines)


REQUIRED = ("ca_end", "cb_end", "vcm_ref", "ca_hi", "ca_lo", "cb_hi", "cb_lo",
            "ca_before", "ca_after", "width", "p_read")


def write_deck(path, skew_ps, header, netlist, vdd, tstep_ps=TSTEP_PS):
    last = STROBE_FRAME + 1
    stop = fck_edge_ps(last + 1) + 100.0
    with open(TEMPLATE) as handle:
        template = string.Template(handle.read())
    text = template.substitute(
        header=header,
        netlist=netlist,
        skew_ps=f"{skew_ps:.6f}",
        phases=phase_sources(),
        controls=control_sources(last + 1),
        measures=measure_lines(),
        initial=initial_lines(vdd),
        saves="v(xdut.ca) v(xdut.cb) v(xdut.vcm) v(p) v(sense1) v(mckd)",
        tstep=f"{tstep_ps}p",
        tstop=f"{stop:.1f}p",
    )
    with open(path, "w") as handle:
        handle.write(text)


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
    step_mv = (values["ca_after"] - values["ca_before"]) * 1e3
    vcm = values["vcm_ref"]
    excursion = max(abs(values[name] - vcm) for name in ("ca_hi", "ca_lo", "cb_hi", "cb_lo"))
    drift = (values["ca_end"] + values["cb_end"]) / 2 - vcm
    return {
        "p": int(p_level > vdd / 2),
        "dv_mv": (values["ca_end"] - values["cb_end"]) * 1e3,
        "step_mv": step_mv,
        "cs_excursion_mv": excursion * 1e3,
        "cs_drift_mv": drift * 1e3,
        "width_ps": width_ps,
        "lowest_v": min(values["ca_lo"], values["cb_lo"]),
        "highest_v": max(values["ca_hi"], values["cb_hi"]),
    }


def find_flip(decide, gain_mv_per_ps=GAIN_MV_PER_PS, span_ps=SPAN_PS, bisections=BISECTIONS):
    """Skew at which the decision flips.

    decide(skew_ps) returns a dict with p (1 when channel 2 is late) and dv_mv
    (Cs_a - Cs_b at the strobe). The first call at zero skew gives a linear
    estimate with the design gain, and the bisections then halve the interval
    of +-span_ps around it.
    """
    dv = decide(0.0).get("dv_mv")
    if not isinstance(dv, (int, float)) or not math.isfinite(dv):
        raise OffsetError("the first decision gave no Cs_a - Cs_b")
    estimate = -dv / gain_mv_per_ps

    low, high = estimate - span_ps, estimate + span_ps
    moved_down = moved_up = False
    for _ in range(bisections):
        middle = (low + high) / 2
        bit = decide(middle).get("p")
        if bit not in (0, 1):
            raise OffsetError(f"decision at {middle:.3f} ps gave {bit!r}")
        if bit == 1:
            high, moved_down = middle, True
        else:
            low, moved_up = middle, True
    if not (moved_down and moved_up):
        raise OffsetError(
            f"every decision fell on one side, so the flip lies outside {estimate:.3f} +- {span_ps} ps"
        )
    return {"flip_skew_ps": (low + high) / 2, "estimate_ps": estimate}


def slope(points):
    """Least-squares slope of (x, y) pairs; None when the x values do not spread."""
    if len(points) < 2:
        return None
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread < 1e-6:
        return None
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Simulator:
    def __init__(self, directory, header, netlist, vdd, tstep_ps=TSTEP_PS):
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.tstep_ps = tstep_ps
        self.count = 0
        self.cpu = []
        self.points = []
        self.first = None

    def __call__(self, skew_ps):
        self.count += 1
        name = f"offset_decision_{self.count}"
        deck = os.path.join(self.directory, name + ".sp")
        log = os.path.join(self.directory, name + ".log")
        write_deck(deck, skew_ps, self.header, self.netlist, self.vdd, self.tstep_ps)

        start = children_cpu_s()
        with open(log, "w") as output:
            result = subprocess.run(
                ["ngspice", "-b", deck], cwd=self.directory, stdout=output,
                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S,
            )
        self.cpu.append(children_cpu_s() - start)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise OffsetError(f"ngspice exited with {result.returncode}, see {log}")
        for fatal in ("Timestep too small", "simulation aborted", "doAnalyses: ", "Error:"):
            if fatal in text:
                raise OffsetError(f"ngspice reported '{fatal.strip()}', see {log}")

        summary = summarize(parse_measures(text), self.vdd)
        self.points.append((skew_ps, summary["dv_mv"]))
        if self.count == 1:
            self.first = summary
        print(
            f"decision {self.count}: skew {skew_ps:+.4f} ps, p = {summary['p']}, "
            f"Cs_a - Cs_b = {summary['dv_mv']:+.3f} mV, {self.cpu[-1]:.1f} s",
            file=sys.stderr,
        )
        return summary


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"offset: environment incomplete ({error})", file=sys.stderr)
        return 2

    simulator = Simulator(directory, header, netlist, vdd)
    try:
        result = find_flip(simulator)
    except (OffsetError, subprocess.TimeoutExpired) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    first = simulator.first
    gain = slope(simulator.points)
    print(f"flip_skew_ps = {result['flip_skew_ps']:.4f}")
    print(f"estimate_ps = {result['estimate_ps']:.4f}")
    if gain is not None:
        print(f"gain_mv_per_ps = {gain:.3f}")
    print(f"cs_step_mv = {first['step_mv']:.2f}")
    print(f"cs_excursion_mv = {first['cs_excursion_mv']:.2f}")
    print(f"cs_drift_mv = {first['cs_drift_mv']:.2f}")
    print(f"cs_lowest_v = {first['lowest_v']:.4f}")
    print(f"cs_highest_v = {first['highest_v']:.4f}")
    print(f"decision cpu: {simulator.cpu[0]:.1f} s, sample cpu: {sum(simulator.cpu):.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
