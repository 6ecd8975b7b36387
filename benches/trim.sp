trim: whole channel with the trim search in co-simulation
* ============================================================================
*  trim.sp                 trim search, residual pedestal and step gain
* ============================================================================
* RST_N is released at 200 us with TRIM already high.  The main input is
* on ACT from reset, so the null learns only the offset, and the search
* starts three periods later with eight more periods of null.  The search
* ends near 5.36 ms.  After phi2 resumes OUT settles for twelve periods and
* is averaged over three (residual), and a 100 uV step on the pedestal
* gives the gain, averaged over three periods after six more.  The twelve
* periods are needed at 85 C, where leakage moves both aux holds by about
* 4 mV during the search and AUXN is restored to vaux at once when phi2
* resumes, while AUXP follows the nulling loop (tau about 200 us).
.include cells/readout.spice
.include benches/fixture.inc
.include benches/hold_start.inc

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
* The supplies ramp in 20 us: with 10 us the trim at slow and -18 mV stopped
* at 11.8 us with 'timestep too small' (design notes 7.7).
Xsupply vdd vddd 0 segmented_supplies ramp=20u
Xref    vmid vref 0 bench_references powerup=1
Xclk    nclk 0 nulling_clock
Xguard  0 step_guard

Vinput  vin 0 pwl(0 {pedestal_mv*1m} 6475u {pedestal_mv*1m}
+                 6476u {pedestal_mv*1m + 100u})
Xact    act_string 0 detector_string powerup=1
Ein     act act_string vin 0 1
Xblind  blind 0 detector_string powerup=1

* TRIM high before the reset ends, no load
Vrst    rst_n  0 pwl(0 0 200u 0 200.005u {vddd})
Vtrim   trim   0 pwl(0 0 150u 0 150.005u {vddd})
Vload   load   0 0
Vcode   code_in 0 0

* ----------------------------------------------------------------------------
*  Trim search logic
* ----------------------------------------------------------------------------
* A wrong image name only warns and leaves every output at 0, so the deck
* gives no figure unless DONE is seen high.  The 5 ns output delay keeps the
* first co-simulation event off the first time step, where KLU otherwise
* stalls at steps of 1e-13 s.
.model trim_sar_logic  d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]
+                      delay=5n
.model trim_sar_in     adc_bridge in_low={vddd/2} in_high={vddd/2}
.model trim_sar_out    dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                      t_rise=0.5n t_fall=0.5n

Ain   [nclk rst_n trim cmp load code_in code_in code_in code_in code_in code_in code_in]
+     [d_clk d_rst_n d_start d_cmp d_load d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+     trim_sar_in
Asar  [d_clk d_rst_n d_start d_cmp d_load d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+     [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp_en d_strobe
+      d_search d_busy d_done d_null d_freeze] trim_sar_logic
Aout  [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp_en d_strobe
+      d_search d_busy d_done d_null d_freeze]
+     [o_code6 o_code5 o_code4 o_code3 o_code2 o_code1 o_code0 o_cmp_en o_strobe
+      o_search o_busy o_done o_null o_freeze] trim_sar_out

* standard-cell output resistance
Rcode6  o_code6  code6  1k
Rcode5  o_code5  code5  1k
Rcode4  o_code4  code4  1k
Rcode3  o_code3  code3  1k
Rcode2  o_code2  code2  1k
Rcode1  o_code1  code1  1k
Rcode0  o_code0  code0  1k
Rcmpen  o_cmp_en cmp_en 1k
Rstrobe o_strobe strobe 1k
Rsearch o_search search 1k
Rbusy   o_busy   busy   1k
Rdone   o_done   done   1k
Rnull   o_null   null   1k
Rfreeze o_freeze freeze 1k
Cbusy   busy     0      5f
Cdone   done     0      5f

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n null freeze code0 code1
+     code2 code3 code4 code5 code6 search cmp_en strobe cmp azp azn auxp auxn
+     readout
Xload out vmid nclk 0 sampling_load

.save v(out) v(vmid) v(done) v(freeze) v(code0) v(code1) v(code2) v(code3)
+     v(code4) v(code5) v(code6) v(auxp) v(auxn) v(vddd)

* With the co-simulation bridges ngspice cuts trtol to 1 for the whole
* circuit, which multiplies the time points; xtrtol restores the default.
* KLU keeps the pivot order of the first time point.  Once TAP sits near the
* top of the DAC string (codes 120 and up), Newton then needed about twice
* as many iterations for each time point; pivrel = 0.1 brings the +18 mV run
* at typical from 368,000 to 178,000 iterations with the same residual and
* gain (design notes, "Pivot order of the trim run").
.option klu xtrtol=7 pivrel=0.1

.control
tran 0.1u 7105u 0 0.5u uic
let stop_time = time[length(time)-1]
if stop_time < 7104u
  echo "transient stopped early"
  quit 1
end

let half_vddd = v(vddd)[length(v(vddd))-1]/2
meas tran done_time when v(done)=$&half_vddd rise=1
meas tran freeze_on when v(freeze)=$&half_vddd rise=1
if done_time > 5600u
  echo "search ended too late for the residual window"
  quit 1
end

* hold nodes while phi2 is held off
meas tran auxp_start find v(auxp) at=freeze_on
meas tran auxn_start find v(auxn) at=freeze_on
meas tran auxp_high max v(auxp) from=freeze_on to=done_time
meas tran auxp_low  min v(auxp) from=freeze_on to=done_time
meas tran auxn_high max v(auxn) from=freeze_on to=done_time
meas tran auxn_low  min v(auxn) from=freeze_on to=done_time

meas tran before     avg v(out)  from=6265u to=6475u
meas tran vmid_1     avg v(vmid) from=6265u to=6475u
meas tran after      avg v(out)  from=6895u to=7105u
meas tran vmid_2     avg v(vmid) from=6895u to=7105u
meas tran bit0 find v(code0) at=5800u
meas tran bit1 find v(code1) at=5800u
meas tran bit2 find v(code2) at=5800u
meas tran bit3 find v(code3) at=5800u
meas tran bit4 find v(code4) at=5800u
meas tran bit5 find v(code5) at=5800u
meas tran bit6 find v(code6) at=5800u

* gt, because > would redirect the output of a control line
let code = (bit0 gt half_vddd) + 2*(bit1 gt half_vddd) + 4*(bit2 gt half_vddd)
let code = code + 8*(bit3 gt half_vddd) + 16*(bit4 gt half_vddd) + 32*(bit5 gt half_vddd)
let code = code + 64*(bit6 gt half_vddd)
let gain = ((after - vmid_2) - (before - vmid_1))/100u
let gain_db = 20*log10(gain)
let residual = (before - vmid_1)/gain*1e3
let search_ms = (done_time - freeze_on)*1e3
let auxp_change = 1e3*max(auxp_high - auxp_start, auxp_start - auxp_low)
let auxn_change = 1e3*max(auxn_high - auxn_start, auxn_start - auxn_low)
echo "residual_mv = $&residual"
echo "gain_db = $&gain_db"
echo "code = $&code"
echo "search_ms = $&search_ms"
echo "auxp_change_mv = $&auxp_change"
echo "auxn_change_mv = $&auxn_change"

* simulator work, read by the post script
rusage traniter tranpoints
.endc
.end
