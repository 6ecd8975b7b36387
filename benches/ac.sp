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
Vdd     vdd_source  0 {vdd}
Rdd     vdd_source  vdd 1
Vddd    vddd_source 0 {vddd}
Rddd    vddd_source vddd 1
Xref    vmid vref 0 bench_references
Vclk    nclk_source 0 0
Rclk    nclk_source nclk 200
Xholds  azp azn auxp auxn 0 frozen_holds

Xact    act_string 0 detector_string
Vin     act act_string dc 0 ac 1
Xblind  blind 0 detector_string
Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe null freeze code_64
Xrst    rst_n 0 power_on_reset

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n null freeze c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load

.ic v(auxp)=1.0 v(auxn)=1.0 v(azp)=1.0 v(azn)=1.0
.nodeset v(xchan.out1)={vcm} v(xchan.fb)={vcm} v(xchan.tap)={vcm} v(xchan.xnull.nout)=1.0
+ v(xchan.vaux)=1.0 v(out)={vdd/2}

.control
* phi1 state from a 1.5 ms transient with the clock stopped in phi1.  Its
* initial solution holds the four hold nodes at their .ic values, which .op
* alone cannot find, and the nulling loop then settles.  AZP and AZN are
* then held and the phases switched to phi2.
tran 10u 1.5m
meas tran azp_level find v(azp) at=1.5m
meas tran azn_level find v(azn) at=1.5m
meas tran clock_high find v(vddd) at=1.5m
alter v.xholds.vazp dc = $&azp_level
alter v.xholds.vazn dc = $&azn_level
alter vclk dc = $&clock_high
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
echo "gain_db = $&gain_100"
echo "stage1_gain_db = $&stage1_100"
echo "stage1_peaking_db = $&peaking"
echo "stage1_10k_db = $&drop_10k"
echo "stage1_20k_db = $&drop_20k"
.endc
.end
