#!/usr/bin/env python3
# ==============================================================================
# noise.py   Input-referred noise estimate of vitora_core
# ==============================================================================
"""Input-referred noise of vitora_core held in one state, from ngspice .noise.

ngspice has no periodic noise analysis, so the ring does not rotate here:
the figures are an estimate on a held state at typical, with the bench
bridge at the input and the 2 pF loads.
"""

import argparse
import os
import re
import sys

import records
from records import measure

import crossing
import ngspice

DECK = os.path.join(records.ROOT, "benches", "noise.sp")
CORNER = "typical"
BAND = (0.1, 1e3)
SPOTS = (1.0, 1e3)
EXPECTED_GAIN = 7.0

# name, held state, bridge imbalance (0.016 gives +40 mV)
CASES = [
    ("state0_0mv",  0, 0.0),
    ("state1_0mv",  1, 0.0),
    ("state0_40mv", 0, 0.016),
]

# Switch type and the offset of its state line, as in the bench's core wiring
SWITCHES = {"f1": 0, "sp": 0, "s1": 3, "s2": 4, "f2": 7, "sn": 7}

# Operating point sanity windows. The bias resistor carries the 10 uA design
# current at about 0.146 V, and a bias that never started draws almost no
# supply current.
IDD_UA = (150.0, 450.0)
BIAS_NSRC_V = (0.07, 0.3)
OUT_CM_V = (0.9, 1.6)
GAIN_TOLERANCE = 0.001

# contribution groups, by instance path
GROUPS = [
    ("bridge", ".xbridge."),
    ("ring", ".xdut.xring."),
    ("opamps", ".xdut.xop"),
    ("bias", ".xdut.xbias."),
    ("polmux", ".xdut.xpol."),
    ("drivers", ".xdut.xd_"),
]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def deck(state, imbalance, header, path=DECK):
    """The noise deck with the corner's header, the held state and the imbalance."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for name, value in (("state", state), ("imbalance", imbalance)):
        pattern = re.compile(rf"^\.param {name}\s*=\s*0$")
        found = [number for number, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise measure.MeasureError(f"{path} has {len(found)} lines '.param {name} = 0'")
        lines[found[0]] = f".param {name} = {value}"
    return "\n".join([lines[0], header] + lines[1:]) + "\n"


def header(netlist):
    process, temp, vdd, vddl, passives = records.corners()[CORNER]
    lines = crossing.corner(process, temp, vdd, vddl, passives, crossing.spice_options(records.ROOT))
    return "\n".join(lines + [f".include {netlist}"])


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------


def spectrum(text):
    """Frequencies and input- and output-referred densities of the printed table."""
    rows = re.findall(rf"^\d+\s+({measure.NUMBER})\s+({measure.NUMBER})\s+({measure.NUMBER})\s*$",
                      text, re.M)
    if len(rows) < 2:
        raise measure.MeasureError("no noise spectrum printed")
    frequencies, inputs, outputs = ([float(row[k]) for row in rows] for k in range(3))
    return frequencies, inputs, outputs


def contributions(text):
    """Output-referred rms of each noise generator over the band.

    ngspice prints a total for each device and one line for each of its
    generators, whose names extend the device's. Only the generators are kept.
    """
    found = dict((name, float(value)) for name, value in
                 re.findall(rf"^onoise_total_(.+?) = ({measure.NUMBER})\s*$", text, re.M))
    if not found:
        raise measure.MeasureError("no noise contributions printed")
    totals = {name[:position] for name in found
              for position, character in enumerate(name) if character in "_ "}
    return {name: value for name, value in found.items() if name not in totals}


def grouped(generators):
    """Root sum of squares of the generators in each group, and of the rest."""
    power = {name: 0.0 for name, _ in GROUPS}
    power["other"] = 0.0
    for name, value in generators.items():
        path = "." + name.split(".", 1)[-1] if name.startswith("n.") else "." + name
        group = next((group for group, part in GROUPS if part in path), "other")
        power[group] += value * value
    return {name: value ** 0.5 for name, value in power.items()}


def ring_rppd(generators):
    """Output rms of the ring's rppd units, which must make noise."""
    power = sum(value * value for name, value in generators.items()
                if ".xdut.xring." in "." + name and ".nr1" in name)
    return power ** 0.5


def expected_gates(state):
    return {f"{kind}_g{(state + offset) % 8}" for kind, offset in SWITCHES.items()}


def check_operating_point(figures, state, vdd):
    """Problems with the operating point: ring state, bias and output level."""
    problems = []
    closed = expected_gates(state)
    for kind in SWITCHES:
        for node in range(8):
            gate = f"{kind}_g{node}"
            level = figures.get(f"gate_{gate}")
            if level is None:
                problems.append(f"gate {gate} not printed")
            elif gate in closed and level < 0.9 * vdd:
                problems.append(f"gate {gate} at {level:.3g} V, should be closed")
            elif gate not in closed and level > 0.1 * vdd:
                problems.append(f"gate {gate} at {level:.3g} V, should be open")
    for name, (low, high) in (("idd_ua", IDD_UA), ("bias_nsrc_v", BIAS_NSRC_V),
                              ("out_cm_v", OUT_CM_V)):
        value = figures.get(name)
        if value is None or not low <= value <= high:
            problems.append(f"{name} = {value} outside {low} to {high}")
    return problems


def read_case(text, state, vdd):
    """Figures of one run; raises MeasureError on a bad operating point."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({measure.NUMBER})\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    problems = check_operating_point(figures, state, vdd)
    if problems:
        raise measure.MeasureError("operating point: " + "; ".join(problems[:6]))

    frequencies, inputs, outputs = spectrum(text)
    gain = outputs[0] / inputs[0]
    if abs(gain / EXPECTED_GAIN - 1) > GAIN_TOLERANCE:
        raise measure.MeasureError(f"gain from the input to the output is {gain:.5f}, not 7")
    if abs(frequencies[0] / BAND[0] - 1) > 1e-6 or abs(frequencies[-1] / BAND[1] - 1) > 1e-6:
        raise measure.MeasureError(f"spectrum runs from {frequencies[0]} to {frequencies[-1]} Hz")
    generators = contributions(text)
    groups = grouped(generators)
    output_total = measure.integrated_noise(frequencies, outputs)
    summed = sum(value * value for value in generators.values()) ** 0.5
    if abs(summed / output_total - 1) > 0.01:
        raise measure.MeasureError(f"contributions sum to {summed:.4g} V, total {output_total:.4g} V")
    rppd = ring_rppd(generators)
    if not rppd > 0 or not groups["bridge"] > 0:
        raise measure.MeasureError("the rppd units of the ring or the bridge make no noise")
    return {"gain": gain, "idd_ua": figures["idd_ua"],
            "frequencies": frequencies, "inputs": inputs,
            "input_uv": measure.integrated_noise(frequencies, inputs) * 1e6,
            "ngspice_input_uv": figures.get("inoise_total", float("nan")) * 1e6,
            "spots": [measure.spot_density(frequencies, inputs, at) * 1e9 for at in SPOTS],
            "groups_uv": {name: value / gain * 1e6 for name, value in groups.items()},
            "ring_rppd_uv": rppd / gain * 1e6}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def run(case, out):
    name, state, imbalance = case
    folder = os.path.join(out, name)
    process, temp, vdd, vddl, passives = records.corners()[CORNER]
    environment = records.prepare(folder, process, temp, vdd, vddl, passives)
    ngspice.write_spiceinit(folder, records.ROOT)
    try:
        text, _ = ngspice.run(folder, "noise",
                              deck(state, imbalance, header(environment["SIGNOFF_NETLIST"])))
        return name, read_case(text, state, vdd), ""
    except measure.MeasureError as error:
        return name, None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(records.OUT, "noise"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    args.out = os.path.abspath(args.out)

    commit = records.commit()
    results = records.run_all([lambda case=case: run(case, args.out) for case in CASES], args.jobs)

    print(f"Input-referred noise of vitora_core, {records.conditions(*records.corners()[CORNER])}, "
          f"commit {commit}")
    print("source: ESTIMATE from ngspice .noise on the schematic vitora_core held in one state, "
          "with the bench bridge at the input and 2 pF loads. ngspice has no periodic noise "
          "analysis, so the rotation of the ring is not in these figures.")
    rows, failed = [], []
    for name, result, error in results:
        if result is None:
            failed.append(name)
            print(f"{name}: FAILED: {error}")
            continue
        groups = result["groups_uv"]
        print(f"{name}: operating point checked (ring state, bias, output level), "
              f"idd {result['idd_ua']:.1f} uA, gain {result['gain']:.5f}")
        print(f"  noise_uv_rms_{name} = {result['input_uv']:.3f}")
        print(f"  ngspice_inoise_total_uv_{name} = {result['ngspice_input_uv']:.3f}")
        print(f"  density_1hz_nv_{name} = {result['spots'][0]:.1f}")
        print(f"  density_1khz_nv_{name} = {result['spots'][1]:.2f}")
        for group in [group for group, _ in GROUPS] + ["other"]:
            print(f"  {group}_uv_rms_{name} = {groups[group]:.4f}")
        print(f"  ring_rppd_uv_rms_{name} = {result['ring_rppd_uv']:.4f}")
        rows += [[name, f"{f:.6g}", f"{density * 1e9:.4f}"]
                 for f, density in zip(result["frequencies"], result["inputs"])]

    path = os.path.join(records.OUT, "noise.csv")
    comment = (f"scripts/noise.py (make noise), commit {commit}: input-referred noise density, "
               f"an estimate from ngspice .noise on the schematic vitora_core held in one state "
               f"at {CORNER}, no periodic noise analysis")
    records.write_csv(path, comment, ["case", "frequency_hz", "density_nv_rt_hz"], rows)
    print(f"band {BAND[0]:g} Hz to {BAND[1]:g} Hz; table in {path}")
    if failed:
        print(f"noise: failed in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
