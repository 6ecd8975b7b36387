* ==========================================================================
*  trim_comparator.spice   Preamplified StrongARM trim comparator
* ==========================================================================
* Wire loads are estimated at 0.1 fF per um of route, from the floorplan
* distance given beside each capacitor.

* --------------------------------------------------------------------------
*  Trim comparator
* --------------------------------------------------------------------------
.subckt trim_comparator vdd vddd vss inp inn en strobe out ib

* logic inputs
XLSE      vdd      vddd     vss      en       en_h     enb_h    level_shifter
XLSS      vdd      vddd     vss      strobe   clk_h    clkb_h   level_shifter

* switched bias
* The ib current still flows into MBD while disabled. Only the mirror gate
* is pulled low, so the bias block sees no change of load.
XMBD      ib       ib       vss      vss   sg13_hv_nmos w=10u   l=2u    as=5p ad=5p ps=21u pd=21u  $ 1 uA diode, 0.6 V gate
XMBON     nbias    en_h     ib       vss   sg13_hv_nmos w=1u    l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ gate load only, size uncritical
XMBOFF    nbias    enb_h    vss      vss   sg13_hv_nmos w=1u    l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ holds the tail off when idle

* preamplifier
XMTAIL    tail     nbias    vss      vss   sg13_hv_nmos w=10u   l=2u    as=5p ad=5p ps=21u pd=21u  $ copies MBD, 1 uA tail
XMPA      pa       inp      tail     vss   sg13_hv_nmos w=10u   l=1u    as=5p ad=5p ps=21u pd=21u  $ weak inversion for gm, 2 mV sigma offset
XMPB      pb       inn      tail     vss   sg13_hv_nmos w=10u   l=1u    as=5p ad=5p ps=21u pd=21u  $ weak inversion for gm, 2 mV sigma offset
XRPA      vdd      pa       vss rhigh w=0.5u l=183.8u  $ 595 k load, gain about 9
XRPB      vdd      pb       vss rhigh w=0.5u l=183.8u  $ 595 k load, gain about 9
XCPA      pa       vss      cap_cmim w=10u l=10u  $ 0.15 pF holds pa against latch kickback
XCPB      pb       vss      cap_cmim w=10u l=10u  $ 0.15 pF holds pb against latch kickback

* StrongARM latch
XML1      p1       pb       lt       vss   sg13_hv_nmos w=4u    l=0.45u as=2p ad=2p ps=9u pd=9u  $ input pair, offset divided by preamp gain
XML2      p2       pa       lt       vss   sg13_hv_nmos w=4u    l=0.45u as=2p ad=2p ps=9u pd=9u  $ input pair, offset divided by preamp gain
XMLT      lt       clk_h    vss      vss   sg13_hv_nmos w=2u    l=0.45u as=1p ad=1p ps=5u pd=5u  $ clocked tail, fast discharge
XMLN1     xp       xn       p1       vss   sg13_hv_nmos w=1u    l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ regeneration, small load
XMLN2     xn       xp       p2       vss   sg13_hv_nmos w=1u    l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ regeneration, small load
XMLP1     xp       xn       vdd      vdd   sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ regeneration, small load
XMLP2     xn       xp       vdd      vdd   sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ regeneration, small load
XMRX1     xp       clk_h    vdd      vdd   sg13_hv_pmos w=0.5u  l=0.4u  as=0.25p ad=0.25p ps=2u pd=2u  $ reset, minimum
XMRX2     xn       clk_h    vdd      vdd   sg13_hv_pmos w=0.5u  l=0.4u  as=0.25p ad=0.25p ps=2u pd=2u  $ reset, minimum
XMRP1     p1       clk_h    vdd      vdd   sg13_hv_pmos w=0.5u  l=0.4u  as=0.25p ad=0.25p ps=2u pd=2u  $ reset, minimum
XMRP2     p2       clk_h    vdd      vdd   sg13_hv_pmos w=0.5u  l=0.4u  as=0.25p ad=0.25p ps=2u pd=2u  $ reset, minimum

* latch output buffers
* The buffers give xp and xn equal loads at every decision. Driving the SR
* latch directly made its state-dependent gate capacitance repeat the last
* decision for inputs of a few mV.
XMBN1     s        xp       vss      vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, light load on xp
XMBP1     s        xp       vdd      vdd   sg13_hv_pmos w=0.5u  l=0.4u  as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, light load on xp
XMBN2     r        xn       vss      vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, light load on xn
XMBP2     r        xn       vdd      vdd   sg13_hv_pmos w=0.5u  l=0.4u  as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, light load on xn

* SR latch, NOR pair
XMSP1     sq       r        vdd      vdd   sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ doubled for the series stack
XMSP2     q        qb       sq       vdd   sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ doubled for the series stack
XMSN1     q        r        vss      vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, one gate load
XMSN2     q        qb       vss      vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, one gate load
XMSP3     sqb      s        vdd      vdd   sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ doubled for the series stack
XMSP4     qb       q        sqb      vdd   sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ doubled for the series stack
XMSN3     qb       s        vss      vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, one gate load
XMSN4     qb       q        vss      vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, one gate load

* output to vddd
* The first inverter runs from vddd with its gate at vdd levels. Its PMOS is
* held off by a positive gate-source voltage, so no static current flows.
XMON1     ob       q        vss      vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, one gate load
XMOP1     ob       q        vddd     vddd  sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ 1.08 V supply at ss needs the width
XMON2     out      ob       vss      vss   sg13_hv_nmos w=1u    l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ drives the adc_bridge input
XMOP2     out      ob       vddd     vddd  sg13_hv_pmos w=2u    l=0.4u  as=1p ad=1p ps=5u pd=5u  $ drives the adc_bridge input, 1.08 V at ss

* wire loads
Cw_inp      inp      vss 20f  $ 200 um, OUT to the preamplifier
Cw_inn      inn      vss 20f  $ 200 um, VMID to the preamplifier
.ends trim_comparator
