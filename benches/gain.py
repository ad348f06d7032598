#!/usr/bin/env python3
# ==============================================================================
# gain.py   Held-state and rotating gain of vitora
# ==============================================================================
"""Held-state gains on vitora_core and the rotating gain of vitora.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VDDL and SIGNOFF_POLARITY describe the run.
"""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import held  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import ngspice  # noqa: E402

PERIOD = 1 / 64e3
IMBALANCE = 0.016
EXCITATION = 2.5
REVERSAL_EDGE = 0.2e-6

# Rising clock edges are numbered from 1 at PERIOD/2. The first window opens
# once the bias, the polarity load at edge 3 and two clocks of settling are
# over; the second opens two periods after the reversal.
FIRST_WINDOW_EDGE = 5
WINDOW_PERIODS = 16
GAP_PERIODS = 2


def edge(number, shift=0):
    return PERIOD / 2 + (number - 1 + shift) * PERIOD


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------


KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def compile_sequencer(root, folder):
    """The sequencer RTL for the co-simulation, as seq_cosim.vvp in the run folder."""
    sources = [os.path.join(root, "benches", "logic", "seq_cosim.sv"),
               os.path.join(root, "rtl", "vitora_seq.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "seq_cosim.vvp")]
                            + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed on the sequencer:\n{result.stderr}")


# ------------------------------------------------------------------------------
# Rotating transient on vitora
# ------------------------------------------------------------------------------


def windows(late=0):
    """The +40 mV window, the -40 mV window opened late periods later, the reversal."""
    first = (edge(FIRST_WINDOW_EDGE), edge(FIRST_WINDOW_EDGE + WINDOW_PERIODS))
    reversal = edge(FIRST_WINDOW_EDGE + WINDOW_PERIODS)
    start = FIRST_WINDOW_EDGE + WINDOW_PERIODS + GAP_PERIODS
    second = (edge(start, late), edge(start + WINDOW_PERIODS, late))
    return first, second, reversal


def clock_source(vddl):
    """64 kHz clock with 2 ns edges, rising first at PERIOD / 2."""
    return (f"Vclk clk_src 0 pulse(0 {vddl} {PERIOD / 2 - 1e-9:.9g} 2n 2n "
            f"{PERIOD / 2 - 2e-9:.9g} {PERIOD:.9g})")


def rotating_deck(polarity, vddl, stop, data, option=""):
    _, _, reversal = windows()
    lines = ngspice.own_cells([
        "* rotating gain of vitora",
        ngspice.signoff_includes(),
        f".include {os.path.join(os.environ['PDK_ROOT'], KIT_CELLS)}",
        ".include benches/bridge.inc",
        ".include benches/seq_cosim.inc",
        ".include spice/vitora_core.sp",
        ".include spice/vitora.sp",
        ".option klu",
        option,
        "",
        "* supplies ramp from zero, so the run needs no operating point",
        "Vdda vdda 0 pwl(0 0 1u {vdd})",
        "Vddl vddl 0 pwl(0 0 1u {vddl})",
        "",
        "* bridge excitation, reversed on a clock edge",
        f"Vexp exc_p 0 pwl(0 0 1u {EXCITATION} {reversal:.9g} {EXCITATION} "
        f"{reversal + REVERSAL_EDGE:.9g} 0)",
        f"Vexn exc_n 0 pwl(0 0 {reversal:.9g} 0 {reversal + REVERSAL_EDGE:.9g} {EXCITATION})",
        f"Xbridge exc_p exc_n inp inn 0 bench_bridge x={IMBALANCE}",
        "",
        "* logic pins through kit buffers",
        clock_source(vddl),
        f"Ven en_src 0 pwl(0 0 3u 0 3.002u {vddl})",
        f"Vpol pol_src 0 {vddl if polarity else 0}",
        "Vtest test_src 0 0",
        "Vstrobe strobe_src 0 0",
        "Xbclk clk clk_src vddl 0 sg13g2_buf_1",
        "Xben en en_src vddl 0 sg13g2_buf_1",
        "Xbpol pol pol_src vddl 0 sg13g2_buf_1",
        "Xbtest test test_src vddl 0 sg13g2_buf_1",
        "Xbstrobe strobe strobe_src vddl 0 sg13g2_buf_1",
        "",
        "XCp outp 0 cap_cmim w=36.5u l=36.5u",
        "XCn outn 0 cap_cmim w=36.5u l=36.5u",
        "Xdut inp inn outp outn clk en pol test strobe vdda vddl 0 vitora",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set xtrtol=7",
        "save v(outp) v(outn) v(inp) v(inn) i(vdda) " + " ".join(f"v(xdut.c_{k})" for k in range(8)),
        f"tran 1u {stop:.9g} 0 1u uic",
        "let vo = v(outp) - v(outn)",
        "let vi = v(inp) - v(inn)",
        "let idd = 0 - vdda#branch",
        f"wrdata {data} vo vi idd " + " ".join(f"v(xdut.c_{k})" for k in range(8)),
        ".endc",
        ".end",
        "",
    ])
    return "\n".join(lines)


def rotating(data, vddl, late=0):
    names = ["vo", "vi", "idd"] + [f"c{k}" for k in range(8)]
    wave = measure.read_wrdata(data, names)
    t = wave["time"]
    first, second, _ = windows(late)
    out_p = measure.window_average(t, wave["vo"], *first)
    in_p = measure.window_average(t, wave["vi"], *first)
    out_n = measure.window_average(t, wave["vo"], *second)
    in_n = measure.window_average(t, wave["vi"], *second)
    idd = (measure.window_average(t, wave["idd"], *first)
           + measure.window_average(t, wave["idd"], *second)) / 2
    gain = measure.slope(out_p, in_p, out_n, in_n)

    lines = [wave[f"c{k}"] for k in range(8)]
    states = []
    signs = []
    for start, stop in (first, second):
        edges = [start + n * PERIOD for n in range(WINDOW_PERIODS + 1)]
        edges[-1] = stop
        states.append(measure.held_states(t, lines, edges, vddl / 2))
        signs += measure.rotation_signs(t, wave["vo"], edges)
    errors = sum(measure.rotation_errors(part) for part in states)
    return {"gain": gain, "out_p": out_p, "in_p": in_p, "in_n": in_n, "idd": idd,
            "rotation_errors": errors, "signs": signs}


def report(held_values, data, vddl, polarity, extracted=False, model=None):
    """The figures of one gain run, as printed lines.

    model, when given, returns the model's gain between the two window
    inputs of this run.
    """
    expected = -7.0 if polarity else 7.0
    result = rotating(data, vddl)
    late = rotating(data, vddl, 1)
    gain = result["gain"]
    error = measure.error_pct(gain, expected)
    lines = []
    if held_values is not None:
        lines += held.report(held_values, expected)
        lines.append(f"held_vs_rot_pct = {measure.error_pct(held.mean(held_values), gain):.5f}")
    lines += [f"rotating_gain = {gain:.7f}",
              f"late_window_diff_pct = {measure.error_pct(late['gain'], gain):.5f}",
              f"gain_err_pct = {error:.5f}"]
    if extracted:
        lines.append(f"extracted_err_pct = {error:.5f}")
    if model is not None:
        model_gain = model(result["in_p"], result["in_n"])
        lines += [f"model_gain = {model_gain:.7f}",
                  f"model_err_pct = {measure.error_pct(model_gain, gain):.5f}"]
    lines += [f"idd_ua = {result['idd'] * 1e6:.2f}",
              f"offset_uv = {measure.offset_uv(result['out_p'], result['in_p'], gain):.2f}",
              f"rotation_errors = {result['rotation_errors']}"]
    lines += [f"rotation_sign_{number} = {sign}" for number, sign in enumerate(result["signs"], 1)]
    wrong = measure.wrong_signs(result["signs"], 1 if expected > 0 else -1)
    lines.append(f"wrong_sign_rotations = {wrong}")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--slice", type=float, default=0,
                        help="only time a transient of this many seconds")
    parser.add_argument("--rotating", action="store_true",
                        help="only the rotating transient, without the held states")
    args = parser.parse_args(argv)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    vddl = float(os.environ["SIGNOFF_VDDL"])
    ngspice.write_spiceinit(folder, root)

    try:
        compile_sequencer(root, folder)
        polarity = measure.polarity(os.environ.get("SIGNOFF_POLARITY", "0"))
        if args.slice:
            data = os.path.join(folder, "slice.data")
            _, cpu = ngspice.run(folder, "slice", rotating_deck(polarity, vddl, args.slice, data))
            print(ngspice.source_line(ngspice.extracted_cells(os.environ["SIGNOFF_NETLIST"])))
            print(f"slice_cpu_s = {cpu:.1f}")
            return 0

        held_values, held_cpu, held_repeats = None, 0.0, 0
        if not args.rotating:
            transfers, held_cpu, held_repeats = held.run(folder, polarity)
            held_values = [gain for gain, _ in transfers]

        # The run goes one period past the second window, so that the gain
        # can be taken again with that window one period further from the
        # reversal.
        _, second, _ = windows(1)
        data = os.path.join(folder, "rotating.data")
        _, cpu, repeats = ngspice.run_transient(
            folder, "rotating",
            lambda option: rotating_deck(polarity, vddl, second[1] + 0.5e-6, data, option))
        cells = ngspice.extracted_cells(os.environ["SIGNOFF_NETLIST"])
        extracted = ngspice.extracted_ring(cells)
        source = ngspice.source_line(cells)

        # the model, with parameters from the held states of this run
        run_model = None
        if held_values is not None:
            params = os.path.join(folder, "model.params")
            model.write_parameters(params, model.parameters(os.path.join(folder, "held.data")),
                                   polarity)

            def run_model(in_high, in_low):
                return model.model_gain(root, folder, params, polarity, in_high, in_low)
        lines = report(held_values, data, vddl, polarity, extracted, run_model)
    except measure.MeasureError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1

    print(source + ", for every figure but model_gain and model_err_pct, "
          "which come from the model")
    print("\n".join(lines))
    print(f"held_repeats = {held_repeats}")
    print(f"rotating_repeats = {repeats}")
    print(f"held_cpu_s = {held_cpu:.0f}")
    print(f"rotating_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
