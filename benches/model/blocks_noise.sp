model noise: input-referred noise of each block at the corner, phi2
* ============================================================================
*  blocks_noise.sp         block noise for the channel model
* ============================================================================
.include cells/readout.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
* The aux gates take a noiseless copy of vaux, so each amplifier's figure
* holds its own noise only.
Vdd     vdd  0 {vdd}
Vmid    vmid 0 {vdd/2}
Vcm     cm   0 {vcm}
Xbias   vdd 0 ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
XMdac   ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMcmp   ib_cmp ib_cmp 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Eaux    aux_copy 0 vaux 0 1

* ----------------------------------------------------------------------------
*  Main amplifier as a follower
* ----------------------------------------------------------------------------
Vmain   main_inp cm dc 0 ac 1
Xmain   vdd 0 main_inp main_out aux_copy aux_copy main_out ib_main main_amp

* ----------------------------------------------------------------------------
*  Nulling amplifier in phi2
* ----------------------------------------------------------------------------
* As in blocks_ac.sp.  The AZN hold floats above a microhertz, so the leakage
* noise of its open switch is included.
Vphi2   phi2  0 {vdd}
Vphi1b  phi1b 0 {vdd}
Vnull_p null_inp cm dc 0 ac 1
Vazp    azp   aux_copy dc 0
Lhold   null_out azn 1e18
Xnull   vdd 0 null_inp cm null_out null_auxn azp azn 0 phi1b phi2 0 vaux ib_null 0
+       nulling_amp

* ----------------------------------------------------------------------------
*  Second stage
* ----------------------------------------------------------------------------
Vin2    in2   cm  dc 0 ac 1
Xstage2 vdd 0 in2 cm vmid out2 ib_stage2 sum2 sum2 second_stage

* ----------------------------------------------------------------------------
*  Detector string
* ----------------------------------------------------------------------------
* The DAC is left out: with it the operating point at slow found no way
* past the transient fallback in several minutes.  blocks_ac.sp gives its
* tap resistance instead.
Xactive active 0 detector_string

.option klu=0

.control
set wr_vecnames
set wr_singlescale

* ----------------------------------------------------------------------------
*  Operating point
* ----------------------------------------------------------------------------
set point_error = 1
foreach pivot 0.1 0.01 0.001
  if $point_error > 0
    option pivrel=$pivot
    op
    let hold_error = abs(v(null_out) - v(azn))
    let follower_error = abs(v(main_out) - v(cm))
    let stage2_error = abs(v(out2) - v(vmid))
    set point_error = 0
    if hold_error > 1e-3
      set point_error = 1
    end
    if follower_error > 0.02
      set point_error = 1
    end
    if stage2_error > 0.5
      set point_error = 1
    end
    echo "noise point with pivrel $pivot: error $point_error"
  end
end
if $point_error > 0
  echo "no block noise: no operating point passed its checks"
  quit 1
end

* ----------------------------------------------------------------------------
*  Noise, one block at a time
* ----------------------------------------------------------------------------
* Each noise analysis leaves its spectrum one plot before the current one.
noise v(main_out) vmain dec 20 0.1 10meg
setplot previous
wrdata main_noise.txt inoise_spectrum

noise v(null_out) vnull_p dec 20 0.1 10meg
setplot previous
wrdata nulling_noise.txt inoise_spectrum

noise v(out2) vin2 dec 20 0.1 10meg
setplot previous
wrdata second_stage_noise.txt inoise_spectrum

noise v(active) vin2 dec 20 0.1 10meg
setplot previous
wrdata string_noise.txt onoise_spectrum
echo "noise_done = 1"
.endc
.end
