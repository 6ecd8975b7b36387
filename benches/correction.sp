correction: remaining offset with a main-amplifier offset inserted
* ============================================================================
*  correction.sp           correction range of the nulling loop
* ============================================================================
* As the idle bench, with vos_mv in series with the main amplifier's
* non-inverting gate.  RST_N holds the four holds at vaux until 200 us, so
* the nulling loop has to carry AUXP about 50 times vos_mv away from vaux.
.include cells/readout.spice
.include benches/fixture.inc
.include benches/offset_fixture.inc

.param vos_mv = 0

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
Vdd     vdd_source  0 dc {vdd} pwl(0 0 10u {vdd})
Rdd     vdd_source  vdd 1
Vddd    vddd_source 0 dc {vddd} pwl(0 0 10u {vddd})
Rddd    vddd_source vddd 1
Xref    vmid vref 0 bench_references powerup=1
Xclk    nclk 0 nulling_clock
Xguard  0 step_guard
Xact    act   0 detector_string powerup=1
Xblind  blind 0 detector_string powerup=1

Rnull   0 nulling 1k
Rfreeze 0 freeze 1k
Vrst    rst_source 0 pwl(0 0 200u 0 200.005u {vddd})
Rrst    rst_source rst_n 1k

* ----------------------------------------------------------------------------
*  First stage, second stage and load
* ----------------------------------------------------------------------------
Xstage vdd vddd 0 act blind out vmid nclk rst_n nulling freeze azp azn auxp auxn out1
+      offset_stage
Xload  out vmid nclk 0 sampling_load

.save v(out) v(vmid) v(act) v(out1) v(azp) v(azn) v(auxp) v(auxn) v(xstage.vaux)
.save v(xstage.xnull.nout)

.option klu

.control
tran 0.1u 1610u 0 2u uic
let stop_time = time[length(time)-1]
if stop_time < 1609.9u
  echo "transient stopped early"
  quit 1
end

meas tran out_avg   avg v(out)          from=1260u to=1610u
meas tran vmid_avg  avg v(vmid)         from=1260u to=1610u
meas tran early_out avg v(out)          from=910u  to=1260u
meas tran out1_avg  avg v(out1)         from=1260u to=1610u
meas tran act_avg   avg v(act)          from=1260u to=1610u
meas tran auxp_end  find v(auxp)        at=1610u
meas tran auxn_end  find v(auxn)        at=1610u
meas tran azp_end   find v(azp)         at=1610u
meas tran azn_end   find v(azn)         at=1610u
meas tran vaux_end  find v(xstage.vaux) at=1610u

let offset = (out_avg - vmid_avg)/2020*1e6
let drift = (out_avg - early_out)/2020*1e6
let out1_act = (out1_avg - act_avg)*1e3
let correction = (auxp_end - auxn_end)*1e3
echo "offset_uv = $&offset"
echo "drift_uv = $&drift"
echo "out1_act_mv = $&out1_act"
echo "auxp_v = $&auxp_end"
echo "auxn_v = $&auxn_end"
echo "azp_v = $&azp_end"
echo "azn_v = $&azn_end"
echo "vaux_v = $&vaux_end"
echo "correction_mv = $&correction"

* The clocked correction factor is the inserted offset over the remaining
* one, so it is printed only with an offset inserted.
let vos_inserted = @v.xstage.vos[dc]
if abs(vos_inserted) > 0.5m
  let correction_gain = 20*log10(abs(vos_inserted*1e6/offset))
  echo "correction_db = $&correction_gain"
end

* ----------------------------------------------------------------------------
*  Holds at the phase edges of the last period
* ----------------------------------------------------------------------------
* NCLK falls at 1540 us (phi1 follows) and rises at 1575 us (phi2 follows).
* Each edge is read 0.1 us before NCLK moves and 0.5 us after, once the
* non-overlap gap has passed and the output node has shared its charge.
meas tran auxp_p1_before find v(auxp)             at=1539.9u
meas tran auxp_p1_after  find v(auxp)             at=1540.5u
meas tran auxp_p1_end    find v(auxp)             at=1574.9u
meas tran auxp_p2_after  find v(auxp)             at=1575.5u
meas tran auxp_p2_end    find v(auxp)             at=1609.9u
meas tran azn_p1_before  find v(azn)              at=1539.9u
meas tran azn_p1_after   find v(azn)              at=1540.5u
meas tran azn_p1_end     find v(azn)              at=1574.9u
meas tran azn_p2_after   find v(azn)              at=1575.5u
meas tran azn_p2_end     find v(azn)              at=1609.9u
meas tran nout_p1_before find v(xstage.xnull.nout) at=1539.9u
meas tran nout_p1_after  find v(xstage.xnull.nout) at=1540.5u
meas tran nout_p1_end    find v(xstage.xnull.nout) at=1574.9u
meas tran nout_p2_after  find v(xstage.xnull.nout) at=1575.5u
meas tran nout_p2_end    find v(xstage.xnull.nout) at=1609.9u
meas tran auxp_period    avg  v(auxp)             from=1540u to=1610u
meas tran azn_phase1     avg  v(azn)              from=1540u to=1575u
meas tran out1_phase1    avg  v(out1)             from=1540u to=1575u
meas tran out1_phase2    avg  v(out1)             from=1575u to=1610u

let auxp_p1_before_mv = auxp_p1_before*1e3
let auxp_p1_after_mv  = auxp_p1_after*1e3
let auxp_p1_end_mv    = auxp_p1_end*1e3
let auxp_p2_after_mv  = auxp_p2_after*1e3
let auxp_p2_end_mv    = auxp_p2_end*1e3
let azn_p1_before_mv  = azn_p1_before*1e3
let azn_p1_after_mv   = azn_p1_after*1e3
let azn_p1_end_mv     = azn_p1_end*1e3
let azn_p2_after_mv   = azn_p2_after*1e3
let azn_p2_end_mv     = azn_p2_end*1e3
let nout_p1_before_mv = nout_p1_before*1e3
let nout_p1_after_mv  = nout_p1_after*1e3
let nout_p1_end_mv    = nout_p1_end*1e3
let nout_p2_after_mv  = nout_p2_after*1e3
let nout_p2_end_mv    = nout_p2_end*1e3
let auxp_excess_mv    = (auxp_period - auxp_p2_end)*1e3
let azn_excess_mv     = (azn_phase1 - azn_p1_end)*1e3
let out1_p1_mv        = (out1_phase1 - act_avg)*1e3
let out1_p2_mv        = (out1_phase2 - act_avg)*1e3
echo "auxp_p1_before_mv = $&auxp_p1_before_mv"
echo "auxp_p1_after_mv = $&auxp_p1_after_mv"
echo "auxp_p1_end_mv = $&auxp_p1_end_mv"
echo "auxp_p2_after_mv = $&auxp_p2_after_mv"
echo "auxp_p2_end_mv = $&auxp_p2_end_mv"
echo "azn_p1_before_mv = $&azn_p1_before_mv"
echo "azn_p1_after_mv = $&azn_p1_after_mv"
echo "azn_p1_end_mv = $&azn_p1_end_mv"
echo "azn_p2_after_mv = $&azn_p2_after_mv"
echo "azn_p2_end_mv = $&azn_p2_end_mv"
echo "nout_p1_before_mv = $&nout_p1_before_mv"
echo "nout_p1_after_mv = $&nout_p1_after_mv"
echo "nout_p1_end_mv = $&nout_p1_end_mv"
echo "nout_p2_after_mv = $&nout_p2_after_mv"
echo "nout_p2_end_mv = $&nout_p2_end_mv"
echo "auxp_excess_mv = $&auxp_excess_mv"
echo "azn_excess_mv = $&azn_excess_mv"
echo "out1_p1_mv = $&out1_p1_mv"
echo "out1_p2_mv = $&out1_p2_mv"
.endc
.end
