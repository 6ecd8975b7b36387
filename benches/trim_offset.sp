trim_offset: trim search with an inserted main-amplifier offset
* ============================================================================
*  trim_offset.sp          trim search on a null that carries offset
* ============================================================================
* The trim deck with the channel of build/readout_offset.spice, which holds
* vos_mv in series with the main amplifier's non-inverting gate after the
* node that the nulling amplifier senses, so the null has to cancel it.
.include cells/readout.spice
.include build/readout_offset.spice
.include benches/fixture.inc
.include benches/hold_start.inc

.param vos_mv = 0
.include benches/trim_stimulus.inc

* ----------------------------------------------------------------------------
*  Channel
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n nulling freeze code0 code1
+     code2 code3 code4 code5 code6 search cmp_en strobe cmp azp azn auxp auxn
+     readout_offset
.include benches/trim_measure.inc
.end
