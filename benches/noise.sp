noise: input noise spectra of every device, frozen phi2
* ============================================================================
*  noise.sp                input noise estimate, frozen phi2
* ============================================================================
* The frozen amplify phase, by .noise.  ngspice has no periodic noise
* analysis, so the clocked estimate is made from this run's spectra, split
* by device, by the noise bench (model/noise_bench.py).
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
* A summary every point keeps each device's spectrum in the plot.
noise v(out) vin dec 20 1 1k 1
* Plot names carry a number shared by every analysis of the run, which the
* tries above change, so the plots are taken by position: the integrated
* noise is current after the analysis, and the spectrum is the one before.
let average = inoise_total/sqrt(999)*1e9
echo "frozen_noise_nv = $&average"
setplot previous
set filetype=ascii
write noise_spectra.raw
let density_1k = inoise_spectrum[length(inoise_spectrum)-1]*1e9
let density_10 = inoise_spectrum[20]*1e9
echo "density_10hz_nv = $&density_10"
echo "density_1khz_nv = $&density_1k"
echo "noise_done = 1"
.endc
.end
