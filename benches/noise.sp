noise: average input noise 1 Hz to 1 kHz, frozen phi2, with folding factor
* ============================================================================
*  noise.sp                input noise estimate, frozen phi2
* ============================================================================
* ngspice has no periodic noise analysis, so this is a .noise estimate in the
* frozen amplify phase, with a folding factor of sqrt(2) (2 in power) on the
* whole spectrum.  The nulling amplifier's own noise is also sampled onto AZN
* in every phi1 and held through phi2.  The channel model (model/channel.py)
* puts the phi1 loop's noise bandwidth at 23 to 31 kHz, above half the clock
* frequency, and folds the nulling amplifier's white noise by 2.2 to 2.5.
* Its total stays below this estimate, because the frozen analysis keeps the
* nulling amplifier's flicker noise, which the autozero removes, and scales
* R1 and the main amplifier too.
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

.include benches/phi2_point.inc

* nodesets of this deck's hierarchy; phi2_point.inc gives the strings' and
* its parameters
.nodeset v(xchan.tap)={cm_start} v(xchan.inp)={cm_start}
+ v(xchan.fb)={cm_start} v(xchan.out1)={cm_start} v(xchan.vaux)={hold_start}
+ v(auxp)={hold_start} v(auxn)={hold_start} v(xchan.xnull.nout)={hold_start}
+ v(xchan.phi1)=0 v(xchan.phi1b)={high_start} v(xchan.phi2)={high_start}
+ v(xchan.phi2b)=0 v(xchan.xclock.frozen)=0
+ v(xchan.xclock.thawed)={high_start} v(xchan.xclock.keep)=0

* No .save: with one, ngspice saves no data for the noise analysis.

* No KLU here: it breaks .noise in ngspice 45.

.control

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
