DAC reference current loop, return ratio at the gate of MREF
* ==========================================================================
*  loop_dacref.sp          DAC reference loop phase margin
* ==========================================================================

* --------------------------------------------------------------------------
*  Supplies and bias
* --------------------------------------------------------------------------
vdd       vdd      0        {vdd}
vref      vref     0        1.2
iib       0        ib       1u

* --------------------------------------------------------------------------
*  Loop opened at the MREF gate
* --------------------------------------------------------------------------
* The inductor closes the loop at DC and opens it for AC. The gate is the
* only load on the driving node, so the break does not change its impedance.
xref      vdd      0        vref     ib       drive    gate     mirror   pedestal_dac_reference
lbreak    drive    gate     1T
cinject   inject   gate     1T
vinject   inject   0        dc 0 ac 1

* --------------------------------------------------------------------------
*  Complete DAC
* --------------------------------------------------------------------------
* A complete DAC is placed so that its cell file, which holds the reference
* subcircuit, is included. It has no connection to the opened loop.
vddd      vddd     0        {vddd}
vcm       cm       0        {vcm}
rblind    cm       blind    3.2k
vlow      low      0        0
vhigh     high     0        {vddd}
iibdac    0        ibdac    1u
xdac      vdd vddd 0 blind tap vref low low low low low low high low ibdac pedestal_dac

.option method=gear reltol=1e-4

.control
op
ac dec 20 1 1g
let loop = v(drive)/v(gate)
let loop_dc = real(loop[0])
let ret = -loop
let dc_gain = db(ret[0])
let ret_db = db(ret)
let ret_ph = cph(ret)*180/pi
meas ac ugf when ret_db=0 fall=1
meas ac ph_at_ugf find ret_ph at=ugf
echo "dc_gain_db = $&dc_gain"
echo "ugf_hz = $&ugf"
if loop_dc < 0
  let pm = 180 + ph_at_ugf
  echo "pm_deg = $&pm"
else
  echo "loop gain is positive at DC"
end
.endc
.end
