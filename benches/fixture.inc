* ============================================================================
*  fixture.inc             detector strings, sources and sampling load
* ============================================================================

* ----------------------------------------------------------------------------
*  Detector string
* ----------------------------------------------------------------------------
* Six bench diodes from a rail to the sink end, with a 50 uA sink of 1 M
* output resistance.  The diodes are
* held at 27 C so that the rail equation below stays exact at every corner,
* and the rail is set so that the sink end sits at vcm.  Each diode shows
* n*VT/I = 0.53 k, so the sink end shows 3.2 k.  The 10 M across each diode
* gives the operating point a path before the diodes conduct, and moves the
* sink end by about 0.2 mV.
.model string_diode d(is=1e-15 n=1.03)
.param string_drop = 6*1.03*8.617333e-5*300.15*ln(50e-6/1e-15 + 1)

.subckt detector_string sink vss
Vrail rail vss {vcm + string_drop}
D1    rail n1   string_diode temp=27
D2    n1   n2   string_diode temp=27
D3    n2   n3   string_diode temp=27
D4    n3   n4   string_diode temp=27
D5    n4   n5   string_diode temp=27
D6    n5   sink string_diode temp=27
R1    rail n1   10meg
R2    n1   n2   10meg
R3    n2   n3   10meg
R4    n3   n4   10meg
R5    n4   n5   10meg
R6    n5   sink 10meg
Vsink low  vss {vcm - 50}
Rsink sink low 1meg
.ends detector_string

* ----------------------------------------------------------------------------
*  References
* ----------------------------------------------------------------------------
* VMID and VREF come through 1 k and are decoupled by 100 pF, as the next
* stage's midscale and the reference would be.
.subckt bench_references vmid vref vss
Vmid  vmid_source vss {vdd/2}
Rmid  vmid_source vmid 1k
Cmid  vmid        vss  100p
Vref  vref_source vss 1.2
Rref  vref_source vref 1k
Cref  vref        vss  100p
.ends bench_references

* ----------------------------------------------------------------------------
*  Next stage's sampling load
* ----------------------------------------------------------------------------
* 2 pF tracks OUT through 2 k while NCLK is low and is reset to VMID while
* NCLK is high.  The switches are conductances that turn over smoothly within
* 0.1 V of thresholds 0.4 V apart, so they never conduct together and the
* time step does not collapse at each edge.
.subckt sampling_load out vmid nclk vss
Btrack out    sample I = (v(out) - v(sample))/2000*0.5*(1 - tanh((v(nclk) - 0.4)/0.1))
Breset sample vmid   I = (v(sample) - v(vmid))/2000*0.5*(1 + tanh((v(nclk) - 0.8)/0.1))
XCs    sample vss    cap_cmim w=36.5u l=36.5u
.ends sampling_load

* ----------------------------------------------------------------------------
*  Nulling clock and idle logic inputs
* ----------------------------------------------------------------------------
* NCLK comes through 200 ohm with 5 ns edges, first rising edge at 35 us.
.subckt nulling_clock nclk vss
Vclk  nclk_source vss pulse(0 {vddd} 35u 5n 5n {35u-5n} 70u)
Rclk  nclk_source nclk 200
.ends nulling_clock

* Code 64 with search, cmp_en and strobe low, each through 1 k.
.subckt code_64 vddd vss code0 code1 code2 code3 code4 code5 code6 search cmp_en strobe
R0 vss  code0  1k
R1 vss  code1  1k
R2 vss  code2  1k
R3 vss  code3  1k
R4 vss  code4  1k
R5 vss  code5  1k
R6 vddd code6  1k
R7 vss  search 1k
R8 vss  cmp_en 1k
R9 vss  strobe 1k
.ends code_64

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
Xclock  vdd vddd vss nclk phi1 phi1b phi2 phi2b clock_phases
Xfb     act fb out1 vss feedback_network
Xmain   vdd vss tap fb_gate auxp_gate auxn out1 ib_main main_amp
Xnull   vdd vss tap fb_gate auxp_drive auxn azp azn phi1 phi1b phi2 phi2b vaux ib_null
+       nulling_amp
Xstage2 vdd vss out1 act vmid out ib_stage2 second_stage
XMdac   ib_dac ib_dac vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMcmp   ib_cmp ib_cmp vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Cw_out  out vss 30f
.ends first_stage
