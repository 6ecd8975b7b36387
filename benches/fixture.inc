* ============================================================================
*  fixture.inc             detector strings, sources and sampling load
* ============================================================================

* ----------------------------------------------------------------------------
*  Detector string
* ----------------------------------------------------------------------------
* Six bench diodes from a rail to the sink end, with a 50 uA sink of 1 M
* output resistance.  The diodes are held at 27 C so that the rail equation
* below stays exact at every corner, and the rail is set so that the sink
* end sits at vcm.  Each diode shows n*VT/I = 0.53 k, so the sink end shows
* 3.2 k.  The 10 M across each diode gives the operating point a path before
* the diodes conduct, and moves the sink end by about 0.2 mV.
*
* Parasitics of a real string: each detector diode is a junction of about
* 50 x 50 um (0.5 pF at zero bias, 1 ns transit time, so about 2 pF of
* diffusion capacitance at 50 uA) with 50 ohm of contact and well
* resistance, and the sink end carries 2 pF of column line (about 10 mm of
* metal across the array and the bench wiring).
.model string_diode d(is=1e-15 n=1.03 rs=50 cjo=0.5p vj=0.7 m=0.5 tt=1n)
.param string_drop = 6*1.03*8.617333e-5*300.15*ln(50e-6/1e-15 + 1) + 6*50*50e-6

.subckt detector_string sink vss powerup=0
Vrail rail vss dc {vcm + string_drop} pwl(0 {(1 - powerup)*(vcm + string_drop)} 10u {vcm + string_drop})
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
Ccol  sink vss  2p
Vsink low  vss dc {vcm - 50} pwl(0 {(1 - powerup)*(vcm - 50)} 10u {vcm - 50})
Rsink sink low 1meg
.ends detector_string

* ----------------------------------------------------------------------------
*  References
* ----------------------------------------------------------------------------
* VMID and VREF come through 1 k and are decoupled by 100 pF, as the next
* stage's midscale and the reference would be.
.subckt bench_references vmid vref vss powerup=0
Vmid  vmid_source vss dc {vdd/2} pwl(0 {(1 - powerup)*vdd/2} 10u {vdd/2})
Rmid  vmid_source vmid 1k
Cmid  vmid        vss  100p
Vref  vref_source vss dc 1.2 pwl(0 {(1 - powerup)*1.2} 10u 1.2)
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
.include benches/nulling_clock.inc

* Code 64 loaded, with search, cmp_en, strobe, nulling and freeze low, each
* through 1 k.
.subckt code_64 vddd vss code0 code1 code2 code3 code4 code5 code6 search cmp_en strobe
+ nulling freeze
R0  vss  code0  1k
R1  vss  code1  1k
R2  vss  code2  1k
R3  vss  code3  1k
R4  vss  code4  1k
R5  vss  code5  1k
R6  vddd code6  1k
R7  vss  search 1k
R8  vss  cmp_en 1k
R9  vss  strobe 1k
R10 vss  nulling 1k
R11 vss  freeze 1k
.ends code_64

* RST_N low for the first 30 us, released with a 5 ns edge through 1 k, so
* the hold nodes start at vaux.
.subckt power_on_reset rst_n vss
Vrst  rst_source vss pwl(0 0 30u 0 30.005u {vddd})
Rrst  rst_source rst_n 1k
.ends power_on_reset

* ----------------------------------------------------------------------------
*  Supplies ramped in segments
* ----------------------------------------------------------------------------
* VDD and VDDD ramp from 0 in 10 us (ramp), as in the other transient
* benches, but as 20 equal segments.  With a single segment the sweep at slow stopped with
* "timestep too small" at 6.3 us and one trim run at slow at 3.1 us, inside
* the ramp (design notes, "Power-up of the sweep at slow").  Each source
* gives its final value as DC too.
.subckt segmented_supplies vdd vddd vss ramp=10u
Vdd   vdd_source  vss dc {vdd} pwl(0 0 {ramp*1/20} {vdd*0.05} {ramp*2/20} {vdd*0.1}
+ {ramp*3/20} {vdd*0.15} {ramp*4/20} {vdd*0.2} {ramp*5/20} {vdd*0.25} {ramp*6/20} {vdd*0.3}
+ {ramp*7/20} {vdd*0.35} {ramp*8/20} {vdd*0.4} {ramp*9/20} {vdd*0.45} {ramp*10/20} {vdd*0.5}
+ {ramp*11/20} {vdd*0.55} {ramp*12/20} {vdd*0.6} {ramp*13/20} {vdd*0.65} {ramp*14/20} {vdd*0.7}
+ {ramp*15/20} {vdd*0.75} {ramp*16/20} {vdd*0.8} {ramp*17/20} {vdd*0.85} {ramp*18/20} {vdd*0.9}
+ {ramp*19/20} {vdd*0.95} {ramp*20/20} {vdd*1})
Rdd   vdd_source  vdd  1
Vddd  vddd_source vss dc {vddd} pwl(0 0 {ramp*1/20} {vddd*0.05} {ramp*2/20} {vddd*0.1}
+ {ramp*3/20} {vddd*0.15} {ramp*4/20} {vddd*0.2} {ramp*5/20} {vddd*0.25} {ramp*6/20} {vddd*0.3}
+ {ramp*7/20} {vddd*0.35} {ramp*8/20} {vddd*0.4} {ramp*9/20} {vddd*0.45} {ramp*10/20} {vddd*0.5}
+ {ramp*11/20} {vddd*0.55} {ramp*12/20} {vddd*0.6} {ramp*13/20} {vddd*0.65} {ramp*14/20} {vddd*0.7}
+ {ramp*15/20} {vddd*0.75} {ramp*16/20} {vddd*0.8} {ramp*17/20} {vddd*0.85} {ramp*18/20} {vddd*0.9}
+ {ramp*19/20} {vddd*0.95} {ramp*20/20} {vddd*1})
Rddd  vddd_source vddd 1
.ends segmented_supplies
