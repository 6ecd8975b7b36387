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

noise v(out) vin dec 20 1 1k
setplot noise1
let density_1k = inoise_spectrum[length(inoise_spectrum)-1]*1e9
let density_10 = inoise_spectrum[20]*1e9
echo "density_10hz_nv = $&density_10"
echo "density_1khz_nv = $&density_1k"
setplot noise2
let average = inoise_total/sqrt(999)*1e9
let estimate = average*1.41421356
echo "noise_nv = $&estimate"
echo "frozen_noise_nv = $&average"
echo "folding_factor = 1.41421356"
.endc
.end
