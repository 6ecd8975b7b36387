#!/usr/bin/env python3
# ============================================================================
#  make_clock.py           writes benches/nulling_clock.inc
# ============================================================================
"""NCLK as a PWL with every corner written out.

ngspice 45's PULSE source stopped the channel transient at a rising edge
(455 us of a 70 us period) at every corner, and the same edges written as
PWL corners pass, so the benches use this file.
"""

import sys

PERIOD_US = 70
FIRST_RISE_US = 35
EDGE_NS = 5
PERIODS = 200

corners = ["0 0"]
for k in range(PERIODS):
    rise = FIRST_RISE_US + PERIOD_US * k
    fall = rise + PERIOD_US // 2
    corners += [f"{rise}u 0", f"{rise + EDGE_NS / 1000:.3f}u {{vddd}}",
                f"{fall}u {{vddd}}", f"{fall + EDGE_NS / 1000:.3f}u 0"]

lines = [
    "* " + "=" * 76,
    "*  nulling_clock.inc       NCLK, 14.28 kHz, 5 ns edges, through 200 ohm",
    "* " + "=" * 76,
    "* Written by benches/make_clock.py; edit the generator, not this file.",
    f"* {PERIODS} periods of {PERIOD_US} us, first rising edge at {FIRST_RISE_US} us.",
    "",
    ".subckt nulling_clock nclk vss",
    "Vclk  nclk_source vss pwl(",
]
for k in range(0, len(corners), 8):
    lines.append("+ " + " ".join(corners[k:k + 8]))
lines += ["+ )", "Rclk  nclk_source nclk 200", ".ends nulling_clock", ""]

with open(sys.argv[1], "w") as out:
    out.write("\n".join(lines))
