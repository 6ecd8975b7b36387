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
Xpower  vdd vddd rst_n 0 power_up
Xref    vmid vref 0 bench_references powerup=1
Vclk    nclk_source 0 0
Rclk    nclk_source nclk 200
Xholds  azp azn 0 frozen_holds

Xact    act   0 detector_string powerup=1
Xblind  blind 0 detector_string powerup=1
Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe null freeze code_64

* ----------------------------------------------------------------------------
*  First stage and loop break
* ----------------------------------------------------------------------------
Xstage  vdd vddd 0 act blind out vmid vref nclk rst_n null freeze c0 c1 c2 c3 c4 c5 c6
+       search azp azn out1 fb fb_gate auxp auxp first_stage

* The break is 1 nH and 1 fF through the power-up and becomes 1e15 H and 1 T
* (shorted at DC, open at AC) before the loop analysis.
Lbreak  fb fb_gate 1n
Cinject fb_gate inject 1f
Vinject inject 0 dc 0 ac 1

* The phi2 point is solved afresh, without the state of the power-up, and at
* slow it converges only when started near the expected levels.  The freeze
* latch holds its state while NCLK is high, so it is started unfrozen.  A uic
* transient takes nodesets as its initial state, so they stay at 0 V until
* phi2_point is set after the power-up.
.param phi2_point  = 0
.param cm_start    = {phi2_point*vcm}
.param diode_start = {phi2_point*string_drop/6}
.param hold_start  = {phi2_point*1.0}
.param high_start  = {phi2_point*vdd}
.nodeset v(act)={cm_start} v(blind)={cm_start} v(xstage.tap)={cm_start} v(xstage.inp)={cm_start}
+ v(fb)={cm_start} v(fb_gate)={cm_start} v(out1)={cm_start} v(out)={high_start/2}
+ v(xact.n5)={cm_start + diode_start}   v(xact.n4)={cm_start + 2*diode_start}
+ v(xact.n3)={cm_start + 3*diode_start} v(xact.n2)={cm_start + 4*diode_start}
+ v(xact.n1)={cm_start + 5*diode_start}
+ v(xblind.n5)={cm_start + diode_start}   v(xblind.n4)={cm_start + 2*diode_start}
+ v(xblind.n3)={cm_start + 3*diode_start} v(xblind.n2)={cm_start + 4*diode_start}
+ v(xblind.n1)={cm_start + 5*diode_start}
+ v(xstage.vaux)={hold_start} v(auxp)={hold_start} v(xstage.auxn)={hold_start} v(xstage.xnull.nout)={hold_start}
+ v(xstage.phi1)=0 v(xstage.phi1b)={high_start} v(xstage.phi2)={high_start} v(xstage.phi2b)=0
+ v(xstage.xclock.frozen)=0 v(xstage.xclock.thawed)={high_start} v(xstage.xclock.keep)=0

.save v(vdd) v(vddd) v(azp) v(azn) v(out) v(vmid) v(fb) v(fb_gate)

.option klu

.control
* ----------------------------------------------------------------------------
*  Power-up in phi1
* ----------------------------------------------------------------------------
tran 1u 1.5m 0 10u uic
let stop_time = time[length(time)-1]
if stop_time < 1.4999m
  echo "power-up transient stopped early"
  quit 1
end
meas tran azp_level  find v(azp)  at=1.5m
meas tran azn_level  find v(azn)  at=1.5m
meas tran vdd_level  find v(vdd)  at=1.5m
meas tran vddd_level find v(vddd) at=1.5m
set azp_level  = $&azp_level
set azn_level  = $&azn_level
set vdd_level  = $&vdd_level
set vddd_level = $&vddd_level

* ----------------------------------------------------------------------------
*  Holds frozen, phi2 operating point
* ----------------------------------------------------------------------------
* The phi2 point is a fresh operating point, and which pivot threshold lets
* Newton solve it depends on the corner (sg13_hv at ff and 85 C, ss and
* -20 C).  The thresholds 0.01, 0.1 and 0.001 are tried in that order, and
* the first point that keeps the supply is the one the analysis below uses,
* because it takes its own point with the same options.  The power-up keeps
* the default, because a large threshold stalls the fast power-up transient.
alterparam phi2_point = 1
reset
alter v.xholds.vazp dc = $azp_level
alter v.xholds.vazn dc = $azn_level
alter r.xholds.razp = 1meg
alter r.xholds.razn = 1meg
alter vclk dc = $vddd_level
set supply_error = 1
foreach pivot 0.01 0.1 0.001
  if $supply_error > 1e-3
    option pivrel=$pivot
    op
    let point_error = abs(v(vdd) - $vdd_level)
    set supply_error = $&point_error
    echo "phi2 point with pivrel $pivot: supply error $supply_error V"
  end
end
let out_vmid = (v(out) - v(vmid))*1e3
echo "out_vmid_mv = $&out_vmid"
set out_vmid = $&out_vmid

* ----------------------------------------------------------------------------
*  Loop gain
* ----------------------------------------------------------------------------
alter lbreak = 1e15
alter cinject = 1e12
ac dec 40 1u 100meg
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

* The fallback operating point by transient starts the ramped supplies at
* 0 V, so a point without the supply is no phi2 point at all.
if $supply_error > 1e-3
  echo "no margin: the phi2 operating point was not found"
else
  if abs($out_vmid) > 5
    echo "no margin: OUT is more than 5 mV from VMID in the phi2 operating point"
  else
    if dc_real > 0
      echo "pm_deg = $&margin"
    else
      echo "no margin: the loop gain is positive at DC"
    end
  end
end
.endc
.end
