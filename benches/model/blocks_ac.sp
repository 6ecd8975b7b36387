model blocks: responses of each block at the corner, phases frozen in phi2
* ============================================================================
*  blocks_ac.sp            block responses for the channel model
* ============================================================================
.include cells/readout.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
Vdd     vdd  0 {vdd}
Vddd    vddd 0 {vddd}
Vmid    vmid 0 {vdd/2}
Vcm     cm   0 {vcm}
Vref    vref 0 1.2
Xbias   vdd 0 ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
XMcmp   ib_cmp ib_cmp 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u

* ----------------------------------------------------------------------------
*  First stage without the nulling amplifier
* ----------------------------------------------------------------------------
* OUT1 carries R3 to the second stage's virtual ground, as in the channel.
.param stage2_input = {(20*vcm + vdd/2)/21}
Vtap    tap   cm  dc 0
Vact    act   cm  dc 0 ac 1
Vauxp   auxp  vaux dc 0 ac 0
Xfb     act fb out1 0 feedback_network
Xmain   vdd 0 tap fb auxp vaux out1 ib_main main_amp
Xload   out1 r3_end 0 rhigh_unit
Vr3     r3_end 0 {stage2_input}
Cw_out1 out1 0 20f

* ----------------------------------------------------------------------------
*  Second stage
* ----------------------------------------------------------------------------
Vin2    in2   cm  dc 0 ac 0
Vref2   ref2  cm  dc 0 ac 0
Xstage2 vdd 0 in2 ref2 vmid out2 ib_stage2 sum2 sum2 second_stage
Cw_out2 out2 0 30f

* ----------------------------------------------------------------------------
*  Nulling amplifier in phi2
* ----------------------------------------------------------------------------
* The 1e18 H inductor closes the phi1 loop from the output to the AZN hold
* at DC only, so the operating point nulls the amplifier's own offset and
* the response above a microhertz is open loop.
Vphi2   phi2  0 {vdd}
Vphi1b  phi1b 0 {vdd}
Vnull_p null_inp cm dc 0 ac 0
Vazp    azp   vaux dc 0 ac 0
Lhold   null_out azn 1e18
Xnull   vdd 0 null_inp cm null_out null_auxn azp azn 0 phi1b phi2 0 vaux ib_null 0
+       nulling_amp

* ----------------------------------------------------------------------------
*  DAC tap and input selection, BLIND held at the common mode
* ----------------------------------------------------------------------------
Xdac    vdd vddd 0 cm tap_dac vref code0 code1 code2 code3 code4 code5 code6 search
+       ib_dac pedestal_dac
Xcode   vddd 0 code0 code1 code2 code3 code4 code5 code6 search cmp_en strobe nulling
+       freeze code_64
Vsel    sel_tap 0 {vdd}
Xsel    cm tap_dac tap_inp 0 sel_tap vdd 0 input_select
Itap    0 tap_inp dc 0 ac 0

* ----------------------------------------------------------------------------
*  Detector string
* ----------------------------------------------------------------------------
Xstring sink 0 detector_string
Istring 0 sink dc 0 ac 0

.save v(act) v(fb) v(out1) v(tap) v(auxp) v(vaux) i(vact) v(in2) v(ref2) v(out2)
+ v(sum2) v(xstage2.inp) i(vin2) i(vref2) v(vmid) v(null_inp) v(null_out)
+ v(azp) v(azn) v(sink) v(cm) v(vdd) v(tap_inp)

.option klu

.control
set wr_vecnames
set wr_singlescale

* ----------------------------------------------------------------------------
*  Operating point
* ----------------------------------------------------------------------------
* The pivot threshold that lets Newton find the point depends on the corner,
* and a point from the transient fallback leaves the AZN loop unsettled, so
* the thresholds are tried in turn and the point is checked.
set point_error = 1
foreach pivot 0.1 0.01 0.001
  if $point_error > 0
    option pivrel=$pivot
    op
    let hold_error = abs(v(null_out) - v(azn))
    let out1_error = abs(v(out1) - v(cm))
    let out2_error = abs(v(out2) - v(vmid))
    let hold_low = v(null_out) - 0.3
    let hold_high = v(vdd) - 0.3 - v(null_out)
    set point_error = 0
    if hold_error > 1e-3
      set point_error = 1
    end
    if out1_error > 0.2
      set point_error = 1
    end
    if out2_error > 0.5
      set point_error = 1
    end
    if hold_low < 0
      set point_error = 1
    end
    if hold_high < 0
      set point_error = 1
    end
    let tap_error = abs(v(tap_inp) - v(cm))
    if tap_error > 1e-4
      set point_error = 1
    end
    echo "block point with pivrel $pivot: error $point_error"
  end
end
if $point_error > 0
  echo "no block responses: no operating point passed its checks"
  quit 1
end
let stage1_dc = v(out1) - v(cm)
let stage2_dc = v(out2) - v(vmid)
let null_dc = v(null_out)
let null_hold = v(azn) - v(vaux)
echo "stage1_out_dc_v = $&stage1_dc"
echo "stage2_out_dc_v = $&stage2_dc"
echo "null_out_dc_v = $&null_dc"
echo "null_hold_v = $&null_hold"

* ----------------------------------------------------------------------------
*  Responses, one source at a time
* ----------------------------------------------------------------------------
ac dec 20 0.1 100meg
let in_re = real(v(act))
let in_im = imag(v(act))
let fb_re = real(v(fb))
let fb_im = imag(v(fb))
let out_re = real(v(out1))
let out_im = imag(v(out1))
let i_re = real(i(vact))
let i_im = imag(i(vact))
wrdata first_stage.txt in_re in_im fb_re fb_im out_re out_im i_re i_im

alter @vact[acmag] = 0
alter @vauxp[acmag] = 1
ac dec 20 0.1 100meg
let in_re = real(v(auxp) - v(vaux))
let in_im = imag(v(auxp) - v(vaux))
let fb_re = real(v(fb))
let fb_im = imag(v(fb))
let out_re = real(v(out1))
let out_im = imag(v(out1))
wrdata main_aux.txt in_re in_im fb_re fb_im out_re out_im

alter @vauxp[acmag] = 0
alter @vin2[acmag] = 1
ac dec 20 0.1 100meg
let in_re = real(v(in2))
let in_im = imag(v(in2))
let inn_re = real(v(sum2))
let inn_im = imag(v(sum2))
let inp_re = real(v(xstage2.inp))
let inp_im = imag(v(xstage2.inp))
let out_re = real(v(out2))
let out_im = imag(v(out2))
let i_re = real(i(vin2))
let i_im = imag(i(vin2))
wrdata second_stage.txt in_re in_im inn_re inn_im inp_re inp_im out_re out_im i_re i_im

alter @vin2[acmag] = 0
alter @vref2[acmag] = 1
ac dec 20 0.1 100meg
let in_re = real(v(ref2))
let in_im = imag(v(ref2))
let inp_re = real(v(xstage2.inp))
let inp_im = imag(v(xstage2.inp))
let mid_re = real(v(vmid))
let mid_im = imag(v(vmid))
let i_re = real(i(vref2))
let i_im = imag(i(vref2))
wrdata reference_divider.txt in_re in_im inp_re inp_im mid_re mid_im i_re i_im

alter @vref2[acmag] = 0
alter @vnull_p[acmag] = 1
ac dec 20 0.1 100meg
let in_re = real(v(null_inp) - v(cm))
let in_im = imag(v(null_inp) - v(cm))
let out_re = real(v(null_out))
let out_im = imag(v(null_out))
wrdata nulling_amp.txt in_re in_im out_re out_im

alter @vnull_p[acmag] = 0
alter @vazp[acmag] = 1
ac dec 20 0.1 100meg
let in_re = real(v(azp) - v(vaux))
let in_im = imag(v(azp) - v(vaux))
let out_re = real(v(null_out))
let out_im = imag(v(null_out))
wrdata nulling_aux.txt in_re in_im out_re out_im

alter @vazp[acmag] = 0
alter @istring[acmag] = 1
ac dec 20 0.1 100meg
let z_re = real(v(sink))
let z_im = imag(v(sink))
wrdata string.txt z_re z_im

alter @istring[acmag] = 0
alter @itap[acmag] = 1
ac dec 20 0.1 100meg
let z_re = real(v(tap_inp))
let z_im = imag(v(tap_inp))
wrdata tap.txt z_re z_im
echo "blocks_done = 1"
.endc
.end
