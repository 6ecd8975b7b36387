* ============================================================================
*  trim_measure.inc        sampling load and figures of the trim decks
* ============================================================================

* ----------------------------------------------------------------------------
*  Load and measurements
* ----------------------------------------------------------------------------
Xload out vmid nclk 0 sampling_load

.save v(out) v(vmid) v(done) v(freeze) v(code0) v(code1) v(code2) v(code3)
+     v(code4) v(code5) v(code6) v(auxp) v(auxn) v(vddd)

* With the co-simulation bridges ngspice cuts trtol to 1 for the whole
* circuit, which multiplies the time points; xtrtol restores the default.
* KLU keeps the pivot order of the first time point.  Once TAP sits near the
* top of the DAC string (codes 120 and up), Newton then needed about twice
* as many iterations for each time point; pivrel = 0.1 brings the +18 mV run
* at typical from 368,000 to 178,000 iterations with the same residual and
* gain (design notes, "Pivot order of the trim run").
.option klu xtrtol=7 pivrel=0.1

.control
tran 0.1u 7105u 0 0.5u uic
let stop_time = time[length(time)-1]
if stop_time < 7104u
  echo "transient stopped early"
  quit 1
end

let half_vddd = v(vddd)[length(v(vddd))-1]/2
meas tran done_time when v(done)=$&half_vddd rise=1
meas tran freeze_on when v(freeze)=$&half_vddd rise=1
if done_time > 5600u
  echo "search ended too late for the residual window"
  quit 1
end

* hold nodes while phi2 is held off
meas tran auxp_start find v(auxp) at=freeze_on
meas tran auxn_start find v(auxn) at=freeze_on
meas tran auxp_high max v(auxp) from=freeze_on to=done_time
meas tran auxp_low  min v(auxp) from=freeze_on to=done_time
meas tran auxn_high max v(auxn) from=freeze_on to=done_time
meas tran auxn_low  min v(auxn) from=freeze_on to=done_time

meas tran before     avg v(out)  from=6265u to=6475u
meas tran vmid_1     avg v(vmid) from=6265u to=6475u
meas tran after      avg v(out)  from=6895u to=7105u
meas tran vmid_2     avg v(vmid) from=6895u to=7105u
meas tran bit0 find v(code0) at=5800u
meas tran bit1 find v(code1) at=5800u
meas tran bit2 find v(code2) at=5800u
meas tran bit3 find v(code3) at=5800u
meas tran bit4 find v(code4) at=5800u
meas tran bit5 find v(code5) at=5800u
meas tran bit6 find v(code6) at=5800u

* gt, because > would redirect the output of a control line
let code = (bit0 gt half_vddd) + 2*(bit1 gt half_vddd) + 4*(bit2 gt half_vddd)
let code = code + 8*(bit3 gt half_vddd) + 16*(bit4 gt half_vddd) + 32*(bit5 gt half_vddd)
let code = code + 64*(bit6 gt half_vddd)
let gain = ((after - vmid_2) - (before - vmid_1))/100u
let gain_db = 20*log10(gain)
let residual = (before - vmid_1)/gain*1e3
let search_ms = (done_time - freeze_on)*1e3
let auxp_change = 1e3*max(auxp_high - auxp_start, auxp_start - auxp_low)
let auxn_change = 1e3*max(auxn_high - auxn_start, auxn_start - auxn_low)
echo "residual_mv = $&residual"
echo "gain_db = $&gain_db"
echo "code = $&code"
echo "search_ms = $&search_ms"
echo "auxp_change_mv = $&auxp_change"
echo "auxn_change_mv = $&auxn_change"

* simulator work, read by the post script
rusage traniter tranpoints
.endc
