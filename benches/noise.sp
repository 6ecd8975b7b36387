noise: average input noise 1 Hz to 1 kHz, frozen phi2, with folding factor
* ============================================================================
*  noise.sp                input noise estimate, frozen phi2
* ============================================================================
* ngspice has no periodic noise analysis, so this is a .noise estimate in the
* frozen amplify phase.  The nulling amplifier's own noise is also sampled
* onto AZN in every phi1 and held through phi2.  Its phi1 loop has a noise
* bandwidth below half the clock frequency, so the held sample adds at most
* its continuous density once more (2 * B_n / f_clk <= 1).  The estimate
* applies that bound to the whole spectrum: folding factor sqrt(2), in power
* a factor 2.  The result is conservative because R1 and the main amplifier,
* which are not sampled, are scaled too.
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

Xact    act_string 0 detector_string powerup=1
Vin     act act_string dc 0 ac 1
Xblind  blind 0 detector_string powerup=1
Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe null freeze code_64

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n null freeze c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load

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
.nodeset v(act)={cm_start} v(blind)={cm_start} v(xchan.tap)={cm_start} v(xchan.inp)={cm_start}
+ v(xchan.fb)={cm_start} v(xchan.out1)={cm_start} v(out)={high_start/2}
+ v(xact.n5)={cm_start + diode_start}   v(xact.n4)={cm_start + 2*diode_start}
+ v(xact.n3)={cm_start + 3*diode_start} v(xact.n2)={cm_start + 4*diode_start}
+ v(xact.n1)={cm_start + 5*diode_start}
+ v(xblind.n5)={cm_start + diode_start}   v(xblind.n4)={cm_start + 2*diode_start}
+ v(xblind.n3)={cm_start + 3*diode_start} v(xblind.n2)={cm_start + 4*diode_start}
+ v(xblind.n1)={cm_start + 5*diode_start}
+ v(xchan.vaux)={hold_start} v(auxp)={hold_start} v(auxn)={hold_start} v(xchan.xnull.nout)={hold_start}
+ v(xchan.phi1)=0 v(xchan.phi1b)={high_start} v(xchan.phi2)={high_start} v(xchan.phi2b)=0
+ v(xchan.xclock.frozen)=0 v(xchan.xclock.thawed)={high_start} v(xchan.xclock.keep)=0

* No .save: with one, ngspice saves no data for the noise analysis.

* No KLU here: it breaks .noise in ngspice 45.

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

* ----------------------------------------------------------------------------
*  Noise
* ----------------------------------------------------------------------------
* The fallback operating point by transient starts the ramped supplies at
* 0 V, so a point without the supply is no phi2 point at all.
if $supply_error > 1e-3
  echo "no noise: the phi2 operating point was not found"
  quit 1
end
noise v(out) vin dec 20 1 1k
* Plot names carry a number shared by every analysis of the run, which the
* tries above change, so the plots are taken by position: the integrated
* noise is current after the analysis, and the spectrum is the one before.
let average = inoise_total/sqrt(999)*1e9
let estimate = average*1.41421356
echo "noise_nv = $&estimate"
echo "frozen_noise_nv = $&average"
echo "folding_factor = 1.41421356"
setplot previous
let density_1k = inoise_spectrum[length(inoise_spectrum)-1]*1e9
let density_10 = inoise_spectrum[20]*1e9
echo "density_10hz_nv = $&density_10"
echo "density_1khz_nv = $&density_1k"
.endc
.end
