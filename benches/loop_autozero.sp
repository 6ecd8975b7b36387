* loop_autozero.sp  nulling amplifier autozero loop, broken at the azn gate
* ==========================================================================
*  loop_autozero.sp        autozero loop gain of the nulling amplifier
* ==========================================================================

* The loop is built from the inner subcircuits of the cell, which the
* sign-off tool does not pull in by itself, so the cell file is included here.
.include ../cells/nulling_amp.spice

* --------------------------------------------------------------------------
*  Supplies and references
* --------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
ibias    vdd    ib     dc 1u
vref     vauxs  0      1.2
rref     vauxs  vaux   10k
vcmsrc   cms    0      {vcm}

* blind tap and feedback node source impedances
rtap     cms    inp    200k
ctap     inp    0      1p
rfb      cms    inn    495k

* --------------------------------------------------------------------------
*  Phases frozen in phi1
* --------------------------------------------------------------------------
vphi1    phi1s  0      {vdd}
vphi1b   phi1bs 0      0
vphi2    phi2s  0      0
vphi2b   phi2bs 0      {vdd}
rphi1    phi1s  phi1   1k
rphi1b   phi1bs phi1b  1k
rphi2    phi2s  phi2   1k
rphi2b   phi2bs phi2b  1k

* --------------------------------------------------------------------------
*  Autozero loop
* --------------------------------------------------------------------------
xsinp    inp    sense  phi2   phi2b  vdd    0      hold_switch
xsinn    inn    sense  phi1   phi1b  vdd    0      hold_switch
xcore    vdd    0      sense  inn    azp    azgate nout   ib     nulling_core
xsazn    nout   azn    phi1   phi1b  vdd    0      hold_switch
xsazp    vaux   azp    phi1   phi1b  vdd    0      hold_switch
xcazp1   azp    0      cap_cmim w=29u l=29u
xcazp2   azp    0      cap_cmim w=29u l=29u
xcazn1   azn    0      cap_cmim w=29u l=29u
xcazn2   azn    0      cap_cmim w=29u l=29u

* break at the azn gate, the only load of azgate
* The inductor is far above 1 TH because the hold node is a 100 G node, and a
* smaller one would load it at the lowest frequencies.
lbreak   azn    azgate 1e18
cinject  azgate inject 1t
vinject  inject 0      dc 0 ac 1

.option method=gear reltol=1e-4

.control
save v(azn) v(azgate)
op
ac dec 20 1m 100meg
let loop   = -v(azn)/v(azgate)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_vecnames
set wr_singlescale
wrdata autozero_loop.txt loop_re loop_im
meas ac gain_dc   find loopdb at=1m
meas ac ugf_found when loopdb=0 cross=last
meas ac ph_ugf    find loopph when loopdb=0 cross=last
let dc_sign = real(loop[0])
echo "dc_gain_db = $&gain_dc"
echo "ugf_hz = $&ugf_found"
if dc_sign > 0
  let pm = 180 + ph_ugf
  echo "pm_deg = $&pm"
else
  echo "loop gain is positive at DC"
end
.endc

.end
