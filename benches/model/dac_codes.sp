model DAC code: TAP against BLIND at one code and SEARCH level
* ============================================================================
*  dac_codes.sp            DAC output at one code
* ============================================================================
* model/records.py runs this deck once for each code and SEARCH level, with
* its own code, search and pivot lines in place of the three below.
.param code = 64
.param search_high = 0
.option pivrel = 0.1

* ----------------------------------------------------------------------------
*  Supplies, bias and code
* ----------------------------------------------------------------------------
.param bit6 = {floor(code/64)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
Vdd     vdd  0 {vdd}
Vddd    vddd 0 {vddd}
Vcm     cm   0 {vcm}
Vref    vref 0 1.2
Xbias   vdd 0 ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
XMmain  ib_main ib_main 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMnull  ib_null ib_null 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMs2    ib_stage2 ib_stage2 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMcmp   ib_cmp ib_cmp 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Vc0     code0  0 {bit0*vddd}
Vc1     code1  0 {bit1*vddd}
Vc2     code2  0 {bit2*vddd}
Vc3     code3  0 {bit3*vddd}
Vc4     code4  0 {bit4*vddd}
Vc5     code5  0 {bit5*vddd}
Vc6     code6  0 {bit6*vddd}
Vsearch search 0 {search_high*vddd}

* ----------------------------------------------------------------------------
*  DAC with BLIND on the common mode
* ----------------------------------------------------------------------------
Xdac    vdd vddd 0 cm tap vref code0 code1 code2 code3 code4 code5 code6 search
+       ib_dac pedestal_dac

.option klu

.control
op
let difference = v(tap) - v(cm)
echo "tap_blind_v = $&difference"
echo "code_done = 1"
.endc
.end
