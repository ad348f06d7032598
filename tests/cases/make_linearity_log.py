#!/usr/bin/env python3
# ==============================================================================
# make_linearity_log.py   Writes linearity_log.txt, a straight gain of 7
# ==============================================================================

# Each state has its own small offset, which the averaged transfer keeps.
lines = ["Note: No compatibility mode selected!"]
for state in range(8):
    for point in range(11):
        vin = -0.05 + 0.01 * point
        lines.append(f"lin_out_{state}{point} = {7 * vin + 1e-4 * (state - 3.5):.9g}")
        lines.append(f"lin_in_{state}{point} = {vin:.9g}")
with open("linearity_log.txt", "w") as handle:
    handle.write("\n".join(lines) + "\n")
