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
Xpower  vdd vddd rst_n 0 power_up
Xref    vmid vref 0 bench_references powerup=1
Vclk    nclk_source 0 0
Rclk    nclk_source nclk 200
Xholds  azp azn 0 frozen_holds

Xact    act   0 detector_string powerup=1
Xblind  blind 0 detector_string powerup=1
Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe nulling freeze code_64

* ----------------------------------------------------------------------------
*  First stage and loop break
* ----------------------------------------------------------------------------
Xstage  vdd vddd 0 act blind out vmid vref nclk rst_n nulling freeze c0 c1 c2 c3 c4 c5 c6
+       search azp azn out1 fb fb auxp_drive auxp_gate sum2 sum2 ib_cmp ib_cmp
+       first_stage

* The driven side is a gate and nothing else, so a series voltage injection
* gives the return ratio exactly and keeps the DC loop closed.
Vinject auxp_gate auxp_drive dc 0 ac 1

.include benches/phi2_point.inc

* nodesets of this deck's hierarchy; phi2_point.inc gives the strings' and
* its parameters.  The AUXP hold sits alpha times the inserted offset from
* vaux.
.param auxp_start = {hold_start - phi2_point*0.05*vos_mv}
.nodeset v(xstage.tap)={cm_start} v(xstage.inp)={cm_start} v(fb)={cm_start}
+ v(out1)={cm_start} v(xstage.vaux)={hold_start} v(auxp_drive)={auxp_start}
+ v(auxp_gate)={auxp_start} v(xstage.auxn)={hold_start}
+ v(xstage.xnull.nout)={auxp_start} v(xstage.phi1)=0
+ v(xstage.phi1b)={high_start} v(xstage.phi2)={high_start} v(xstage.phi2b)=0
+ v(xstage.xclock.frozen)=0 v(xstage.xclock.thawed)={high_start}
+ v(xstage.xclock.keep)=0

.save v(vdd) v(vddd) v(azp) v(azn) v(out) v(vmid) v(auxp_drive) v(auxp_gate)

.option klu

.control

* ----------------------------------------------------------------------------
*  Loop gain
* ----------------------------------------------------------------------------
ac dec 40 1u 100meg
let loop = -v(auxp_drive)/v(auxp_gate)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let dc_real = real(loop[0])
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_vecnames
set wr_singlescale
wrdata nulling_loop.txt loop_re loop_im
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
