* ============================================================================
*  offset_fixture.inc      first stage with an inserted main-amplifier offset
* ============================================================================

* ----------------------------------------------------------------------------
*  First stage, offset source at the main input
* ----------------------------------------------------------------------------
* The channel of cells/readout.spice with a source of vos_mv in series with
* the main amplifier's non-inverting gate.  The nulling amplifier still senses
* the node before the source, so it sees the inserted value as main-amplifier
* offset.  The DAC and the trim comparator are left out: at code 64 the tap is
* BLIND itself, and the DAC holds most of the channel's equations.
.subckt offset_stage vdd vddd vss act blind out vmid nclk rst_n nulling freeze
+ azp azn auxp auxn out1

* bias and clock
Xbias   vdd vss ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
Xclock  vdd vddd vss nclk freeze rst_n nulling phi1 phi1b phi2 phi2b rst sel_act sel_tap
+       clock_phases
XMdac   ib_dac ib_dac vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMcmp   ib_cmp ib_cmp vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u

* blind side
Xdummy  blind vmid vss dummy_divider

* first stage
Xsel    act blind inp sel_act sel_tap vdd vss input_select
Vos     inp_main inp dc {vos_mv*1m}
Xfb     act fb out1 vss feedback_network
Xmain   vdd vss inp_main fb auxp auxn out1 ib_main main_amp
Xnull   vdd vss inp fb auxp auxn azp azn phi1 phi1b phi2 phi2b vaux ib_null rst
+       nulling_amp

* second stage
Xstage2 vdd vss out1 act vmid out ib_stage2 sum2 sum2 second_stage

* wire loads
Cw_act   act   vss 30f
Cw_blind blind vss 50f
Cw_inp   inp   vss 10f
Cw_out1  out1  vss 20f
Cw_out   out   vss 30f
Cw_vaux  vaux  vss 20f
.ends offset_stage
