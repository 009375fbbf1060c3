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

# The flip is where Cs_a - Cs_b at the strobe meets the comparator's threshold. A whole
# decision at zero skew gives Cs_a - Cs_b and the common level of Cs_a and Cs_b. Short
# runs of the same netlist and sample then strobe the comparator with Cs_a and Cs_b set
# by initial conditions about that level, and bisect its threshold. Whole decisions
# then follow the secant of Cs_a - Cs_b toward the threshold until the last step is
# under NEAR_PS, and the flip is that last step's end. The decisions' own p must agree
# with the threshold.
GAIN_MV_PER_PS = 7.5
# Design gain by corner, which places the second decision. These are the secant gains
# of the runs without mismatch (offset bench, schematic); a wrong value costs a decision,
# not accuracy, because the secant measures the gain of each sample.
CORNER_GAIN_MV_PER_PS = {"tt": 6.4, "ss_cold": 17.4, "ss_hot": 14.4, "ff_cold": 4.5}
MIN_SPREAD_PS = 0.3
# Cs_a - Cs_b bends with skew: at ff_cold one sample's secant over 18 ps gave 6.7 mV/ps
# and its slope at the flip was 8.4 mV/ps, so a last step of 0.2 ps errs by about 0.05 ps
NEAR_PS = 0.2
MAX_DECISIONS = 5
# every secant gain must lie within this factor of the design gain
GAIN_FACTOR = 5.0
# threshold search: +-32 mV in seven halvings leaves 0.5 mV, under 0.12 ps at every
# corner (the first CI run met thresholds of -14.75 to +14.25 mV, and one beyond 16)
THRESHOLD_SPAN_MV = 32.0
THRESHOLD_STEPS = 7
# a decision may lie this close to the threshold and still disagree with it
AGREEMENT_MV = 0.5
# the short runs must start from the operating point of the decisions: the same
# mismatch sample gives the same vcm and bias levels
SAME_SAMPLE_MV = 0.1

# The print step caps the time step, and the pump charge needs it. At zero skew at tt,
# Cs_a - Cs_b was 4.56 mV with 1.25 ps and reltol 1e-4, 4.53 mV with 5 ps and reltol
# 1e-3, and 8.9 mV with 10 ps, so 5 ps with reltol 1e-3 is used (1.5 times faster
# than 2.5 ps with 1e-4).
TSTEP_PS = 5
NGSPICE_TIMEOUT_S = 1800


class OffsetError(RuntimeError):
    pass


def fck_edge_ps(frame):
    """fck edge that starts engine frame `frame`. The run starts in the reset frame 0,
    whose state the operating point holds, so frame 1 starts at the first edge."""
    return FCK_PS + (frame - 1) * FRAME_PS


def slot1_ps(frame):
    """Start of slot 1 in the frame that follows fck edge `frame`."""
    return fck_edge_ps(frame) + 212.5


def engine_frames(last_frame):
    """Control levels per engine frame, from the reset frame 0 (before the first fck edge) to last_frame."""
    levels = {}
    for frame in range(0, last_frame + 1):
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
        points = [(0.0, levels[0][name])]
        for frame in range(1, last_frame + 1):
            before, after = levels[frame - 1][name], levels[frame][name]
            if before != after:
                middle = fck_edge_ps(frame) + CONTROL_DELAY_PS
                points.append((middle - EDGE_PS / 2, before))
                points.append((middle + EDGE_PS / 2, after))
        pwl = " ".join(f"{time:.1f}p {{{level}*vdd}}" for time, level in points)
        lines.append(f"V{name} {name}_s 0 PWL({pwl})")
        # the engine's cells drive the controls through about 1 kohm, as in the trim bench
        lines.append(f"R{name} {name}_s {name} 1k")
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
            lines.append(f"R{name} {name}_s {name} {{rphase}}")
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
    return "\n".join(lines + signature_lines())


# levels of the operating point that the mismatch sample sets
SIGNATURE = ("vcm_op", "nbias_op", "pbias_op")


def signature_lines():
    return [f".meas tran {name} find v(xdut.{name[:-3]}) at=5p" for name in SIGNATURE]


REQUIRED = ("ca_end", "cb_end", "vcm_ref", "ca_hi", "ca_lo", "cb_hi", "cb_lo",
            "ca_before", "ca_after", "width", "p_read") + SIGNATURE


def threshold_controls():
    """Controls of a strobe run: Cs floating, the pump dumping, stb high from the start."""
    levels = {"rst": 0, "int1": 0, "intn": 0, "stb": 1, "sel2": 1, "sel3": 0, "sel4": 0, "pd": 0}
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_s 0 PWL(0p {{{level}*vdd}})")
        lines.append(f"R{name} {name}_s {name} 1k")
    return "\n".join(lines)


def threshold_initial(vdd, ca_v, cb_v):
    """Every retimed control and p low, Cs_a and Cs_b at the given levels."""
    flops = [f".ic v(xdut.xrt.xf{index}.c)={vdd}" for index in range(1, 8)]
    return "\n".join(flops + [f".ic v(xdut.xl.q)=0 v(xdut.xl.qb)={vdd}",
                               f".ic v(xdut.ca)={ca_v:.6f} v(xdut.cb)={cb_v:.6f}"])


# the strobe: stb_r rises on the first fck edge, and p is read where the engine reads it,
# 20 ps after the next edge (at ss_cold the comparator took over 1 ns near its threshold)
THRESHOLD_READ_PS = FRAME_PS + 20.0
THRESHOLD_REQUIRED = ("ca_strobe", "cb_strobe", "p_read") + SIGNATURE


def threshold_measures():
    strobe = fck_edge_ps(1) - 20.0
    read = fck_edge_ps(1) + THRESHOLD_READ_PS
    return "\n".join([
        f".meas tran ca_strobe find v(xdut.ca) at={strobe:.1f}p",
        f".meas tran cb_strobe find v(xdut.cb) at={strobe:.1f}p",
        f".meas tran p_read find v(p) at={read:.1f}p",
    ] + signature_lines())


def _write(path, skew_ps, controls, measures, initial, saves, stop_ps, header, netlist, tstep_ps):
    with open(TEMPLATE) as handle:
        template = string.Template(handle.read())
    text = template.substitute(
        header=header,
        netlist=netlist,
        skew_ps=skew_ps,
        phases=phase_sources(),
        controls=controls,
        measures=measures,
        initial=initial,
        saves=saves,
        tstep=f"{tstep_ps}p",
        tstop=f"{stop_ps:.1f}p",
    )
    with open(path, "w") as handle:
        handle.write(text)


def write_threshold_deck(path, ca_v, cb_v, header, netlist, vdd, tstep_ps=TSTEP_PS):
    stop = fck_edge_ps(1) + THRESHOLD_READ_PS + 100.0
    _write(path, "0", threshold_controls(), threshold_measures(), threshold_initial(vdd, ca_v, cb_v),
           "v(xdut.ca) v(xdut.cb) v(p)", stop, header, netlist, tstep_ps)


def write_deck(path, skew_ps, header, netlist, vdd, tstep_ps=TSTEP_PS):
    last = STROBE_FRAME + 1
    stop = fck_edge_ps(last + 1) + 100.0
    _write(path, f"{skew_ps:.6f}", control_sources(last + 1), measure_lines(), initial_lines(vdd),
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


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Simulator:
    """Runs the decisions and the strobe runs of one sample, each in its own deck."""

    def __init__(self, directory, header, netlist, vdd, tstep_ps=TSTEP_PS):
        self.directory = directory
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
            deck, skew_ps, self.header, self.netlist, self.vdd, self.tstep_ps))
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
            deck, ca_v, cb_v, self.header, self.netlist, self.vdd, self.tstep_ps))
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
    design_gain = CORNER_GAIN_MV_PER_PS.get(os.environ.get("SIGNOFF_CORNER", ""), GAIN_MV_PER_PS)
    try:
        result = measure_sample(simulator, design_gain)
    except (OffsetError, subprocess.TimeoutExpired) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    first = simulator.decisions[0][1]
    print(f"flip_skew_ps = {result['flip_skew_ps']:.4f}")
    print(f"zero_dv_skew_ps = {result['zero_ps']:.4f}")
    print(f"comparator_threshold_mv = {result['threshold_mv']:.3f}")
    print(f"threshold_interval_mv = {result['threshold_width_mv']:.3f}")
    print(f"gain_mv_per_ps = {result['gain_mv_per_ps']:.3f}")
    print(f"decisions = {result['decisions']}")
    print(f"cs_step_mv = {first['step_mv']:.2f}")
    print(f"cs_excursion_mv = {first['cs_excursion_mv']:.2f}")
    print(f"cs_drift_mv = {first['cs_drift_mv']:.2f}")
    print(f"cs_lowest_v = {first['lowest_v']:.4f}")
    print(f"cs_highest_v = {first['highest_v']:.4f}")
    print(
        f"cpu: decisions {sum(simulator.cpu['decision']):.1f} s, "
        f"strobes {sum(simulator.cpu['strobe']):.1f} s",
        file=sys.stderr,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
