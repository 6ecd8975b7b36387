ac: closed-loop gain at 100 Hz with the phases frozen in phi2
* ============================================================================
*  ac.sp                   channel gain, frozen phi2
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

Xact    act_string 0 detector_string powerup=1
Vin     act act_string dc 0 ac 1
Xblind  blind 0 detector_string powerup=1
Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe nulling freeze code_64

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n nulling freeze c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load

.include benches/phi2_point.inc

* nodesets of this deck's hierarchy; phi2_point.inc gives the strings' and
* its parameters
.nodeset v(xchan.tap)={cm_start} v(xchan.inp)={cm_start}
+ v(xchan.fb)={cm_start} v(xchan.out1)={cm_start} v(xchan.vaux)={hold_start}
+ v(auxp)={hold_start} v(auxn)={hold_start} v(xchan.xnull.nout)={hold_start}
+ v(xchan.phi1)=0 v(xchan.phi1b)={high_start} v(xchan.phi2)={high_start}
+ v(xchan.phi2b)=0 v(xchan.xclock.frozen)=0
+ v(xchan.xclock.thawed)={high_start} v(xchan.xclock.keep)=0

.save v(vdd) v(vddd) v(azp) v(azn) v(out) v(vmid) v(xchan.out1)

.option klu

.control

* ----------------------------------------------------------------------------
*  Gain
* ----------------------------------------------------------------------------
ac dec 20 1 100k
let channel_db = vdb(out)
let stage1_db = vdb(xchan.out1)
meas ac gain_100 find channel_db at=100
meas ac stage1_100 find stage1_db at=100
meas ac stage1_peak max stage1_db from=10 to=20k
meas ac stage1_10k find stage1_db at=10k
meas ac stage1_20k find stage1_db at=20k
let peaking = stage1_peak - stage1_100
let drop_10k = stage1_10k - stage1_100
let drop_20k = stage1_20k - stage1_100
echo "stage1_gain_db = $&stage1_100"
echo "stage1_peaking_db = $&peaking"
echo "stage1_10k_db = $&drop_10k"
echo "stage1_20k_db = $&drop_20k"

* response for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt channel_db stage1_db

* The fallback operating point by transient starts the ramped supplies at
* 0 V, so a point without the supply is no phi2 point at all.
if $supply_error > 1e-3
  echo "no gain: the phi2 operating point was not found"
else
  echo "gain_db = $&gain_100"
end
.endc
.end
