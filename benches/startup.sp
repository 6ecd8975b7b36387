bias start-up on a 10 us supply ramp
* ==========================================================================
*  startup.sp              bias start-up and settling testbench
* ==========================================================================

.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
*  Supply ramp
* --------------------------------------------------------------------------
Vsupply  supply  0    pwl(0 0 10u 0 20u {vdd})
Rsupply  supply  vdd  10

* --------------------------------------------------------------------------
*  Bias and diode loads
* --------------------------------------------------------------------------
Xbias    vdd 0 ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias

Vmain    ib_main   load_main    0
Vnull    ib_null   load_null    0
Vstage2  ib_stage2 load_stage2  0
Vdac     ib_dac    load_dac     0
Vcmp     ib_cmp    load_cmp     0
Xmain    load_main    load_main    0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Xnull    load_null    load_null    0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Xstage2  load_stage2  load_stage2  0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Xdac     load_dac     load_dac     0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Xcmp     load_cmp     load_cmp     0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u

.save i(Vmain) i(Vnull) i(Vstage2) i(Vdac) i(Vcmp) i(Vsupply) v(vaux)

* --------------------------------------------------------------------------
*  Run and measure
* --------------------------------------------------------------------------
.control
tran 20n 300u 0 100n
let ramp_end = 20u
let imain = i(Vmain)
let last = length(imain) - 1
let final = imain[last]

* The last sample outside the 5 % band sets the settling time. A dead core
* leaves final near zero, which is reported as a huge settling time instead.
let outside = abs(imain - final) gt 0.05 * abs(final)
let settle = (vecmax(outside * time) - ramp_end) * 1e6
if settle < 0
  let settle = 0
end
if final < 0.2e-6
  let settle = 1e6
end

let ib_main_ua   = final * 1e6
let ib_null_ua   = i(Vnull)[last] * 1e6
let ib_stage2_ua = i(Vstage2)[last] * 1e6
let ib_dac_ua    = i(Vdac)[last] * 1e6
let ib_cmp_ua    = i(Vcmp)[last] * 1e6
let idd_ua       = -i(Vsupply)[last] * 1e6
let vaux_v       = v(vaux)[last]
echo "settle_us = $&settle"
echo "ib_main_ua = $&ib_main_ua"
echo "ib_null_ua = $&ib_null_ua"
echo "ib_stage2_ua = $&ib_stage2_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "idd_ua = $&idd_ua"
echo "vaux_v = $&vaux_v"
.endc

.end
