sine: 100 uV, 100 Hz input into the sampling load
* ============================================================================
*  sine.sp                 100 uV 100 Hz sine through the channel
* ============================================================================
.include cells/readout.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
Vdd     vdd_source  0 {vdd}
Rdd     vdd_source  vdd 1
Vddd    vddd_source 0 {vddd}
Rddd    vddd_source vddd 1
Xref    vmid vref 0 bench_references
Xclk    nclk 0 nulling_clock

Vsine   vin 0 sin(0 100u 100 0)
Xact    act_string 0 detector_string
Ein     act act_string vin 0 1
Xblind  blind 0 detector_string

Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe code_64

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load
.ic v(auxp)=1.0 v(auxn)=1.0
.nodeset v(xchan.out1)={vcm} v(xchan.fb)={vcm} v(xchan.tap)={vcm} v(xchan.xnull.nout)=1.0
+ v(xchan.vaux)=1.0 v(out)={vdd/2}

.save v(out)

* KLU factors this netlist about four times faster than the default solver,
* which keeps this long transient inside the CI budget.
.option klu

.control
set wr_vecnames
set wr_singlescale
tran 0.1u 12m 0 0.5u
wrdata sine.txt v(out)
.endc
.end
