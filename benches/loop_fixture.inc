* ============================================================================
*  loop_fixture.inc        power-up, frozen holds and first stage
* ============================================================================

* ----------------------------------------------------------------------------
*  Power-up
* ----------------------------------------------------------------------------
* VDD and VDDD ramp from 0 in 20 us (ramp) and RST_N is released at 30 us.  Each
* source gives its final value as DC as well, so the analyses that follow
* the power-up transient see the supplies up and the reset released.
.subckt power_up vdd vddd rst_n vss ramp=20u
Vdd   vdd_source  vss dc {vdd}  pwl(0 0 {ramp} {vdd})
Rdd   vdd_source  vdd  1
Vddd  vddd_source vss dc {vddd} pwl(0 0 {ramp} {vddd})
Rddd  vddd_source vddd 1
Vrst  rst_source  vss dc {vddd} pwl(0 0 30u 0 30.005u {vddd})
Rrst  rst_source  rst_n 1k
.ends power_up

* ----------------------------------------------------------------------------
*  Frozen holds
* ----------------------------------------------------------------------------
* AZP and AZN are tied through noiseless resistors to bench sources, which a
* deck sets to the hold voltages at the end of its phi1 transient.  The
* resistors are 1 T in that transient, where they must not load the phi1
* loop, and are then set to 1 M: the off switches leak picoamperes at fast,
* which across 10 G would move a hold by tens of millivolts.
.subckt frozen_holds azp azn vss
Vazp  azp_source vss 1.2
Razp  azp_source azp 1T noisy=0
Vazn  azn_source vss 1.2
Razn  azn_source azn 1T noisy=0
.ends frozen_holds

* ----------------------------------------------------------------------------
*  First stage with its loops brought out
* ----------------------------------------------------------------------------
* The channel of cells/readout.spice without the trim comparator.  fb_gate
* carries the inverting gates of both amplifiers, auxp_gate the main
* amplifier's aux gate and auxp_drive the nulling amplifier's AUXP hold.
* gate2 is the second stage's inverting gate and sum2 its summing node.  A
* loop bench breaks one of these pairs and ties the others.  ib_cmp is the
* bias block's comparator output and cmp_diode a diode of the comparator's
* bias size, which a bench ties to ib_cmp unless it places the comparator.
* Vos inserts a main-amplifier offset of vos_mv (0 unless a run sets it), so
* the nulling loop can be judged at the ends of its correction range.
.param vos_mv = 0

.subckt first_stage vdd vddd vss act blind out vmid vref nclk rst_n nulling freeze
+ code0 code1 code2 code3 code4 code5 code6 search azp azn
+ out1 fb fb_gate auxp_drive auxp_gate sum2 gate2 ib_cmp cmp_diode

* bias and clock
Xbias   vdd vss ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
Xclock  vdd vddd vss nclk freeze rst_n nulling phi1 phi1b phi2 phi2b rst sel_act sel_tap
+       clock_phases
XMcmp   cmp_diode cmp_diode vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u

* pedestal DAC in series with the blind input
Xdac    vdd vddd vss blind tap vref code0 code1 code2 code3 code4 code5 code6
+       search ib_dac pedestal_dac
Xdummy  blind vmid vss dummy_divider

* first stage
Xsel    act tap inp sel_act sel_tap vdd vss input_select
Xfb     act fb out1 vss feedback_network
Vos     inp_main inp dc {vos_mv*1m}
Xmain   vdd vss inp_main fb_gate auxp_gate auxn out1 ib_main main_amp
Xnull   vdd vss inp fb_gate auxp_drive auxn azp azn phi1 phi1b phi2 phi2b vaux ib_null
+       rst nulling_amp

* second stage
Xstage2 vdd vss out1 act vmid out ib_stage2 sum2 gate2 second_stage

* wire loads
Cw_act   act   vss 30f
Cw_blind blind vss 30f
Cw_tap   tap   vss 20f
Cw_inp   inp   vss 10f
Cw_out1  out1  vss 20f
Cw_out   out   vss 30f
Cw_vaux  vaux  vss 20f
.ends first_stage
