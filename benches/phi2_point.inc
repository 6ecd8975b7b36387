* ============================================================================
*  phi2_point.inc          power-up in phi1, then the frozen phi2 point
* ============================================================================
* The recipe of the frozen-phase benches (ac, noise, loop_main, loop_nulling,
* loop_stage2).  A deck includes it after its sources and channel, then gives
* nodesets for its own hierarchy from the parameters below, and runs its
* analysis in a .control block of its own, which ngspice runs after this one.
* The deck needs the sources Xholds (frozen_holds) and Vclk, and the nodes
* vdd, vddd, azp, azn, out and vmid.  After this block the variables
* supply_error (V) and out_vmid (mV) and the vector out_vmid hold the phi2
* point's checks.
*
* The phi2 point is solved afresh, without the state of the power-up, and at
* slow it converges only when started near the expected levels.  The freeze
* latch holds its state while NCLK is high, so it is started unfrozen.  A uic
* transient takes nodesets as its initial state, so they stay at 0 V until
* phi2_point is set after the power-up.
.param phi2_point  = 0
.param cm_start    = {phi2_point*vcm}
.param diode_start = {phi2_point*string_drop/6}
.param hold_start  = {phi2_point*1.2}
.param high_start  = {phi2_point*vdd}
.nodeset v(act)={cm_start} v(blind)={cm_start} v(out)={high_start/2}
+ v(xact.n5)={cm_start + diode_start}   v(xact.n4)={cm_start + 2*diode_start}
+ v(xact.n3)={cm_start + 3*diode_start} v(xact.n2)={cm_start + 4*diode_start}
+ v(xact.n1)={cm_start + 5*diode_start}
+ v(xblind.n5)={cm_start + diode_start}   v(xblind.n4)={cm_start + 2*diode_start}
+ v(xblind.n3)={cm_start + 3*diode_start} v(xblind.n2)={cm_start + 4*diode_start}
+ v(xblind.n1)={cm_start + 5*diode_start}

.control
* ----------------------------------------------------------------------------
*  Power-up in phi1
* ----------------------------------------------------------------------------
* A 5 us step cap: with 10 us the slow loop_nulling run at -15 mV stopped at
* 84.2 us with a non-finite iterate (design notes 8.5).
tran 1u 1.5m 0 5u uic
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
* -20 C).  The thresholds 0.01, 0.1, 0.001 and 0.5 are tried in that order, and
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
foreach pivot 0.01 0.1 0.001 0.5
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
.endc
