second-stage loop gain, broken at the inverting input gate
* ==========================================================================
*  loop_stage2.sp          second-stage loop gain and phase margin
* ==========================================================================

.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
*  Sources
* --------------------------------------------------------------------------
Vsupply  vdd      0        {vdd}
Vout1    out1_src 0        {vcm}
Rout1    out1_src out1     1k
Vact     act_src  0        {vcm}
Ract     act_src  act      1k
Vvmid    vmid_src 0        {vdd/2}
Rvmid    vmid_src vmid     1k
Vac      ac_src   0        dc 0 ac 1

* --------------------------------------------------------------------------
*  Loop with the sampling capacitor connected
* --------------------------------------------------------------------------
Iloaded  vdd ib_loaded 1u
Xloaded  vdd 0 inp_loaded gate_loaded out_loaded ib_loaded stage2_amp
Lloaded  inn_loaded gate_loaded 1T
Cloaded  ac_src gate_loaded 1T
Xr3_loaded   out1 inn_loaded inp_loaded out_loaded act vmid network
Rsample  out_loaded sample 2k
Xsample  sample vmid cap_cmim w=36.5u l=36.5u

* --------------------------------------------------------------------------
*  Loop with the output unloaded
* --------------------------------------------------------------------------
Iopen    vdd ib_open 1u
Xopen    vdd 0 inp_open gate_open out_open ib_open stage2_amp
Lopen    inn_open gate_open 1T
Copen    ac_src gate_open 1T
Xr3_open     out1 inn_open inp_open out_open act vmid network

* --------------------------------------------------------------------------
*  Closed stage for the operating point
* --------------------------------------------------------------------------
Iclosed  vdd ib_closed 1u
Xclosed  vdd 0 out1 act vmid out_closed ib_closed second_stage

* --------------------------------------------------------------------------
*  Feedback network, as in second_stage
* --------------------------------------------------------------------------
.subckt network in inn inp out ref vmid
XR3     in     inn    0      rhigh  w=0.5u l=154.5u
XC4     inn    out    cap_cmim w=73u l=73u
XR4A    inn    na1    0      rhigh  w=0.5u l=154.5u
XR4B    na1    na2    0      rhigh  w=0.5u l=154.5u
XR4C    na2    na3    0      rhigh  w=0.5u l=154.5u
XR4D    na3    na4    0      rhigh  w=0.5u l=154.5u
XR4E    na4    na5    0      rhigh  w=0.5u l=154.5u
XR4F    na5    na6    0      rhigh  w=0.5u l=154.5u
XR4G    na6    na7    0      rhigh  w=0.5u l=154.5u
XR4H    na7    na8    0      rhigh  w=0.5u l=154.5u
XR4I    na8    na9    0      rhigh  w=0.5u l=154.5u
XR4J    na9    na10   0      rhigh  w=0.5u l=154.5u
XR4K    na10   na11   0      rhigh  w=0.5u l=154.5u
XR4L    na11   na12   0      rhigh  w=0.5u l=154.5u
XR4M    na12   na13   0      rhigh  w=0.5u l=154.5u
XR4N    na13   na14   0      rhigh  w=0.5u l=154.5u
XR4O    na14   na15   0      rhigh  w=0.5u l=154.5u
XR4P    na15   na16   0      rhigh  w=0.5u l=154.5u
XR4Q    na16   na17   0      rhigh  w=0.5u l=154.5u
XR4R    na17   na18   0      rhigh  w=0.5u l=154.5u
XR4S    na18   na19   0      rhigh  w=0.5u l=154.5u
XR4T    na19   out    0      rhigh  w=0.5u l=154.5u
XR3R    ref    inp    0      rhigh  w=0.5u l=154.5u
XC4R    inp    vmid   cap_cmim w=73u l=73u
XR4RA   inp    nb1    0      rhigh  w=0.5u l=154.5u
XR4RB   nb1    nb2    0      rhigh  w=0.5u l=154.5u
XR4RC   nb2    nb3    0      rhigh  w=0.5u l=154.5u
XR4RD   nb3    nb4    0      rhigh  w=0.5u l=154.5u
XR4RE   nb4    nb5    0      rhigh  w=0.5u l=154.5u
XR4RF   nb5    nb6    0      rhigh  w=0.5u l=154.5u
XR4RG   nb6    nb7    0      rhigh  w=0.5u l=154.5u
XR4RH   nb7    nb8    0      rhigh  w=0.5u l=154.5u
XR4RI   nb8    nb9    0      rhigh  w=0.5u l=154.5u
XR4RJ   nb9    nb10   0      rhigh  w=0.5u l=154.5u
XR4RK   nb10   nb11   0      rhigh  w=0.5u l=154.5u
XR4RL   nb11   nb12   0      rhigh  w=0.5u l=154.5u
XR4RM   nb12   nb13   0      rhigh  w=0.5u l=154.5u
XR4RN   nb13   nb14   0      rhigh  w=0.5u l=154.5u
XR4RO   nb14   nb15   0      rhigh  w=0.5u l=154.5u
XR4RP   nb15   nb16   0      rhigh  w=0.5u l=154.5u
XR4RQ   nb16   nb17   0      rhigh  w=0.5u l=154.5u
XR4RR   nb17   nb18   0      rhigh  w=0.5u l=154.5u
XR4RS   nb18   nb19   0      rhigh  w=0.5u l=154.5u
XR4RT   nb19   vmid   0      rhigh  w=0.5u l=154.5u
.ends network

.save v(inn_loaded) v(gate_loaded) v(inn_open) v(gate_open) v(out_loaded) v(out_open) v(out_closed) v(vmid)

* --------------------------------------------------------------------------
*  Return ratio and margin
* --------------------------------------------------------------------------
.control
op
let out_offset_mv = (v(out_closed) - v(vmid)) * 1e3
echo "out_offset_mv = $&out_offset_mv"
ac dec 40 1 100meg

let ratio_loaded = v(inn_loaded) / v(gate_loaded)
let ratio_open   = v(inn_open) / v(gate_open)
let t_loaded     = -ratio_loaded
let t_open       = -ratio_open
let mag_loaded   = db(t_loaded)
let mag_open     = db(t_open)
let ph_loaded    = cph(t_loaded) * 180 / pi
let ph_open      = cph(t_open) * 180 / pi

* A positive real part at DC means the loop has no inversion and no margin
if real(ratio_loaded[0]) < 0 & real(ratio_open[0]) < 0
  meas ac ugf_loaded when mag_loaded = 0 cross = 1
  meas ac ugf_open   when mag_open = 0 cross = 1
  meas ac phase_loaded find ph_loaded at = ugf_loaded
  meas ac phase_open   find ph_open at = ugf_open
  let pm_loaded = 180 + phase_loaded
  let pm_open   = 180 + phase_open
  let pm        = min(pm_loaded, pm_open)
  let dc_gain   = mag_open[0]
  let ugf       = max(ugf_loaded, ugf_open)
  echo "pm_deg = $&pm"
  echo "pm_loaded_deg = $&pm_loaded"
  echo "pm_unloaded_deg = $&pm_open"
  echo "dc_gain_db = $&dc_gain"
  echo "ugf_hz = $&ugf"
  echo "ugf_loaded_hz = $&ugf_loaded"
else
  echo "loop gain is positive at DC"
end
.endc

.end
