sweep: gain deviation over +-1.0 V output, clock and sampling load running
* ============================================================================
*  sweep.sp                output staircase for gain deviation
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

* input levels for OUT - VMID of -1.0 -0.5 -0.25 0 0.25 0.5 1.0 V at 2020
Vstair vin 0 pwl(0 -495.05u 1750u -495.05u 1751u -247.52u 2800u -247.52u
+ 2801u -123.76u 3850u -123.76u 3851u 0 4900u 0 4901u 123.76u 5950u 123.76u
+ 5951u 247.52u 7000u 247.52u 7001u 495.05u 8050u 495.05u)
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

.save v(out) v(vmid) v(vin)

* KLU factors this netlist about four times faster than the default solver,
* which keeps this long transient inside the CI budget.
.option klu

.control
set wr_vecnames
set wr_singlescale
tran 0.1u 8050u 0 0.5u
wrdata sweep.txt v(out) v(vmid) v(vin)
.endc
.end
