#!/usr/bin/env python3
"""Whole-macro trim run: wavealign on transistors, trim_engine in d_cosim."""

import argparse
import bisect
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FRAME = 2.5e-9
SLOT = 625e-12
DECISION_FRAMES = 11
WINDOW_FRAMES = 9
MAX_DECISIONS = 33
CHANNELS = (2, 3, 4)

# The two macros differ in their top, the engine that runs them and the detector's controls.
# b runs the chopped detector, whose controls the engine holds as levels for whole frames and
# the detector retimes on fck and fckq.
MACROS = {
    "a": {"top": "wavealign", "sources": ["rtl/trim_engine.sv", "benches/trim_engine_cosim.sv"],
          "engine_top": None, "controls": ["int1", "intn"], "clocks": ["fck"]},
    "b": {"top": "wavealign_b", "sources": ["rtl/trim_engine.sv", "rtl/trim_engine_b.sv",
                                           "benches/trim_engine_b_cosim.sv"],
          "engine_top": "trim_engine_b_cosim", "controls": ["a1", "an", "b1", "bn", "cross"],
          "clocks": ["fck", "fckq"]},
}

# ngspice messages after which the run's data are not to be trusted
FATAL = ("Timestep too small", "simulation aborted", "time is behind")
# ngspice prints this when the 'stop when' condition ends the run, and otherwise when
# the transient gives up
GAVE_UP = "Too many iterations without convergence"


def log_faults(text):
    """Messages of a failed transient in an ngspice log."""
    faults = [fatal for fatal in FATAL if fatal in text]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if GAVE_UP in line and not (index > 0 and "condition met: stop" in lines[index - 1]):
            faults.append(GAVE_UP)
    return faults

# How the bench drives the macro. ideal: the bench current from an ideal source, which
# follows the ibias pin to any level, MCK from a 30 ps pulse through 100 ohm, the engine's
# outputs through 1 kohm. kit: the bench current from a PMOS mirror of two 4/1 um devices
# on the supply, with its reference leg fed by 20 uA to ground, MCK from a 40 ps pulse
# through sg13g2_inv_2 and sg13g2_inv_4, and the engine's outputs through sg13g2_buf_2,
# all on the supply, as a user's chip drives the macro.
SOURCES = ("ideal", "kit")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# Gate level at which the route's PMOS switch turns off. With its track node at 0.9 V,
# the 10 um switch passes 1 uA at 10 mV across it with the gate at 0.45 V (tt, DC sweep).
SWITCH_THRESHOLD_V = 0.45


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skew", default="-8 0 0",
                        help="route skews of channels 2 to 4 in ps at tt")
    parser.add_argument("--mask", default="001",
                        help="trim_mask as three bits, channel 4 first")
    parser.add_argument("--codes", default="16 16 16",
                        help="stored codes of channels 2 to 4")
    parser.add_argument("--power-down-ns", type=float, default=0.0,
                        help="hold mission mode, and so pd, from the start for this long")
    parser.add_argument("--macro", choices=sorted(MACROS), default="a",
                        help="a: the macro of today; b: the revised phase path with the chopped detector")
    parser.add_argument("--stop-ns", type=float, default=0.0,
                        help="stop after this long and print each decision's Cs_a - Cs_b at its strobe, "
                             "not the trim's result (today's macro only)")
    parser.add_argument("--sources", choices=sorted(SOURCES), default="ideal",
                        help="ideal: 20 uA from an ideal source, MCK through 100 ohm, engine outputs "
                             "through 1 kohm; kit: 20 uA from a PMOS mirror on the supply, MCK "
                             "through sg13g2_inv_2 and sg13g2_inv_4, engine outputs through sg13g2_buf_2")
    arguments = parser.parse_args(argv)

    skews = [float(value) for value in arguments.skew.split()]
    codes = [int(value) for value in arguments.codes.split()]
    if len(skews) != 3 or len(codes) != 3:
        parser.error("--skew and --codes take three values")
    if len(arguments.mask) != 3 or set(arguments.mask) - {"0", "1"}:
        parser.error("--mask takes three bits")
    if any(code < 0 or code > 31 for code in codes):
        parser.error("codes lie in 0 to 31")
    mask = [arguments.mask[2 - index] == "1" for index in range(3)]
    if not 0 <= arguments.power_down_ns <= 2000:
        parser.error("--power-down-ns lies in 0 to 2000")
    if arguments.stop_ns and not 20 <= arguments.stop_ns <= 2000:
        parser.error("--stop-ns lies in 20 to 2000")
    if arguments.stop_ns and arguments.macro != "a":
        parser.error("--stop-ns reads the strobe of today's macro, which retimes it on fck")
    return (skews, mask, codes, arguments.power_down_ns, MACROS[arguments.macro], arguments.stop_ns,
            arguments.sources)


def environment(sources="ideal"):
    # the kit's cells are read from PDK_ROOT, so only the kit sources need it
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") + (
        ("PDK_ROOT",) if sources == "kit" else ())
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"trim: not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def digital_levels(vdd):
    return f"in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12"


def write_deck(path, env, skews, mask, codes, engine, power_down_ns=0.0, macro=None, stop_ns=0.0,
               sources="ideal"):
    macro = macro or MACROS["a"]
    if sources not in SOURCES:
        raise ValueError(f"unknown sources {sources}")
    vdd = float(env["SIGNOFF_VDD"])
    stop = (12 + DECISION_FRAMES * MAX_DECISIONS * sum(mask) + 8) * FRAME + power_down_ns * 1e-9
    if stop_ns:
        stop = stop_ns * 1e-9
    # start must rise after mission mode ends, because the engine ignores it in mission mode
    start_ns = max(14.0, power_down_ns + 5.0)

    code_bits = []
    for channel_index in range(3):
        value = codes[channel_index]
        code_bits += ["one" if value >> bit & 1 else "zero" for bit in range(5)]
    mask_bits = ["one" if bit else "zero" for bit in mask]
    engine_inputs = ["dfck", "drst_n", "dstart"] + mask_bits + ["dp"] + code_bits + ["dmission"]

    pins = [f"c{channel}_{bit}" for channel in CHANNELS for bit in range(5)]
    if macro["top"] == "wavealign":
        pins += ["sel2", "sel3", "sel4", "rst", "int1", "intn", "stb", "pd"]
    else:
        pins += ["sel2", "sel3", "sel4"] + macro["controls"] + ["rst", "stb", "pd"]
    flags = ["done", "frozen2", "frozen3", "frozen4", "out_of_range", "finish"]
    engine_outputs = [f"d{name}" for name in pins] + [
        "ddone", "dfrozen2", "dfrozen3", "dfrozen4", "dout_of_range", "dfinish"]

    lines = [
        "* wavealign trim run",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        # Gear with reltol 3e-4: at tt it gave the same code (25), dither decision (11)
        # and residual (0.49 ps) as the configuration's 1e-4 in 49 in place of 81 CPU
        # minutes; 1e-3 stopped at tt with 'timestep too small' or a co-simulation out of
        # step, with gear and with trap (doc/notes). The print step of 5 ps caps the time
        # step for the pump charge, as in the offset bench.
        # At ss_cold the operating point failed: the hold node behind each open sampling
        # switch, Cs_a and Cs_b with the reset open, and stacked gate nodes are held only
        # by leakage at -40 C (doc/notes). 1 Tohm on every node defines them; on Cs it
        # drifts 0.2 uV over a window, against about 6 mV a ps of skew.
        ".option rshunt=1e12 reltol=3e-4",
        f".include {os.path.join(ROOT, 'design', macro['top'] + '.sp')}",
        f".include {os.path.join(ROOT, 'benches', 'route.sp')}",
    ]
    if sources == "kit":
        lines.append(f".include {os.path.join(env['PDK_ROOT'], STDCELLS)}")
    lines += [
        "",
        "* supply and bench sources",
        "Vdd vdd 0 {vdd}",
    ]
    if sources == "kit":
        lines += [
            # the bench's cells sit on a supply of their own at the same level, so that
            # i(Vdd) stays the macro's
            "Vbench vbench 0 {vdd}",
            "Vmck mck_source 0 pulse(0 {vdd} 0 40p 40p 272.5p 625p)",
            "Xmck1 mck_inverted mck_source vbench 0 sg13g2_inv_2",
            "Xmck2 mck mck_inverted vbench 0 sg13g2_inv_4",
            "Iref ibias_gate 0 20u",
            "XMbias_ref ibias_gate ibias_gate vbench vbench sg13_lv_pmos w=4u l=1u ng=1",
            "XMbias ibias_source ibias_gate vbench vbench sg13_lv_pmos w=4u l=1u ng=1",
        ]
    else:
        lines += [
            "Vmck mck_source 0 pulse(0 {vdd} 0 30p 30p 282.5p 625p)",
            "Rmck mck_source mck 100",
            "Ibias vdd ibias_source 20u",
        ]
    # the bench current into the pin
    lines.append("Vibias ibias_source ibias 0")
    lines += [
        "Vrstb rstb_source 0 pwl(0 0 2n 0 2.03n {vdd})",
        "Rrstb rstb_source rstb 1k",
        "Vrst_n rst_n 0 pwl(0 0 8n 0 8.03n {vdd})",
        f"Vstart start 0 pwl(0 0 {start_ns}n 0 {start_ns + 0.03}n {{vdd}})",
        (f"Vmission mission 0 pwl(0 {{vdd}} {power_down_ns}n {{vdd}} {power_down_ns + 0.03}n 0)"
         if power_down_ns > 0 else "Vmission mission 0 0"),
        "",
        "* macro",
        "Xtop mck rstb ibias " + " ".join(pins[:15]),
        "+ " + " ".join(pins[15:] + macro["clocks"]) + " p",
        f"+ out1 out2 out3 out4 sense1 sense2 sense3 sense4 vdd 0 {macro['top']}",
        "",
        "* routes to the sampling switches, channel 1 is the reference",
        "Xroute1 out1 gate1 sense1 vdd 0 route skew=0",
    ]
    for index, channel in enumerate(CHANNELS):
        lines.append(f"Xroute{channel} out{channel} gate{channel} sense{channel} vdd 0 route skew={skews[index]}")

    lines += [
        "",
        "* trim engine",
        "Aclock [fck p rst_n start mission] [dfck dp drst_n dstart dmission] sense_bridge",
        f".model sense_bridge adc_bridge {digital_levels(vdd)}",
        "Aone one tie_high",
        ".model tie_high d_pullup",
        "Azero zero tie_low",
        ".model tie_low d_pulldown",
        # d_cosim hands the first node of each list to the most significant bit
        f"Aengine [{' '.join(reversed(engine_inputs))}] [{' '.join(reversed(engine_outputs))}] engine",
        f'.model engine d_cosim simulation="ivlng" sim_args=["{engine}"] delay=150p',
        f"Adrive [{' '.join('d' + name for name in pins)}] [{' '.join('e_' + name for name in pins)}] drive_bridge",
        f"Aflags [{' '.join('d' + name for name in flags)}] [{' '.join(flags)}] drive_bridge",
        ".model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p",
    ]
    # the engine's cells drive the macro pins through their output resistance, or through
    # the kit's buffer
    if sources == "kit":
        lines += [f"Xdrive_{name} {name} e_{name} vbench 0 sg13g2_buf_2" for name in pins]
    else:
        lines += [f"Rdrive_{name} e_{name} {name} 1k" for name in pins]

    saved = ["gate1", "gate2", "gate3", "gate4", "xtop.mckd", "sense1", "sense2", "sense3", "sense4",
             "fck", "rst", "stb", "pd", "p", "xtop.xdetector.ca", "xtop.xdetector.cb", "xtop.xdetector.vcp",
             "xtop.xdetector.vcn", "ibias"] + flags + [f"c{channel}_{bit}" for channel in CHANNELS for bit in range(5)]
    lines += [
        "",
        ".control",
        "save " + " ".join(f"v({node})" for node in saved) + " i(Vdd) i(Vibias)",
    ] + ([] if stop_ns else ["stop when v(finish) > {0}".format(0.5 * vdd)]) + [
        f"tran 5p {stop:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata trim.txt " + " ".join(f"v({node})" for node in saved) + " i(Vdd) i(Vibias)",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines).replace("{vdd}", f"{vdd}") + "\n")


def rising_edges(columns, node, level):
    return measure.crossings(columns["time"], columns[f"v({node})"], level, "rise")


def last_edge_before(edges, limit):
    earlier = [time for time in edges if time < limit]
    if not earlier:
        raise measure.MeasureError(f"no edge before {limit}")
    return earlier[-1]


def edge_pair_skew(reference_edges, channel_edges, channel, limit):
    """Skew of channel against channel 1 on the last whole frame before limit."""
    channel_time = last_edge_before(channel_edges, limit)
    reference_time = last_edge_before(reference_edges, channel_time - (channel - 1) * SLOT + SLOT / 2)
    return measure.skew_ps(reference_time, channel_time, channel - 1)


def code_at(columns, channel, half, at):
    """Code of a channel at time at, from its five code bits."""
    index = bisect.bisect_right(columns["time"], at) - 1
    if index < 0:
        raise measure.MeasureError(f"no sample of the code before {at}")
    return sum(int(columns[f"v(c{channel}_{bit})"][index] > half) << bit for bit in range(5))


def first_dither(sequence):
    """Decision that first makes the code dither, C[k+1] = C[k-1] != C[k], or None.

    sequence holds the code that each decision's window saw, then the code after the last
    decision, so sequence[k] is C[k] and decision k + 1 produced C[k + 1].
    """
    for k in range(1, len(sequence) - 1):
        if sequence[k + 1] == sequence[k - 1] != sequence[k]:
            return k + 1
    return None


def figures(columns, vdd, mask):
    time = columns["time"]
    half = 0.5 * vdd
    threshold = SWITCH_THRESHOLD_V

    finish = measure.crossing_after(time, columns["v(finish)"], half, "rise", 0.0)
    done = measure.crossing_after(time, columns["v(done)"], half, "rise", 0.0)
    strobes = measure.crossings(time, columns["v(stb)"], half, "rise")
    if not strobes:
        raise measure.MeasureError("the engine never strobed")
    # the first decision starts ten frames before its strobe
    trim_from = strobes[0] - (DECISION_FRAMES - 1) * FRAME

    result = {}
    residuals = []
    decisions = []
    channel_start = trim_from
    for index, channel in enumerate(CHANNELS):
        if not mask[index]:
            continue
        frozen = measure.crossing_after(time, columns[f"v(frozen{channel})"], half, "rise", 0.0)
        taken = [edge for edge in strobes if channel_start < edge < frozen]
        channel_start = frozen

        reference_50 = rising_edges(columns, "gate1", half)
        channel_50 = rising_edges(columns, f"gate{channel}", half)
        reference_threshold = rising_edges(columns, "gate1", threshold)
        channel_threshold = rising_edges(columns, f"gate{channel}", threshold)

        untrimmed = edge_pair_skew(reference_50, channel_50, channel, taken[0] if taken else frozen)
        signed = edge_pair_skew(reference_50, channel_50, channel, finish)
        at_threshold = edge_pair_skew(reference_threshold, channel_threshold, channel, finish)
        code = code_at(columns, channel, half, time[-1])
        sequence = [code_at(columns, channel, half, edge) for edge in taken] + [code]
        dither = first_dither(sequence)
        if dither is not None:
            result[f"dither_decision{channel}"] = dither
        decisions.append(dither)
        result[f"decisions{channel}"] = len(taken)

        result[f"untrimmed_skew{channel}_ps"] = untrimmed
        result[f"residual{channel}_signed_ps"] = signed
        result[f"residual{channel}_threshold_ps"] = at_threshold
        result[f"code{channel}"] = code
        residuals.append((signed, at_threshold))

    if not residuals:
        raise measure.MeasureError("no channel was trimmed")

    worst_signed = measure.worst_magnitude([signed for signed, _ in residuals])
    worst_threshold = measure.worst_magnitude([threshold_skew for _, threshold_skew in residuals])
    result["residual_ps"] = abs(worst_signed)
    result["residual_signed_ps"] = worst_signed
    result["residual_threshold_ps"] = abs(worst_threshold)
    result["threshold_gap_ps"] = max(abs(signed - threshold_skew) for signed, threshold_skew in residuals)
    result["out_of_range"] = int(columns["v(out_of_range)"][-1] > half)
    # A channel that froze on a rail, or after the last decision without a dither,
    # gives no convergence figure, so the row fails on it.
    if None not in decisions:
        result["dither_decision"] = max(decisions)

    # supply power over the trim, whole frames from the first decision to done
    frames = int((done - trim_from) / FRAME)
    if frames < 1:
        raise measure.MeasureError("trim shorter than a frame")
    power_to = trim_from + frames * FRAME
    result["power_mw"] = -measure.average(time, columns["i(Vdd)"], trim_from, power_to) * vdd * 1e3
    # the bench current and the ibias pin's level over the same frames
    result["ibias_ua"] = measure.average(time, columns["i(Vibias)"], trim_from, power_to) * 1e6
    result["ibias_pin_v"] = measure.average(time, columns["v(ibias)"], trim_from, power_to)

    # latency from mckd to each sense line on the last frame
    mckd_edges = rising_edges(columns, "xtop.mckd", half)
    latencies = []
    for channel in (1, 2, 3, 4):
        sense_time = last_edge_before(rising_edges(columns, f"sense{channel}", half), finish)
        latencies.append((sense_time - last_edge_before(mckd_edges, sense_time)) * 1e12)
    result["latency_min_ps"] = min(latencies)
    result["latency_max_ps"] = max(latencies)
    return result


def decision_figures(columns, vdd, mask):
    """Cs_a - Cs_b of each whole decision at its strobe, and the steps of the first one's frames.

    The detector takes each engine level on the fck rise after the pin has changed, so a
    window opens on the fck rise after rst falls and the strobe comes on the fck rise after
    stb rises. Each step is the change of Cs_a - Cs_b from one frame's fck rise to the next;
    charge that is still in the pump at an fck rise counts in the next frame.
    """
    if sum(mask) != 1:
        raise measure.MeasureError("a run of decisions takes one channel")
    channel = CHANNELS[mask.index(True)]
    time = columns["time"]
    half = 0.5 * vdd
    clock = rising_edges(columns, "fck", half)
    opens = measure.crossings(time, columns["v(rst)"], half, "fall")
    strobes = measure.crossings(time, columns["v(stb)"], half, "rise")
    difference = [a - b for a, b in zip(columns["v(xtop.xdetector.ca)"], columns["v(xtop.xdetector.cb)"])]

    def at(when):
        return measure.value_at(time, difference, when) * 1e3

    def next_edge(after):
        later = [edge for edge in clock if edge > after]
        if not later:
            raise measure.MeasureError(f"no fck rise after {after}")
        return later[0]

    result = {}
    count = 0
    for strobe_pin in strobes:
        window_pins = [edge for edge in opens if edge < strobe_pin]
        if not window_pins:
            continue
        strobe = next_edge(strobe_pin)
        window = next_edge(window_pins[-1])
        edges = [edge for edge in clock if window <= edge <= strobe]
        if len(edges) != WINDOW_FRAMES + 1:
            raise measure.MeasureError(f"{len(edges) - 1} frames between the window's start and its strobe")
        count += 1
        result[f"cs_diff_d{count}_mv"] = at(strobe)
        result[f"code_d{count}"] = code_at(columns, channel, half, strobe)
        if count == 1:
            for frame in range(1, WINDOW_FRAMES + 1):
                result[f"step{frame}_mv"] = at(edges[frame]) - at(edges[frame - 1])
    if not count:
        raise measure.MeasureError("no whole decision in the run")
    result["decisions"] = count
    return result


def main(argv):
    skews, mask, codes, power_down_ns, macro, stop_ns, sources = parse_arguments(argv)
    env = environment(sources)
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    engine = os.path.join(work, "trim_engine.vvp")
    top = ["-s", macro["engine_top"]] if macro["engine_top"] else []
    subprocess.run(["iverilog", "-g2012"] + top + ["-o", engine]
                   + [os.path.join(ROOT, source) for source in macro["sources"]], check=True)

    deck = os.path.join(work, "trim.sp")
    write_deck(deck, env, skews, mask, codes, engine, power_down_ns, macro, stop_ns, sources)
    with open(os.path.join(work, "trim.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.exit(f"trim: ngspice exited with {run.returncode}, see {work}/trim.log")
    with open(os.path.join(work, "trim.log")) as log:
        text = log.read()
    # a transient that failed still lets the control section write its data
    faults = log_faults(text)
    if faults:
        sys.exit(f"trim: ngspice reported '{faults[0]}', see {work}/trim.log")

    try:
        columns = measure.read_wrdata(os.path.join(work, "trim.txt"))
        result = decision_figures(columns, vdd, mask) if stop_ns else figures(columns, vdd, mask)
    except measure.MeasureError as error:
        sys.exit(f"trim: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
