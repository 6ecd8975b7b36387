#!/usr/bin/env python3
# ============================================================================
#  make_pedestal_dac.py    writes cells/pedestal_dac.spice
# ============================================================================
import sys

def mos(name, kind, d, g, s, b, w, l, note, ext=0.5):
    area = w * ext
    perim = 2 * (w + ext)
    def f(x):
        s = ("%.4f" % x).rstrip("0").rstrip(".")
        return s
    nodes = "%-9s %-9s %-9s %-5s" % (d, g, s, b)
    geo = "w=%-5s l=%-5s" % (f(w) + "u", f(l) + "u")
    junc = "as=%sp ad=%sp ps=%su pd=%su" % (f(area), f(area), f(perim), f(perim))
    return "X%-8s %s sg13_hv_%s %s %s  $ %s" % (name, nodes, kind, geo, junc, note)

out = []
p = out.append

p("* ==========================================================================")
p("*  pedestal_dac.spice      7-bit floating rhigh pedestal DAC")
p("* ==========================================================================")
p("* Written by cells/make_pedestal_dac.py; edit the generator, not this file.")
p("")

# ---------------------------------------------------------------- reference
p("* --------------------------------------------------------------------------")
p("*  Reference current loop")
p("* --------------------------------------------------------------------------")
p("* drive and gate are one net in the DAC. They are separate ports so that")
p("* the loop can be opened at the gate of MREF for a stability testbench.")
p(".subckt pedestal_dac_reference vdd vss vref ib drive gate mirror")
p("")
p("* bias from ib")
p(mos("MBD", "nmos", "ib", "ib", "vss", "vss", 10.0, 2.0, "1 uA diode, 0.6 V gate"))
p(mos("MBN", "nmos", "pbias", "ib", "vss", "vss", 1.0, 2.0, "1/10 of MBD, 0.1 uA"))
p(mos("MBP", "pmos", "pbias", "pbias", "vdd", "vdd", 2.0, 4.0, "0.1 uA diode for the tail"))
p("")
p("* amplifier")
p(mos("MTAIL", "pmos", "tail", "pbias", "vdd", "vdd", 2.0, 4.0, "0.1 uA tail, copies MBP"))
p(mos("MINP", "pmos", "fold", "vfrac", "tail", "vdd", 16.0, 8.0, "large for low offset, 0.8 % of step per mV"))
p(mos("MINN", "pmos", "drive", "vr", "tail", "vdd", 16.0, 8.0, "large for low offset, 0.8 % of step per mV"))
p(mos("MLD", "nmos", "fold", "fold", "dega4", "vss", 2.0, 10.0, "long load, degenerated below"))
p(mos("MLO", "nmos", "drive", "fold", "degb4", "vss", 2.0, 10.0, "long load, degenerated below"))
p("* Degeneration cuts the offset of the load pair to a quarter. Longer loads")
p("* did the same but made the matrix factorisation ten times slower.")
for side in "ab":
    for k in range(4):
        a = "deg%s%d" % (side, 4 - k)
        b = "vss" if k == 3 else "deg%s%d" % (side, 3 - k)
        p("XRG%s%d     %-9s %-9s vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop" % (side.upper(), k, a, b))
p("XCC       drive     vss       cap_cmim w=25u l=25u  $ 0.9 pF dominant pole, keeps the mirror pole above UGF")
p("")
p("* current reference")
p(mos("MREF", "nmos", "mirror", "gate", "vr", "vss", 10.0, 2.0, "1 uA follower, 0.75 V gate leaves amplifier headroom"))
for k in range(40):
    a = "vr" if k == 0 else "ref%d" % k
    b = "vss" if k == 39 else "ref%d" % (k + 1)
    p("XRR%-3d    %-8s %-8s vss rhigh w=4u l=8.8u  $ R_ref, 40 string units" % (k, a, b))
p("")
p("* vref divider, one tenth")
nodes = ["vref"] + ["div%d" % k for k in range(1, 9)] + ["vfrac", "vss"]
for k in range(10):
    p("XRD%-3d    %-8s %-8s vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref" % (k, nodes[k], nodes[k + 1]))
p("")
p("* mirror master, 10 units")
for k in range(10):
    p(mos("MPM%d" % k, "pmos", "mirror", "mirror", "vdd", "vdd", 2.0, 40.0, "unit of the 10:1 mirror"))
p(".ends pedestal_dac_reference")
p("")

# ---------------------------------------------------------------- top
p("* --------------------------------------------------------------------------")
p("*  Pedestal DAC")
p("* --------------------------------------------------------------------------")
p("* TAP and BLIND both attach to one string of 120 units.  TAP takes every")
p("* eighth tap (code6 to code3) and BLIND one of the eight taps below code")
p("* 64's (code2 to code0), so TAP - BLIND = (code - 64) steps with 60")
p("* switches.  While search is high BLIND takes the midpoint of the unit above")
p("* its tap, so every trial sits half a step low.")
p(".subckt pedestal_dac vdd vddd vss blind tap vref code0 code1 code2 code3 code4")
p("+ code5 code6 search ib")
p("")
p("* reference loop")
p("Xref      vdd      vss      vref     ib       drive    drive    mirror   pedestal_dac_reference")
p("")
p("* string source and sink")
p(mos("MSRC", "pmos", "t120", "mirror", "vdd", "vdd", 2.0, 40.0, "one master unit, large for source-sink match"))
p(mos("MCPY", "pmos", "nmirror", "mirror", "vdd", "vdd", 2.0, 40.0, "one master unit, feeds the sink mirror"))
p(mos("MSND", "nmos", "nmirror", "nmirror", "vss", "vss", 2.0, 80.0, "long, 0.3 V overdrive, large for source-sink match"))
p(mos("MSNK", "nmos", "t0", "nmirror", "vss", "vss", 2.0, 80.0, "copies MSND, large for source-sink match"))
p("")
p("* resistor string")
p("* Units 57 to 64 are four units each, two in parallel on either side of")
p("* the midpoint, so the half step is exact by construction.")
for k in range(120):
    if 57 <= k <= 64:
        for half, (x, y) in zip("AB", (("t%d" % k, "m%d" % k), ("m%d" % k, "t%d" % (k + 1)))):
            for copy in "12":
                p("XRS%d%s%s   %-8s %-8s vss rhigh w=4u l=8.8u  $ half unit, parallel pair" % (k, half, copy, x, y))
    else:
        p("XRS%-3d    %-8s %-8s vss rhigh w=4u l=8.8u  $ string unit, 3.09 k" % (k, "t%d" % k, "t%d" % (k + 1)))
p("")
p("* input level shifters")
for k in range(7):
    p("XLS%d      vdd      vddd     vss      code%d    c%d_h     c%db_h    level_shifter" % (k, k, k, k))
p("XLSS      vdd      vddd     vss      search   s_h      sb_h     level_shifter")
p("")


def tree(leaves, bits, root, prefix, width, note):
    """Binary switch tree, first bit at the leaves."""
    level_nodes = leaves
    for level, bit in enumerate(bits):
        p("* %s level %d, %s" % (prefix, level, bit))
        upper = []
        for j in range(len(level_nodes) // 2):
            node = root if len(level_nodes) == 2 else "%s%d_%d" % (prefix.lower(), level + 1, j)
            upper.append(node)
            low_gate = "%sb_h" % bit
            high_gate = "%s_h" % bit
            p(mos("%s%d_%dA" % (prefix, level, 2 * j), "nmos", level_nodes[2 * j], low_gate, node, "vss", width, 0.45, note))
            p(mos("%s%d_%dB" % (prefix, level, 2 * j + 1), "nmos", level_nodes[2 * j + 1], high_gate, node, "vss", width, 0.45, note))
        level_nodes = upper


p("* tap selection, TAP drives gates only")
tree(["t%d" % (8 * a) for a in range(16)], ["c3", "c4", "c5", "c6"], "tap", "MT", 0.5, "small, gate load only")
p("")
p("* blind attach")
p("* BLIND carries the source-sink difference (about 2 nA at three sigma)")
p("* through four switches, so these are wide.")
fine = []
for f in range(8):
    fine += ["t%d" % (64 - f), "m%d" % (64 - f)]
tree(fine, ["s", "c0", "c1", "c2"], "blind", "MB", 10.0, "wide, about 2 k, source-sink difference drops < 20 uV")
p(".ends pedestal_dac")

open(sys.argv[1], "w").write("\n".join(out) + "\n")
