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
GUARD_START_NS = 40
GUARD_POINTS = 18

corners = ["0 0"]
for k in range(PERIODS):
    rise = FIRST_RISE_US + PERIOD_US * k
    fall = rise + PERIOD_US // 2
    corners += [f"{rise}u 0", f"{rise + EDGE_NS / 1000:.3f}u {{vddd}}",
                f"{fall}u {{vddd}}", f"{fall + EDGE_NS / 1000:.3f}u 0"]

lines = [
    "* " + "=" * 76,
    "*  nulling_clock.inc       NCLK at 14.28 kHz and the step guard",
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

# Step guard, a simulation aid that drives nothing.  Its PWL corners every
# 10 ns from 40 to 210 ns after each NCLK edge cap the time step where
# clock_phases releases its non-overlap latch, 75 to 159 ns after the edge at
# the corners and crossings.  A longer step there can send a Newton iterate
# non-finite, and ngspice then never recovers.
guard = ["0 0"]
for k in range(PERIODS):
    rise = FIRST_RISE_US + PERIOD_US * k
    for edge in (rise, rise + PERIOD_US // 2):
        for step in range(GUARD_POINTS):
            time_ns = GUARD_START_NS + 10 * step
            guard.append(f"{edge + time_ns / 1000:.3f}u {step % 2}m")
lines += [".subckt step_guard vss", "Vguard guard vss pwl("]
for k in range(0, len(guard), 8):
    lines.append("+ " + " ".join(guard[k:k + 8]))
lines += ["+ )", "Rguard guard vss 1meg", ".ends step_guard", ""]

with open(sys.argv[1], "w") as out:
    out.write("\n".join(lines))
