loop_nulling: phase margin of the nulling loop in phi2
* ============================================================================
*  loop_nulling.sp         nulling loop, broken at the main aux gate
* ============================================================================
.include cells/readout.spice
.include benches/fixture.inc
.include benches/loop_fixture.inc

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
Vdd     vdd_source  0 {vdd}
Rdd     vdd_source  vdd 1
Vddd    vddd_source 0 {vddd}
Rddd    vddd_source vddd 1
Xref    vmid vref 0 bench_references
Vclk    nclk_source 0 0
Rclk    nclk_source nclk 200
Xholds  azp azn auxp_drive auxn 0 frozen_holds
Xact    act 0 detector_string
Xblind  tap 0 detector_string

* ----------------------------------------------------------------------------
*  First stage and loop break
* ----------------------------------------------------------------------------
Xstage vdd vddd 0 act tap fb fb auxp_drive auxp_gate auxn
+       nclk azp azn out1 vmid first_stage
* The driven side is a gate and nothing else, so a series voltage injection
* gives the return ratio exactly and keeps the DC loop closed.
Vinject auxp_gate auxp_drive dc 0 ac 1

.nodeset v(out1)={vcm} v(fb)={vcm} v(tap)={vcm} v(xstage.xnull.nout)=1.0
+ v(xstage.vaux)=1.0 v(xstage.out)={vdd/2}

.control
* The hold loops settle in about 1 ms, far beyond the default 10 us
* pseudo-transient that ngspice falls back on when .op fails, and gmin
* stepping lands on a false point at fast.  The operating point is taken
* from a 3 ms pseudo-transient instead.
optran 0 0 0 10u 3m 0
* phi1 operating point, then hold AZP and AZN and switch to phi2
op
let azp_level = v(azp)
let azn_level = v(azn)
let clock_high = v(vddd)
alter v.xholds.vazp dc = $&azp_level
alter v.xholds.vazn dc = $&azn_level
alter vclk dc = $&clock_high
* phi2 has no floating loop, so plain Newton is tried first again
optran 1 1 1 100n 10u 0

ac dec 40 1 100meg
let loop = -v(auxp_drive)/v(auxp_gate)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let dc_real = real(loop[0])
let dc_db = loop_db[0]
meas ac ugf when loop_db=0 fall=last
meas ac phase_ugf find loop_phase at=ugf
let margin = 180 + phase_ugf
echo "dc_gain_db = $&dc_db"
echo "ugf_hz = $&ugf"
if dc_real > 0
  echo "pm_deg = $&margin"
else
  echo "loop gain is positive at DC"
end
.endc
.end
