* ============================================================================
*  loop_fixture.inc        frozen holds and first stage for the loop benches
* ============================================================================

* ----------------------------------------------------------------------------
*  Frozen phases
* ----------------------------------------------------------------------------
* NCLK is held at a DC level (low is phi1, high is phi2).  The hold nodes AZP
* and AZN are held through noiseless 10 G resistors from bench sources that a
* deck sets to the phi1 operating point before it switches to phi2.  The main
* amplifier's aux holds AUXP and AUXN float in phi1 and leave .op singular, so
* they get noiseless 1 T resistors to 1.0 V, which load the nulling output by
* less than 1 % in phi2.
.subckt frozen_holds azp azn auxp auxn vss
Vazp  azp_source vss 1.0
Razp  azp_source azp 10G noisy=0
Vazn  azn_source vss 1.0
Razn  azn_source azn 10G noisy=0
Vaux  aux_source vss 1.0
Rauxp aux_source auxp 1T noisy=0
Rauxn aux_source auxn 1T noisy=0
.ends frozen_holds

* ----------------------------------------------------------------------------
*  First stage with its loops brought out
* ----------------------------------------------------------------------------
* The same blocks and feedback network as the channel.  fb_gate carries the
* inverting gates of both amplifiers and auxp_gate the main amplifier's
* non-inverting aux gate.  A loop bench ties one pair and breaks the other.  The DAC and comparator bias
* outputs end in diode loads.
.subckt first_stage vdd vddd vss act tap fb fb_gate auxp_drive auxp_gate
+ auxn nclk azp azn out1 vmid
Xbias   vdd vss ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
Xclock  vdd vddd vss nclk vss vddd vss phi1 phi1b phi2 phi2b rst sel_act sel_tap
+       clock_phases
Xfb     act fb out1 vss feedback_network
Xmain   vdd vss tap fb_gate auxp_gate auxn out1 ib_main main_amp
Xnull   vdd vss tap fb_gate auxp_drive auxn azp azn phi1 phi1b phi2 phi2b vaux ib_null
+       rst nulling_amp
Xstage2 vdd vss out1 act vmid out ib_stage2 second_stage
XMdac   ib_dac ib_dac vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMcmp   ib_cmp ib_cmp vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Cw_out  out vss 30f
.ends first_stage
