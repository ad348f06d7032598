#!/usr/bin/env python3
# ==============================================================================
# saturation.py   Op-amp cascode and mirror saturation margins
# ==============================================================================
"""vds - vdsat of the op-amp's cascodes, mirrors, tail and output sink.

The op-amp is fed from vitora_bias and closed as a follower into the
8.75 kohm differential load at 0 and +-20 uA output current. Device probes
exist only in the schematic, so this is a schematic figure; the DC gain row
of the drawn op-amp guards it on the extraction.
"""

import argparse
import math
import os
import re
import sys

import records
from records import measure

import ngspice

CORNERS = ("slow", "fast")
MARGIN_V = 0.1

# device, channel type
DEVICES = [
    ("XPC1", "p"), ("XPC2", "p"), ("XPM1", "p"), ("XPM2", "p"), ("XPT", "p"),
    ("XNC1", "n"), ("XNC2", "n"), ("XN1", "n"), ("XN2", "n"), ("XNO", "n"),
]

# case, input level (V); the follower's output carries (level - vcm)/8.75 kohm
VCM = 1.25
CASES = [("sink_20ua", VCM - 0.175), ("zero", VCM), ("source_20ua", VCM + 0.175)]

PROBE = re.compile(rf"^\s*@n\.x(\w+)\.(x\w+)\.nsg13_hv_[np]mos\[(vds|vdss)\]\s*=\s*({measure.NUMBER})\s*$",
                   re.M | re.I)

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def deck(header, netlist):
    """Operating point of one follower per case, every probe printed."""
    lines = ["* vitora_opamp saturation margins", f".include {header}", f".include {netlist}",
             "VDD  vdda 0 {vdd}", ""]
    for case, level in CASES:
        lines += [f"XB{case}  vdda 0 ib{case} spare{case} vdda 0 vitora_bias",
                  f"XL{case}  spare{case} spare{case} vdda vdda sg13_hv_pmos w=5u l=2u m=2",
                  f"X{case}   in{case} out{case} out{case} ib{case} vdda 0 vitora_opamp",
                  f"VI{case}  in{case} 0 {level}",
                  f"XR{case}  out{case} load 0 rppd w=1u l=33.6u", ""]
    lines += [f"VLD  load 0 {VCM}", "", ".control", "op"]
    for case, _ in CASES:
        for device, kind in DEVICES:
            probe = f"@n.x{case}.{device.lower()}.nsg13_hv_{kind}mos"
            lines.append(f"print {probe}[vds] {probe}[vdss]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------


def margins(text):
    """{(case, device): (vds, vdsat, margin)} in volts, from the printed probes.

    Both figures are taken as magnitudes, since the PMOS probes may print
    either sign. Every case and device must be there, and finite.
    """
    found = {}
    for case, device, name, value in PROBE.findall(text):
        found[(case.lower(), device.upper(), name.lower())] = float(value)
    result = {}
    for case, _ in CASES:
        for device, _ in DEVICES:
            vds = found.get((case, device, "vds"))
            vdsat = found.get((case, device, "vdss"))
            if vds is None or vdsat is None:
                raise measure.MeasureError(f"no vds or vdsat printed for {device} in case {case}")
            if not (math.isfinite(vds) and math.isfinite(vdsat)):
                raise measure.MeasureError(f"{device} in case {case}: vds {vds}, vdsat {vdsat}")
            result[(case, device)] = (abs(vds), abs(vdsat), abs(vds) - abs(vdsat))
    return result


def worst(table):
    """The smallest margin and where it is, over every case and device."""
    if not table:
        raise measure.MeasureError("no margins")
    where = min(table, key=lambda key: table[key][2])
    return table[where][2], where


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def run(corner, out):
    folder = os.path.join(out, corner)
    conditions = records.corners()[corner]
    environment = records.prepare(folder, *conditions)
    ngspice.write_spiceinit(folder, records.ROOT)
    text, cpu = ngspice.run(folder, "saturation",
                            deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]))
    return margins(text), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(records.OUT, "saturation"))
    parser.add_argument("--csv", default=os.path.join(records.ROOT, "doc", "records",
                                                      "opamp_saturation.csv"))
    args = parser.parse_args(argv)

    rows = []
    short = []
    for corner in CORNERS:
        try:
            table, cpu = run(corner, args.out)
        except measure.MeasureError as error:
            print(f"saturation: {corner}: {error}", file=sys.stderr)
            return 1
        for (case, device), (vds, vdsat, margin) in table.items():
            rows.append([corner, case, device, f"{vds:.4f}", f"{vdsat:.4f}", f"{margin:.4f}"])
            if margin < MARGIN_V:
                short.append(f"{corner} {case} {device} {margin:.3f} V")
        for device, _ in DEVICES:
            least = min(table[(case, device)][2] for case, _ in CASES)
            print(f"{corner:5s} {device:5s} vds - vdsat = {least:.3f} V")
        margin, (case, device) = worst(table)
        print(f"{corner}: worst {margin:.3f} V ({device}, case {case}), {cpu:.1f} s of CPU")

    comment = (f"Generated by scripts/saturation.py (make saturation), commit {records.commit()}: "
               f"vds - vdsat of vitora_opamp fed from vitora_bias, schematic operating points")
    records.write_csv(args.csv, comment,
                      ["corner", "case", "device", "vds_v", "vdsat_v", "margin_v"], rows)
    if short:
        print(f"saturation: under {MARGIN_V} V: " + ", ".join(short), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
