idle: offset and supply current with the nulling clock running
* ============================================================================
*  idle.sp                 offset and supply current, clock running
* ============================================================================
* The supplies ramp from 0 in 10 us and RST_N holds the four hold nodes at
* vaux until 200 us, when the first stage has left its power-up transient.
* The offset and current are averaged over the last five periods.
.include cells/readout.spice
.include benches/fixture.inc
.include benches/hold_start.inc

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

Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe nulling freeze code_64
Vrst    rst_source 0 pwl(0 0 200u 0 200.005u {vddd})
Rrst    rst_source rst_n 1k

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n nulling freeze c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load

.save v(vdd) v(out) v(vmid) v(act) v(azp) v(azn) v(auxp) v(auxn) v(xchan.vaux)
+     v(xchan.out1) v(xchan.phi1) v(xchan.phi2) v(xload.sample) i(vdd) i(vddd)

.option klu

.control
tran 0.1u 1610u 0 2u uic
let stop_time = time[length(time)-1]
if stop_time < 1609.9u
  echo "transient stopped early"
  quit 1
end

meas tran out_avg   avg v(out)        from=1260u to=1610u
meas tran vmid_avg  avg v(vmid)       from=1260u to=1610u
meas tran out1_avg  avg v(xchan.out1) from=1260u to=1610u
meas tran act_avg   avg v(act)        from=1260u to=1610u
meas tran idd_avg   avg i(vdd)        from=1260u to=1610u
meas tran iddd_avg  avg i(vddd)       from=1260u to=1610u
meas tran early_out avg v(out)        from=910u  to=1260u
meas tran azp_end   find v(azp) at=1610u
meas tran azn_end   find v(azn) at=1610u
meas tran auxp_end  find v(auxp) at=1610u
meas tran auxn_end  find v(auxn) at=1610u
meas tran vaux_end  find v(xchan.vaux) at=1610u
meas tran azp_reset  find v(azp) at=199u
meas tran azn_reset  find v(azn) at=199u
meas tran auxp_reset find v(auxp) at=199u
meas tran auxn_reset find v(auxn) at=199u
meas tran vaux_reset find v(xchan.vaux) at=199u

* non-overlap gaps of the period after 1500 us, 50 % points: NCLK rises at
* 1505 us (phi1 falls, then phi2 rises) and falls at 1540 us
let half_vdd = v(vdd)[length(time)-1]/2
meas tran phi1_fall when v(xchan.phi1)=$&half_vdd fall=1 td=1500u
meas tran phi2_rise when v(xchan.phi2)=$&half_vdd rise=1 td=1500u
meas tran phi2_fall when v(xchan.phi2)=$&half_vdd fall=1 td=1500u
meas tran phi1_rise when v(xchan.phi1)=$&half_vdd rise=1 td=1500u

let offset = (out_avg - vmid_avg)/2020*1e6
let drift = (out_avg - early_out)/2020*1e6
let idd = -idd_avg*1e6
let iddd = -iddd_avg*1e6
let out1_act = (out1_avg - act_avg)*1e3
let gap_12 = (phi2_rise - phi1_fall)*1e9
let gap_21 = (phi1_rise - phi2_fall)*1e9
let window = (time ge 1260u) and (time lt 1610u)
let points = mean(window)*length(window)/5
echo "offset_uv = $&offset"
echo "drift_uv = $&drift"
echo "idd_ua = $&idd"
echo "iddd_ua = $&iddd"
echo "out1_act_mv = $&out1_act"
echo "azp_v = $&azp_end"
echo "azn_v = $&azn_end"
echo "auxp_v = $&auxp_end"
echo "auxn_v = $&auxn_end"
echo "vaux_v = $&vaux_end"
echo "gap_12_ns = $&gap_12"
echo "gap_21_ns = $&gap_21"
echo "points_per_period = $&points"
echo "azp_reset_v = $&azp_reset"
echo "azn_reset_v = $&azn_reset"
echo "auxp_reset_v = $&auxp_reset"
echo "auxn_reset_v = $&auxn_reset"
echo "vaux_reset_v = $&vaux_reset"

* ----------------------------------------------------------------------------
*  Power-up settling
* ----------------------------------------------------------------------------
* OUT is taken as the next stage holds it, the load capacitor's node 0.1 us
* before each NCLK rising edge (35 us + k * 70 us), from the first edge
* after RST_N rises at 200 us.  The final value is the mean of the last five
* held samples, which span the offset window.  settle_us runs from the
* release to the first held sample after which every held sample stays
* within 20.2 mV of the final value (10 uV at the input).  A record that
* ends outside the band gives no figure.
linearize v(xload.sample) v(vmid)
let held = vector(20)
let held_time = vector(20)
let k = 0
while k < 20
  let held_time[k] = 245u + k*70u - 0.1u
  let n = floor(held_time[k]/0.1u + 0.5)
  let held[k] = v(xload.sample)[n] - v(vmid)[n]
  let k = k + 1
end
let held_final = mean(held[15,19])
let held_mv = 1e3*held_final
echo "out_held_mv = $&held_mv"

let last_out = -1
let k = 0
while k < 20
  if abs(held[k] - held_final) gt 20.2e-3
    let last_out = k
  end
  let k = k + 1
end
if last_out lt 19
  let settle = (held_time[last_out + 1] - 200u)*1e6
  echo "settle_us = $&settle"
else
  echo "held output still outside the settling band at the end of the record"
end
.endc
.end
