idle: offset and supply current with the nulling clock running
* ============================================================================
*  idle.sp                 offset and supply current, clock running
* ============================================================================
* The supplies ramp from 0 in 10 us and RST_N holds the four hold nodes at
* vaux until 200 us, when the first stage has left its power-up transient.
* The offset and current are averaged over the last five periods.
.include cells/readout.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
Vdd     vdd_source  0 dc {vdd} pwl(0 0 10u {vdd})
Rdd     vdd_source  vdd 1
Vddd    vddd_source 0 dc {vddd} pwl(0 0 10u {vddd})
Rddd    vddd_source vddd 1
Xref    vmid vref 0 bench_references powerup=1
Xclk    nclk 0 nulling_clock
Xact    act   0 detector_string powerup=1
Xblind  blind 0 detector_string powerup=1

Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe null freeze code_64
Vrst    rst_source 0 pwl(0 0 200u 0 200.005u {vddd})
Rrst    rst_source rst_n 1k

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n null freeze c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load

.save v(vdd) v(out) v(vmid) v(act) v(azp) v(azn) v(auxp) v(auxn) v(xchan.vaux)
+     v(xchan.out1) v(xchan.phi1) v(xchan.phi2) i(vdd) i(vddd)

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
.endc
.end
