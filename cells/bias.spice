* ==========================================================================
*  bias.spice              PTAT bias currents and 1.2 V reference
* ==========================================================================
* Wire loads are estimated at 0.1 fF per um of route, from the floorplan
* distance given beside each capacitor.

.subckt bias vdd vss ib_main ib_null ib_stage2 ib_dac ib_cmp vaux

* --------------------------------------------------------------------------
*  Beta multiplier core
* --------------------------------------------------------------------------
* nmos pair
XN1       nb        nb        vss       vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ W/L 10, weak inversion at 0.5 uA
XN2A      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ one of eight XN1 units, K = 8
XN2B      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ unit of K = 8
XN2C      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ unit of K = 8
XN2D      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ unit of K = 8
XN2E      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ unit of K = 8
XN2F      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ unit of K = 8
XN2G      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ unit of K = 8
XN2H      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u   $ unit of K = 8

* core resistor, rppd for a low tempco
XRS1      rs        rs1       vss       rppd         w=1u   l=155u                                              $ 40 k, 120 k sets 0.5 uA at 27 C
XRS2      rs1       rs2       vss       rppd         w=1u   l=155u                                              $ unit of the 120 k
XRS3      rs2       vss       vss       rppd         w=1u   l=155u                                              $ unit of the 120 k

* pmos mirror
XP1       pa1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ long, strong inversion for matching
XPC1      nb        pc        pa1       pa1       sg13_hv_pmos w=4u   l=1u     as=2p   ad=2p   ps=9u   pd=9u    $ wide and short for a low vgs
XP2       pa2       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ same as XP1
XPC2      pb        pc        pa2       pa2       sg13_hv_pmos w=4u   l=1u     as=2p   ad=2p   ps=9u   pd=9u    $ same as XPC1
* cascode bias
XRC       pb        pc        vss       rhigh        w=0.5u l=183.8u                                            $ 595 k, 0.3 V drop at 0.5 uA

* --------------------------------------------------------------------------
*  Start-up
* --------------------------------------------------------------------------
* st is lifted by coupling while vdd ramps and held there by leakage, so the
* start-up path draws no static current once the core runs
XCS       vdd       st        cap_cmim     w=10u  l=10u                                                         $ 150 fF lifts st on the ramp
XPS       st        vdd       vdd       vdd       sg13_hv_pmos w=40u  l=0.4u   as=20p  ad=20p  ps=81u  pd=81u   $ wide and short, outleaks XNS1 at nb = 0
XNS1      st        nb        vss       vss       sg13_hv_nmos w=1u   l=4u     as=0.5p ad=0.5p ps=3u   pd=3u    $ narrow and long, low leakage at nb = 0
XNS2      pb        st        nb        vss       sg13_hv_nmos w=1u   l=1u     as=0.5p ad=0.5p ps=3u   pd=3u    $ small, st near vdd gives ample kick

* --------------------------------------------------------------------------
*  Output sources
* --------------------------------------------------------------------------
XPM1A     om1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ 0.5 uA, copies XP2
XPM1B     om1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ second unit, 1 uA out
XPK1      ib_main   pc        om1       om1       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u   $ 2x XPC2 for 1 uA
XPM2A     om2       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ 0.5 uA, copies XP2
XPM2B     om2       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ second unit, 1 uA out
XPK2      ib_null   pc        om2       om2       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u   $ 2x XPC2 for 1 uA
XPM3A     om3       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ 0.5 uA, copies XP2
XPM3B     om3       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ second unit, 1 uA out
XPK3      ib_stage2 pc        om3       om3       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u   $ 2x XPC2 for 1 uA
XPM4A     om4       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ 0.5 uA, copies XP2
XPM4B     om4       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ second unit, 1 uA out
XPK4      ib_dac    pc        om4       om4       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u   $ 2x XPC2 for 1 uA
XPM5A     om5       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ 0.5 uA, copies XP2
XPM5B     om5       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ second unit, 1 uA out
XPK5      ib_cmp    pc        om5       om5       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u   $ 2x XPC2 for 1 uA

* --------------------------------------------------------------------------
*  Reference vaux
* --------------------------------------------------------------------------
XPVA      ov1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u    $ 0.5 uA, copies XP2
XPKA      vaux      pc        ov1       ov1       sg13_hv_pmos w=4u   l=1u     as=2p   ad=2p   ps=9u   pd=9u    $ same as XPC2
XRVA1     vaux      vaux1     vss       rppd         w=1u   l=770u                                              $ 2 x 200 k, lifts vaux by 0.2 V
XRVA2     vaux1     vdiode    vss       rppd         w=1u   l=770u                                              $ unit of the 400 k
XNVD      vdiode    vdiode    vss       vss       sg13_hv_nmos w=1.4u l=20u    as=0.7p ad=0.7p ps=3.8u pd=3.8u  $ near zero tempco at 0.5 uA, 1.0 V
XCVA      vaux      vss       cap_cmim     w=30u  l=30u                                                         $ 1.35 pF for the hold-switch charge

* wire loads
Cw_ib_main  ib_main  vss 30f  $ 300 um, to the main amplifier
Cw_ib_null  ib_null  vss 30f  $ 300 um, to the nulling amplifier
Cw_ib_stage2 ib_stage2 vss 30f  $ 300 um, to the second stage
Cw_ib_dac   ib_dac   vss 40f  $ 400 um, to the DAC reference
Cw_ib_cmp   ib_cmp   vss 40f  $ 400 um, to the comparator
.ends bias
