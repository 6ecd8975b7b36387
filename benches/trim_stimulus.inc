* ============================================================================
*  trim_stimulus.inc       sources and search logic of the trim decks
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
Rnull   o_null   nulling 1k
Rfreeze o_freeze freeze 1k
Cbusy   busy     0      5f
Cdone   done     0      5f
