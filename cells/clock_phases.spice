* ==========================================================================
*  clock_phases.spice      non-overlapping hold-switch clocks
* ==========================================================================
* Wire loads are estimated at 0.1 fF per um of route, from the floorplan
* distance given beside each capacitor.

.subckt clock_phases vdd vddd vss clk phi1 phi1b phi2 phi2b

* --------------------------------------------------------------------------
*  Level shifter
* --------------------------------------------------------------------------
* clk complement on the logic supply
XPCLK     clkb      clk       vddd      vddd      sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u pd=9u
XNCLK     clkb      clk       vss       vss       sg13_hv_nmos w=2u   l=0.45u as=1p    ad=1p    ps=5u pd=5u
* wide inputs win against the long cross-coupled pair down to vddd = 1.08 V
XNLSA     shift_a   clk       vss       vss       sg13_hv_nmos w=4u   l=0.45u as=2p    ad=2p    ps=9u pd=9u
XNLSB     shift_b   clkb      vss       vss       sg13_hv_nmos w=4u   l=0.45u as=2p    ad=2p    ps=9u pd=9u
XPLSA     shift_a   shift_b   vdd       vdd       sg13_hv_pmos w=0.5u l=2u    as=0.25p ad=0.25p ps=2u pd=2u
XPLSB     shift_b   shift_a   vdd       vdd       sg13_hv_pmos w=0.5u l=2u    as=0.25p ad=0.25p ps=2u pd=2u
* restore fast edges at vdd levels
XPSH      high      shift_a   vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNSH      high      shift_a   vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XPSL      low       shift_b   vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNSL      low       shift_b   vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u

* --------------------------------------------------------------------------
*  Non-overlap latch
* --------------------------------------------------------------------------
* phi1 runs while clk is low and phi2 while it is high
* series pmos four times the nmos width for balanced edges
XPNOR1A   nor1_mid  high      vdd       vdd       sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u pd=9u
XPNOR1B   n1        delay2    nor1_mid  vdd       sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u pd=9u
XNNOR1A   n1        high      vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XNNOR1B   n1        delay2    vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XPNOR2A   nor2_mid  low       vdd       vdd       sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u pd=9u
XPNOR2B   n2        delay1    nor2_mid  vdd       sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u pd=9u
XNNOR2A   n2        low       vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XNNOR2B   n2        delay1    vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u

* --------------------------------------------------------------------------
*  Output drivers
* --------------------------------------------------------------------------
* drivers sized for 100 fF of switch gates and wire
XPB1      phi1b     n1        vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNB1      phi1b     n1        vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XPC1      n1b       n1        vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNC1      n1b       n1        vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XPD1      phi1      n1b       vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XND1      phi1      n1b       vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XPB2      phi2b     n2        vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNB2      phi2b     n2        vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XPC2      n2b       n2        vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNC2      n2b       n2        vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XPD2      phi2      n2b       vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XND2      phi2      n2b       vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u

* --------------------------------------------------------------------------
*  Gap delays
* --------------------------------------------------------------------------
* The gap comes from a 310 k rhigh and 0.5 pF cap_cmim (100 ns at 27 C). The
* inverter after each RC node is long to limit crossover current on the slow edge.
XPRA1     rc_drive1 phi1      vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNRA1     rc_drive1 phi1      vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XRD1      rc_drive1 rc1       vss       rhigh        w=0.5u l=96u
XCD1      rc1       vss       cap_cmim     w=18u  l=18u
XPRB1     delay1    rc1       vdd       vdd       sg13_hv_pmos w=1u   l=2u    as=0.5p  ad=0.5p  ps=3u pd=3u
XNRB1     delay1    rc1       vss       vss       sg13_hv_nmos w=0.5u l=2u    as=0.25p ad=0.25p ps=2u pd=2u
XPRA2     rc_drive2 phi2      vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNRA2     rc_drive2 phi2      vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u pd=3u
XRD2      rc_drive2 rc2       vss       rhigh        w=0.5u l=96u
XCD2      rc2       vss       cap_cmim     w=18u  l=18u
XPRB2     delay2    rc2       vdd       vdd       sg13_hv_pmos w=1u   l=2u    as=0.5p  ad=0.5p  ps=3u pd=3u
XNRB2     delay2    rc2       vss       vss       sg13_hv_nmos w=0.5u l=2u    as=0.25p ad=0.25p ps=2u pd=2u

* wire loads
Cw_phi1     phi1     vss 50f  $ 500 um, to the nulling amplifier switches
Cw_phi1b    phi1b    vss 50f  $ 500 um, to the nulling amplifier switches
Cw_phi2     phi2     vss 50f  $ 500 um, to the nulling amplifier switches
Cw_phi2b    phi2b    vss 50f  $ 500 um, to the nulling amplifier switches
.ends clock_phases
