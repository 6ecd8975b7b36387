trim: whole channel with the trim search in co-simulation
* ============================================================================
*  trim.sp                 trim search, residual pedestal and step gain
* ============================================================================
* The search timing is given in trim_stimulus.inc.
.include cells/readout.spice
.include benches/fixture.inc
.include benches/hold_start.inc
.include benches/trim_stimulus.inc

* ----------------------------------------------------------------------------
*  Channel
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n nulling freeze code0 code1
+     code2 code3 code4 code5 code6 search cmp_en strobe cmp azp azn auxp auxn
+     readout
.include benches/trim_measure.inc
.end
