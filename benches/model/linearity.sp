model linearity: DC transfer of the two stages at the corner
* ============================================================================
*  linearity.sp            stage transfers over the output range
* ============================================================================
.include cells/readout.spice

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
Vdd     vdd  0 {vdd}
Vmid    vmid 0 {vdd/2}
Vcm     cm   0 {vcm}
Xbias   vdd 0 ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
XMnull  ib_null ib_null 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMdac   ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMcmp   ib_cmp ib_cmp 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u

* ----------------------------------------------------------------------------
*  First stage, loaded by R3 as in the channel
* ----------------------------------------------------------------------------
.param stage2_input = {(20*vcm + vdd/2)/21}
Vtap    tap   cm  dc 0
Vact    act   cm  dc 0
Xfb     act fb out1 0 feedback_network
Xmain   vdd 0 tap fb vaux vaux out1 ib_main main_amp
Xload   out1 r3_end 0 rhigh_unit
Vr3     r3_end 0 {stage2_input}

* ----------------------------------------------------------------------------
*  Second stage
* ----------------------------------------------------------------------------
Vin2    in2   cm  dc 0
Xstage2 vdd 0 in2 cm vmid out2 ib_stage2 sum2 sum2 second_stage

.option klu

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
    let out1_error = abs(v(out1) - v(cm))
    let out2_error = abs(v(out2) - v(vmid))
    set point_error = 0
    if out1_error > 0.2
      set point_error = 1
    end
    if out2_error > 0.5
      set point_error = 1
    end
    echo "transfer point with pivrel $pivot: error $point_error"
  end
end
if $point_error > 0
  echo "no transfers: no operating point passed its checks"
  quit 1
end

* ----------------------------------------------------------------------------
*  Transfers
* ----------------------------------------------------------------------------
* The first stage is swept over +-0.8 mV of input, and the second over
* +-80 mV, about 1.6 times what gives +-1 V at OUT, to leave room for the
* main amplifier's offset.
dc vact -0.8m 0.8m 0.01m
let stage_in = v(act) - v(cm)
let stage_out = v(out1) - v(cm)
wrdata stage1_dc.txt stage_in stage_out
dc vin2 -80m 80m 0.5m
let stage_in = v(in2) - v(cm)
let stage_out = v(out2) - v(vmid)
wrdata stage2_dc.txt stage_in stage_out
echo "linearity_done = 1"
.endc
.end
