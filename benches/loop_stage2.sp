loop_stage2: phase margin of the second-stage feedback loop, frozen phi2
* ============================================================================
*  loop_stage2.sp          second-stage loop, broken at the inverting gate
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
Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe nulling freeze code_64

* ----------------------------------------------------------------------------
*  Channel and loop break
* ----------------------------------------------------------------------------
* The trim comparator takes the bias block's output here, so the fixture's
* stand-in diode is grounded.
Xstage  vdd vddd 0 act blind out vmid vref nclk rst_n nulling freeze c0 c1 c2 c3 c4 c5 c6
+       search azp azn out1 fb fb auxp auxp sum2 gate2 ib_cmp 0 first_stage
Xcmp    vdd vddd 0 out vmid cmp_en strobe cmp ib_cmp trim_comparator

* The driven side is the input pair's gate alone, so a series voltage
* injection gives the return ratio and keeps the DC loop closed.
Vinject gate2 sum2 dc 0 ac 1

* ----------------------------------------------------------------------------
*  Sampling load
* ----------------------------------------------------------------------------
* The load tracks OUT only while its clock is low, and the frozen phi2 point
* holds NCLK high, so the load takes a clock of its own.  It is low through
* the power-up and the first loop analysis and high for the second.  In the
* channel the load tracks in phi1, but the second stage sees the first
* stage's phase only through the source impedance of OUT1.
Vsample sample_source 0 0
Rsample sample_source sample_clock 200
Xload   out vmid sample_clock 0 sampling_load

.include benches/phi2_point.inc

* nodesets of this deck's hierarchy; phi2_point.inc gives the strings' and
* its parameters
.nodeset v(xstage.tap)={cm_start} v(xstage.inp)={cm_start} v(fb)={cm_start}
+ v(out1)={cm_start} v(xstage.vaux)={hold_start} v(auxp)={hold_start}
+ v(xstage.auxn)={hold_start} v(xstage.xnull.nout)={hold_start}
+ v(xstage.phi1)=0 v(xstage.phi1b)={high_start} v(xstage.phi2)={high_start}
+ v(xstage.phi2b)=0 v(xstage.xclock.frozen)=0
+ v(xstage.xclock.thawed)={high_start} v(xstage.xclock.keep)=0

.save v(vdd) v(vddd) v(azp) v(azn) v(out) v(vmid) v(sum2) v(gate2)

.option klu

.control

* ----------------------------------------------------------------------------
*  Bias current of the second stage
* ----------------------------------------------------------------------------
let stage2_bias = @n.xstage.xstage2.xamp.xnb.nsg13_hv_nmos[ids]*1e6
echo "ib_stage2_ua = $&stage2_bias"

* ----------------------------------------------------------------------------
*  Loop gain, sampling capacitor connected
* ----------------------------------------------------------------------------
ac dec 40 1m 100meg
let loaded = -v(sum2)/v(gate2)
let loaded_db = db(loaded)
let loaded_phase = cph(loaded)*180/pi
let loaded_real = real(loaded[0])
meas ac ugf_loaded when loaded_db=0 fall=last
meas ac phase_loaded find loaded_phase at=ugf_loaded
let margin_loaded = 180 + phase_loaded

* kept as variables, since the vectors stay behind in this plot
set loaded_real   = $&loaded_real
set margin_loaded = $&margin_loaded
set ugf_loaded    = $&ugf_loaded

* ----------------------------------------------------------------------------
*  Loop gain, sampling capacitor in reset
* ----------------------------------------------------------------------------
* The operating point is solved afresh with the load's clock high, and as
* for the phi2 point its pivot threshold is searched: at three crossings
* with 1.6 V common mode the first threshold lost the supply here.
alter vsample dc = $vddd_level
set reset_error = 1
foreach pivot 0.01 0.1 0.001
  if $reset_error > 1e-3
    option pivrel=$pivot
    op
    let point_error = abs(v(vdd) - $vdd_level)
    set reset_error = $&point_error
    echo "reset point with pivrel $pivot: supply error $reset_error V"
  end
end
let reset_out_vmid = (v(out) - v(vmid))*1e3
set reset_out_vmid = $&reset_out_vmid
ac dec 40 1m 100meg
let unloaded = -v(sum2)/v(gate2)
let unloaded_db = db(unloaded)
let unloaded_phase = cph(unloaded)*180/pi
let unloaded_real = real(unloaded[0])
let dc_db = unloaded_db[0]
meas ac ugf_unloaded when unloaded_db=0 fall=last
meas ac phase_unloaded find unloaded_phase at=ugf_unloaded
let margin_unloaded = 180 + phase_unloaded

let margin = margin_unloaded
if $margin_loaded < margin_unloaded
  let margin = $margin_loaded
end
let ugf = ugf_unloaded
if $ugf_loaded > ugf_unloaded
  let ugf = $ugf_loaded
end
echo "dc_gain_db = $&dc_db"
echo "ugf_hz = $&ugf"
echo "ugf_loaded_hz = $ugf_loaded"

* The fallback operating point by transient starts the ramped supplies at
* 0 V, so a point without the supply is no phi2 point at all.
if $supply_error > 1e-3 | $reset_error > 1e-3
  echo "no margin: the phi2 operating point was not found"
else
  if abs($out_vmid) > 5 | abs($reset_out_vmid) > 5
    echo "no margin: OUT is more than 5 mV from VMID in the phi2 operating point"
  else
    if $loaded_real > 0 & unloaded_real > 0
      echo "pm_loaded_deg = $margin_loaded"
      echo "pm_unloaded_deg = $&margin_unloaded"
      echo "pm_deg = $&margin"
    else
      echo "no margin: the loop gain is positive at DC"
    end
  end
end
.endc
.end
