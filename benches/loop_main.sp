loop_main: phase margin of the first-stage feedback loop, frozen phi2
* ============================================================================
*  loop_main.sp            first-stage loop, broken at the inverting gate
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
Xholds  azp azn auxp auxn 0 frozen_holds
Xact    act 0 detector_string
Xblind  tap 0 detector_string

* ----------------------------------------------------------------------------
*  First stage and loop break
* ----------------------------------------------------------------------------
Xstage vdd vddd 0 act tap fb fb_gate auxp auxp auxn
+       nclk azp azn out1 vmid first_stage
* The break is 1 nH and 1 fF for the phi1 pseudo-transient, which would
* otherwise hold the gates on the 1 T capacitor, and becomes 1e15 H and 1 T
* (shorted at DC, open at AC) before the phi2 analysis.
Lbreak  fb fb_gate 1n
Cinject fb_gate inject 1f
Vinject inject 0 dc 0 ac 1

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
alter lbreak = 1e15
alter cinject = 1e12

ac dec 40 1 100meg
let loop = -v(fb)/v(fb_gate)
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
