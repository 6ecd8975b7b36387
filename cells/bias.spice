* ==========================================================================
*  bias.spice              PTAT bias currents and 1.0 V reference
* ==========================================================================
* Wire loads are estimated at 0.1 fF per um of route, from the floorplan
* distance given beside each capacitor.

.subckt bias vdd vss ib_main ib_null ib_stage2 ib_dac ib_cmp vaux

* --------------------------------------------------------------------------
*  Beta multiplier core
* --------------------------------------------------------------------------
* unit nmos, wide enough for weak inversion at 0.5 uA
XN1       nb        nb        vss       vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
* eight separate units give K = 8
XN2A      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
XN2B      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
XN2C      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
XN2D      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
XN2E      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
XN2F      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
XN2G      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u
XN2H      pc        nb        rs        vss       sg13_hv_nmos w=20u  l=2u     as=10p  ad=10p  ps=41u  pd=41u

* core resistor, rppd for a low tempco, 1 uA outputs at 27 C
XRS1      rs        rs1       vss       rppd         w=1u   l=155u
XRS2      rs1       rs2       vss       rppd         w=1u   l=155u
XRS3      rs2       vss       vss       rppd         w=1u   l=155u

* pmos mirror, long for matching
XP1       pa1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPC1      nb        pc        pa1       pa1       sg13_hv_pmos w=4u   l=1u     as=2p   ad=2p   ps=9u   pd=9u
XP2       pa2       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPC2      pb        pc        pa2       pa2       sg13_hv_pmos w=4u   l=1u     as=2p   ad=2p   ps=9u   pd=9u
* cascode drop, about 0.3 V at 0.5 uA
XRC       pb        pc        vss       rhigh        w=0.5u l=183.8u

* --------------------------------------------------------------------------
*  Start-up
* --------------------------------------------------------------------------
* st is lifted by coupling while vdd ramps and held there by leakage, so the
* start-up path draws no static current once the core runs
XCS       vdd       st        cap_cmim     w=10u  l=10u
* wide off-state pmos, leaks more than XNS1 with the core off
XPS       st        vdd       vdd       vdd       sg13_hv_pmos w=40u  l=0.4u   as=20p  ad=20p  ps=81u  pd=81u
* pull-down, long and narrow for low leakage with nb at zero
XNS1      st        nb        vss       vss       sg13_hv_nmos w=1u   l=4u     as=0.5p ad=0.5p ps=3u   pd=3u
* kick device, off with nb above its gate once running
XNS2      pb        st        nb        vss       sg13_hv_nmos w=1u   l=1u     as=0.5p ad=0.5p ps=3u   pd=3u

* --------------------------------------------------------------------------
*  Output sources
* --------------------------------------------------------------------------
* two 0.5 uA units per output
XPM1A     om1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPM1B     om1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPK1      ib_main   pc        om1       om1       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u
XPM2A     om2       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPM2B     om2       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPK2      ib_null   pc        om2       om2       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u
XPM3A     om3       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPM3B     om3       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPK3      ib_stage2 pc        om3       om3       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u
XPM4A     om4       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPM4B     om4       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPK4      ib_dac    pc        om4       om4       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u
XPM5A     om5       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPM5B     om5       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPK5      ib_cmp    pc        om5       om5       sg13_hv_pmos w=8u   l=1u     as=4p   ad=4p   ps=17u  pd=17u

* --------------------------------------------------------------------------
*  Reference vaux
* --------------------------------------------------------------------------
XPVA      ov1       pb        vdd       vdd       sg13_hv_pmos w=2u   l=8u     as=1p   ad=1p   ps=5u   pd=5u
XPKA      vaux      pc        ov1       ov1       sg13_hv_pmos w=4u   l=1u     as=2p   ad=2p   ps=9u   pd=9u
* near its zero-tempco point at 0.5 uA, so vaux holds 1.0 V over temperature
XNVD      vaux      vaux      vss       vss       sg13_hv_nmos w=1.4u l=20u    as=0.7p ad=0.7p ps=3.8u pd=3.8u
* decoupling for the hold-switch charge
XCVA      vaux      vss       cap_cmim     w=30u  l=30u

* wire loads
Cw_ib_main  ib_main  vss 30f  $ 300 um, to the main amplifier
Cw_ib_null  ib_null  vss 30f  $ 300 um, to the nulling amplifier
Cw_ib_stage2 ib_stage2 vss 30f  $ 300 um, to the second stage
Cw_ib_dac   ib_dac   vss 40f  $ 400 um, to the DAC reference
Cw_ib_cmp   ib_cmp   vss 40f  $ 400 um, to the comparator
.ends bias
