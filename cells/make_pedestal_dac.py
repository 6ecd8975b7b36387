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

# ---------------------------------------------------------------- shifter
p("* --------------------------------------------------------------------------")
p("*  Level shifter, vddd to vdd")
p("* --------------------------------------------------------------------------")
p(".subckt pedestal_dac_shifter vdd vddd vss in out outb")
p("")
p("* input inverter")
p(mos("MIN", "nmos", "inb", "in", "vss", "vss", 0.5, 0.45, "minimum, drives two gates"))
p(mos("MIP", "pmos", "inb", "in", "vddd", "vddd", 1.0, 0.4, "1.08 V supply at ss needs the width"))
p("")
p("* cross-coupled latch")
p(mos("MNA", "nmos", "outb", "in", "vss", "vss", 2.0, 0.45, "must overpower MPA with 1.08 V gate drive"))
p(mos("MNB", "nmos", "out", "inb", "vss", "vss", 2.0, 0.45, "must overpower MPB with 1.08 V gate drive"))
p(mos("MPA", "pmos", "outb", "out", "vdd", "vdd", 0.5, 4.0, "weak pull-up, long to lose the fight"))
p(mos("MPB", "pmos", "out", "outb", "vdd", "vdd", 0.5, 4.0, "weak pull-up, long to lose the fight"))
p(".ends pedestal_dac_shifter")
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
p(".subckt pedestal_dac vdd vddd vss blind tap vref code0 code1 code2 code3 code4")
p("+ code5 code6 search ib")
p("")
p("* reference loop")
p("Xref      vdd      vss      vref     ib       drive    drive    mirror   pedestal_dac_reference")
p("")
p("* string source and sink")
p(mos("MSRC", "pmos", "t128", "mirror", "vdd", "vdd", 2.0, 40.0, "one master unit, large for source-sink match"))
p(mos("MCPY", "pmos", "nmirror", "mirror", "vdd", "vdd", 2.0, 40.0, "one master unit, feeds the sink mirror"))
p(mos("MSND", "nmos", "nmirror", "nmirror", "vss", "vss", 2.0, 80.0, "long, 0.3 V overdrive, large for source-sink match"))
p(mos("MSNK", "nmos", "t0", "nmirror", "vss", "vss", 2.0, 80.0, "copies MSND, large for source-sink match"))
p("")
p("* resistor string")
p("* The unit from t64 to t65 is four units, two in parallel on each side of m64,")
p("* so the half step at m64 is exact by construction.")
for k in range(128):
    if k == 64:
        p("XRS64A    t64      m64      vss rhigh w=4u l=8.8u  $ half unit, parallel pair")
        p("XRS64B    t64      m64      vss rhigh w=4u l=8.8u  $ half unit, parallel pair")
        p("XRS64C    m64      t65      vss rhigh w=4u l=8.8u  $ half unit, parallel pair")
        p("XRS64D    m64      t65      vss rhigh w=4u l=8.8u  $ half unit, parallel pair")
    else:
        p("XRS%-3d    %-8s %-8s vss rhigh w=4u l=8.8u  $ string unit, 3.09 k" % (k, "t%d" % k, "t%d" % (k + 1)))
p("")
p("* blind connection")
p(mos("MBL", "nmos", "blind", "searchb_h", "t64", "vss", 10.0, 0.45, "wide, source-sink difference drops < 10 uV"))
p(mos("MBH", "nmos", "blind", "search_h", "m64", "vss", 10.0, 0.45, "wide, source-sink difference drops < 10 uV"))
p("")
p("* input level shifters")
for k in range(7):
    p("XLS%d      vdd      vddd     vss      code%d    c%d_h     c%db_h    pedestal_dac_shifter" % (k, k, k, k))
p("XLSS      vdd      vddd     vss      search   search_h searchb_h pedestal_dac_shifter")
p("")
p("* tap selection tree")
prev = ["t%d" % k for k in range(128)]
for level in range(7):
    p("* level %d, code%d" % (level, level))
    nxt = []
    for j in range(len(prev) // 2):
        node = "tap" if level == 6 else "s%d_%d" % (level + 1, j)
        nxt.append(node)
        p(mos("MT%d_%dA" % (level, 2 * j), "nmos", prev[2 * j], "c%db_h" % level, node, "vss", 0.5, 0.45, "small, gate load only"))
        p(mos("MT%d_%dB" % (level, 2 * j + 1), "nmos", prev[2 * j + 1], "c%d_h" % level, node, "vss", 0.5, 0.45, "small, gate load only"))
    prev = nxt
p(".ends pedestal_dac")

open(sys.argv[1], "w").write("\n".join(out) + "\n")
