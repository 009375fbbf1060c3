#!/usr/bin/env python3
"""Control margins, hold of p and power-down of the chopped detector with per-gate selects."""

import argparse
import os
import string
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import offset_b as ob  # noqa: E402

TEMPLATE = os.path.join(ob.ROOT, "benches", "detector_hold_b.sp")

SKEW_PS = 3.0
# a retimed control settles this long before the next pulse through its gate
# or switch opens, and changes this long after the charge of the last one is in
BEFORE_PS = 300.0
AFTER_PS = 100.0
# pd rises with the engine's levels at the start of the frame after the next
# reset frame; p is read 1 ns later and the supply once the bias has parked
PD_FRAME = ob.NEXT_RESET_FRAME + 1
P_AFTER_PD_PS = 1000.0
PD_POWER_FROM_PS = 20000.0
PD_POWER_TO_PS = 25000.0
NGSPICE_TIMEOUT_S = 3600
# a control must start and settle within this time of its clock edge
WINDOW_PS = 2000.0


class HoldError(RuntimeError):
    pass


def pulses(channel, timing):
    """Every pulse of a decision as (gate, frame, slot, opens at the pins, closes at the pins)."""
    schedule = []
    for frame in ob.WINDOW:
        straight = frame in (1, 2, 8, 9)
        if frame != 3:
            schedule.append(("a" if straight else "b", frame, 1))
        if frame != 7:
            schedule.append(("b" if straight else "a", frame, channel))
    result = []
    for gate, frame, slot in schedule:
        start = ob.slot_start_ps(frame, slot, timing)
        result.append((gate, frame, slot, start + timing.latency_ps, start + timing.edges["mckd_fall"]))
    return sorted(result, key=lambda pulse: pulse[3])


def edge_time_ps(kind, frame, timing):
    if kind == "fck_rise":
        return ob.fck_edge_ps(frame)
    if kind == "fck_fall":
        return ob.fck_edge_ps(frame) + timing.edges["fck_fall"] - timing.edges["fck_rise"]
    if kind == "fckq_rise":
        return ob.fckq_rise_ps(frame, timing)
    if kind == "fckq_fall":
        return ob.fckq_rise_ps(frame, timing) + timing.edges["fckq_fall"] - timing.edges["fckq_rise"]
    raise HoldError(f"no clock edge {kind!r}")


def control_edges(channel):
    """Retimed control edges as (control, on, frame, clock edge, gates it serves)."""
    cross_on = {2: "fck_rise", 3: "fckq_rise", 4: "fck_fall"}[channel]
    return [
        ("a1", True, 0, "fck_fall", "a"), ("a1", False, 2, "fck_fall", "a"),
        ("a1", True, 7, "fck_fall", "a"), ("a1", False, 9, "fck_fall", "a"),
        ("an", True, 3, "fck_rise", "a"), ("an", False, 7, "fck_rise", "a"),
        ("bn", True, 1, "fck_rise", "b"), ("bn", False, 3, "fck_rise", "b"),
        ("bn", True, 8, "fck_rise", "b"), ("bn", False, 10, "fck_rise", "b"),
        ("b1", True, 3, "fck_fall", "b"), ("b1", False, 7, "fck_fall", "b"),
        ("cross", True, 3, cross_on, "ab"), ("cross", False, 7, "fck_fall", "ab"),
        ("rst", False, 0, "fck_fall", "ab"), ("rst", True, 10, "fckq_fall", "ab"),
        ("stb", True, 10, "fckq_rise", "ab"),
    ]


def control_nodes(control, channel):
    """Nodes that carry a control to its devices, each with True where it follows the control."""
    if control in ("a1", "b1", "an", "bn"):
        gate = control[0]
        index = "1" if control[1] == "1" else str(channel)
        return {f"xsel.e{gate}{index}": True, f"xsel.e{gate}{index}b": False, f"xsel.idle_{gate}": False}
    if control == "cross":
        return {"xx.cross_on": True, "xx.straight_b": True, "xx.straight": False, "xx.cross_b": False}
    if control == "rst":
        return {"rst_r": True, "xc.rstb": False}
    if control == "stb":
        return {"stb_r": True}
    raise HoldError(f"no nodes for control {control!r}")


def edge_name(control, on, frame):
    return f"{control}_{'on' if on else 'off'}_f{frame}"


def plan_edges(channel, timing):
    """Each control edge with its instant, the last pulse it follows and the next one it precedes."""
    schedule = pulses(channel, timing)
    plans = []
    for control, on, frame, kind, gates in control_edges(channel):
        time = edge_time_ps(kind, frame, timing)
        served = [pulse for pulse in schedule if pulse[0] in gates]
        before = [pulse for pulse in served if pulse[4] < time]
        after = [pulse for pulse in served if pulse[3] > time]
        plans.append({
            "name": edge_name(control, on, frame),
            "control": control,
            "on": on,
            "time": time,
            "last": before[-1] if before else None,
            "next": after[0] if after else None,
            "switch": gates == "ab",
        })
    return plans


def measure_lines(vdd, channel, timing):
    lines = []
    for plan in plan_edges(channel, timing):
        name, time = plan["name"], plan["time"]
        for node, follows in control_nodes(plan["control"], channel).items():
            rising = follows == plan["on"]
            label = node.replace(".", "_")
            depart, settle = (0.1, 0.9) if rising else (0.9, 0.1)
            edge = "rise" if rising else "fall"
            lines.append(f".meas tran {name}_{label}_go when v(xdut.{node})={depart * vdd:.4f} {edge}=1 "
                         f"from={time:.1f}p to={time + WINDOW_PS:.1f}p")
            lines.append(f".meas tran {name}_{label}_set when v(xdut.{node})={settle * vdd:.4f} {edge}=1 "
                         f"from={time:.1f}p to={time + WINDOW_PS:.1f}p")
        if plan["last"]:
            close = plan["last"][4]
            lines.append(f".meas tran {name}_in_p when v(xdut.gdp)=v(midp) fall=1 from={close:.1f}p to={close + 700:.1f}p")
            lines.append(f".meas tran {name}_in_n when v(xdut.gdn)=v(midn) rise=1 from={close:.1f}p to={close + 700:.1f}p")
            if not plan["switch"]:
                lines.append(f".meas tran {name}_shut when v(xdut.qt{plan['last'][0]})={vdd / 2:.4f} fall=1 "
                             f"from={close:.1f}p to={close + 500:.1f}p")
        if plan["next"]:
            gate, opens = plan["next"][0], plan["next"][3]
            if plan["switch"]:
                lines.append(f".meas tran {name}_open when v(xdut.gdp)=v(midp) rise=1 from={time:.1f}p to={opens + 600:.1f}p")
            else:
                lines.append(f".meas tran {name}_open when v(xdut.qt{gate})={vdd / 2:.4f} rise=1 "
                             f"from={time:.1f}p to={opens + 600:.1f}p")
    for frame in range(1, ob.STROBE_FRAME + 1):
        mark = ob.frame_mark_ps(frame, timing)
        lines.append(f".meas tran ca_f{frame} find v(xdut.ca) at={mark:.1f}p")
        lines.append(f".meas tran cb_f{frame} find v(xdut.cb) at={mark:.1f}p")
    pd = ob.fck_edge_ps(PD_FRAME) + ob.CONTROL_DELAY_PS
    read = ob.fck_edge_ps(PD_FRAME) + 20.0
    decided = ob.fckq_rise_ps(ob.STROBE_FRAME, timing) + 1000.0
    lines += [
        f".meas tran p_read find v(p) at={read:.1f}p",
        f".meas tran p_held min v(p) from={decided:.1f}p to={read:.1f}p",
        f".meas tran p_after_pd find v(p) at={pd + P_AFTER_PD_PS:.1f}p",
        f".meas tran idd_window avg i(Vdut) from={ob.fck_edge_ps(1):.1f}p to={ob.fck_edge_ps(ob.STROBE_FRAME):.1f}p",
        f".meas tran idd_pd avg i(Vdut) from={pd + PD_POWER_FROM_PS:.1f}p to={pd + PD_POWER_TO_PS:.1f}p",
        f".meas tran vcp_start find v(xdut.vcp) at={ob.fck_edge_ps(1):.1f}p",
        f".meas tran vcp_end find v(xdut.vcp) at={ob.fck_edge_ps(ob.STROBE_FRAME):.1f}p",
        f".meas tran vcn_start find v(xdut.vcn) at={ob.fck_edge_ps(1):.1f}p",
        f".meas tran vcn_end find v(xdut.vcn) at={ob.fck_edge_ps(ob.STROBE_FRAME):.1f}p",
    ]
    return "\n".join(lines)


def pd_source(last_frame):
    middle = ob.fck_edge_ps(PD_FRAME) + ob.CONTROL_DELAY_PS
    return (f"Vpd pd_s 0 PWL(0p 0 {middle - ob.EDGE_PS / 2:.1f}p 0 {middle + ob.EDGE_PS / 2:.1f}p {{vdd}})\n"
            "Rpd pd_s pd 1k")


def controls(channel):
    lines = ob.control_sources(PD_FRAME, channel).splitlines()
    kept = [line for line in lines if not line.startswith(("Vpd ", "Rpd "))]
    return "\n".join(kept) + "\n" + pd_source(PD_FRAME)


def write_deck(path, header, netlist, vdd, timing, channel, skew_ps=SKEW_PS):
    with open(TEMPLATE) as handle:
        template = string.Template(handle.read())
    stop = ob.fck_edge_ps(PD_FRAME) + ob.CONTROL_DELAY_PS + PD_POWER_TO_PS + 100.0
    text = template.substitute(
        header=header, netlist=netlist, skew_ps=f"{skew_ps:.6f}",
        clocks=ob.clock_sources(timing), phases=ob.phase_sources(timing, channel),
        controls=controls(channel), initial=ob.initial_lines(vdd, channel=channel),
        measures=measure_lines(vdd, channel, timing),
        saves="v(p) v(xdut.ca) v(xdut.cb) i(Vdut)",
        tstep=f"{ob.TSTEP_PS}p", tstop=f"{stop:.1f}p",
    )
    with open(path, "w") as handle:
        handle.write(text)


def margins(values, channel, timing):
    """Margin in ps of every control edge: settled before the next pulse opens, and changed
    after the charge of the last one is in. A measure that is missing is an error."""
    result = {}
    for plan in plan_edges(channel, timing):
        name = plan["name"]
        nodes = [node.replace(".", "_") for node in control_nodes(plan["control"], channel)]
        try:
            go = min(values[f"{name}_{node}_go"] for node in nodes)
            settled = max(values[f"{name}_{node}_set"] for node in nodes)
        except KeyError as error:
            raise HoldError(f"{name}: the control did not change within {WINDOW_PS:.0f} ps of its edge ({error})") from None
        if plan["last"]:
            try:
                charge_in = max(values[f"{name}_in_p"], values[f"{name}_in_n"])
            except KeyError:
                raise HoldError(f"{name}: the last pulse before it did not reach the pump") from None
            result[f"{name}_after_ps"] = (go - charge_in) * 1e12
            if not plan["switch"]:
                # a select that breaks only pulls its gate's inputs low, so what it
                # must follow is the gate's closing edge
                try:
                    result[f"{name}_after_close_ps"] = (go - values[f"{name}_shut"]) * 1e12
                except KeyError:
                    raise HoldError(f"{name}: the gate did not close after the last pulse") from None
        if plan["next"]:
            try:
                opens = values[f"{name}_open"]
            except KeyError:
                raise HoldError(f"{name}: the next pulse after it did not open") from None
            result[f"{name}_before_ps"] = (opens - settled) * 1e12
    return result


def frame_charges(values):
    """Steps of Cs_a and Cs_b in mV over each window frame."""
    steps = {}
    for frame in range(1, ob.STROBE_FRAME):
        for cap in ("ca", "cb"):
            steps[f"{cap}_frame{frame}_mv"] = (values[f"{cap}_f{frame + 1}"] - values[f"{cap}_f{frame}"]) * 1e3
    return steps


def parse_all(text):
    """Every measure in a log that has a finite value; the margins decide which must be there."""
    values = {}
    for line in text.splitlines():
        match = ob.re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", line, ob.re.IGNORECASE)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if ob.math.isfinite(value):
            values[match.group(1).lower()] = value
    return values


def required_names(channel, timing):
    names = []
    for line in measure_lines(1.2, channel, timing).splitlines():
        name = line.split()[2]
        if name.endswith(("_go", "_set", "_in_p", "_in_n", "_open", "_shut")):
            continue
        names.append(name)
    return tuple(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", type=int, choices=(2, 3, 4), required=True)
    parser.add_argument("--skew-ps", type=float, default=SKEW_PS)
    args = parser.parse_args(argv)
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"hold_b: environment incomplete ({error})", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    deck = os.path.join(directory, "hold_b.sp")
    log = os.path.join(directory, "hold_b.log")
    try:
        timing = ob.calibrate_pins(directory, header, netlist, vdd, ob.corner_timing(corner), args.channel)
        print(f"timing: {timing.describe()}", file=sys.stderr)
        write_deck(deck, header, netlist, vdd, timing, args.channel, args.skew_ps)
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise HoldError(f"ngspice exited with {result.returncode}, see {log}")
        # a measure that finds no crossing is reported as an error line, and the
        # margins decide whether it was needed
        other = "\n".join(line for line in text.splitlines() if not line.startswith("Error: measure"))
        for fatal in ("Timestep too small", "simulation aborted", "doAnalyses: ", "Error:"):
            if fatal in other:
                raise HoldError(f"ngspice reported '{fatal.strip()}', see {log}")
        values = ob.parse_measures(text, required_names(args.channel, timing))
        values.update({name: value for name, value in parse_all(text).items() if name not in values})
        edge_margins = margins(values, args.channel, timing)
    except (HoldError, ob.OffsetError, subprocess.TimeoutExpired) as error:
        print(f"hold_b: {error}", file=sys.stderr)
        return 1

    for name, margin in edge_margins.items():
        print(f"{name} = {margin:.1f}")
    before = {name: margin for name, margin in edge_margins.items() if name.endswith("_before_ps")}
    after = {name: margin for name, margin in edge_margins.items() if name.endswith("_after_ps")}
    least_before = min(before, key=before.get)
    least_after = min(after, key=after.get)
    print(f"least_before_ps = {before[least_before]:.1f}")
    print(f"least_after_ps = {after[least_after]:.1f}")
    print(f"least margins: {least_before} and {least_after}", file=sys.stderr)
    for name, step in frame_charges(values).items():
        print(f"{name} = {step:.3f}")
    print(f"p_read = {values['p_read']:.4f}")
    print(f"p_held = {values['p_held']:.4f}")
    print(f"p_after_pd = {values['p_after_pd']:.6g}")
    print(f"detector_power_mw = {-values['idd_window'] * vdd * 1e3:.4f}")
    print(f"pd_power_uw = {-values['idd_pd'] * vdd * 1e6:.3f}")
    print(f"vcp_window_mv = {(values['vcp_end'] - values['vcp_start']) * 1e3:.3f}")
    print(f"vcn_window_mv = {(values['vcn_end'] - values['vcn_start']) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
