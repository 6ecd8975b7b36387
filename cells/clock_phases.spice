* ==========================================================================
*  clock_phases.spice      non-overlapping hold-switch clocks
* ==========================================================================
* Wire loads are estimated at 0.1 fF per um of route, from the floorplan
* distance given beside each capacitor.

.subckt clock_phases vdd vddd vss clk freeze rst_n nulling phi1 phi1b phi2 phi2b
+ rst sel_act sel_tap

* --------------------------------------------------------------------------
*  Level shifters
* --------------------------------------------------------------------------
XLSC      vdd  vddd vss clk     clk_s  clk_sb  level_shifter
XLSF      vdd  vddd vss freeze  frz_s  frz_sb  level_shifter
XLSR      vdd  vddd vss rst_n   run_s  run_sb  level_shifter
XLSN      vdd  vddd vss nulling null_s null_sb level_shifter

* reset and input-select controls
XPRS      rst       run_s     vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ four reset gates and 300 um
XNRS      rst       run_s     vss       vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum
XPSA      sel_act   null_sb   vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ two select gates and 300 um
XNSA      sel_act   null_sb   vss       vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum
XPST      sel_tap   null_s    vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ two select gates and 300 um
XNST      sel_tap   null_s    vss       vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum

* --------------------------------------------------------------------------
*  Freeze latch
* --------------------------------------------------------------------------
* Transparent while clk is low and held while it is high, so a freeze
* request only takes effect at a rising clk edge and phi2 passes whole or
* not at all.
XNTI      frozen    clk_sb    frz_s     vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum, one inverter load
XPTI      frozen    clk_s     frz_s     vdd       sg13_hv_pmos w=0.5u l=0.4u  as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum, one inverter load
XPFW      thawed    frozen    vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ 2x the nmos, balanced edges
XNFW      thawed    frozen    vss       vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum
XPFB      keep      thawed    vdd       vdd       sg13_hv_pmos w=0.5u l=2u    as=0.25p ad=0.25p ps=2u   pd=2u    $ weak keeper
XNFB      keep      thawed    vss       vss       sg13_hv_nmos w=0.5u l=2u    as=0.25p ad=0.25p ps=2u   pd=2u    $ weak keeper
XNTK      frozen    clk_s     keep      vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum
XPTK      frozen    clk_sb    keep      vdd       sg13_hv_pmos w=0.5u l=0.4u  as=0.25p ad=0.25p ps=2u   pd=2u    $ minimum

* --------------------------------------------------------------------------
*  Non-overlap latch
* --------------------------------------------------------------------------
* phi2 needs clk high, no freeze and phi1's delayed copy low (NOR3), and
* phi1 needs the phi2 request gone and phi2's delayed copy low (AOI21), so
* a freeze gives an extended phi1.  The gates take the level shifter's
* nodes directly, to keep each edge's chain short.
XPN2A     n2_a      clk_sb    vdd       vdd       sg13_hv_pmos w=6u   l=0.4u  as=3p    ad=3p    ps=13u  pd=13u   $ series stack of three, 6x the nmos
XPN2B     n2_b      frozen    n2_a      vdd       sg13_hv_pmos w=6u   l=0.4u  as=3p    ad=3p    ps=13u  pd=13u   $ series stack of three, 6x the nmos
XPN2C     n2        delay1    n2_b      vdd       sg13_hv_pmos w=6u   l=0.4u  as=3p    ad=3p    ps=13u  pd=13u   $ series stack of three, 6x the nmos
XNN2A     n2        clk_sb    vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u   pd=3u    $ drives three gates
XNN2B     n2        frozen    vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u   pd=3u    $ drives three gates
XNN2C     n2        delay1    vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u   pd=3u    $ drives three gates
XPN1A     n1_a      clk_s     vdd       vdd       sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u   pd=9u    $ parallel pair over the delay input
XPN1B     n1_a      thawed    vdd       vdd       sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u   pd=9u    $ parallel pair over the delay input
XPN1C     n1        delay2    n1_a      vdd       sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u   pd=9u    $ series with the pair, 4x the nmos
XNN1A     n1_b      clk_s     vss       vss       sg13_hv_nmos w=2u   l=0.45u as=1p    ad=1p    ps=5u   pd=5u    $ series pair, 2x
XNN1B     n1        thawed    n1_b      vss       sg13_hv_nmos w=2u   l=0.45u as=1p    ad=1p    ps=5u   pd=5u    $ series pair, 2x
XNN1C     n1        delay2    vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u   pd=3u    $ drives three gates

* --------------------------------------------------------------------------
*  Phase drivers
* --------------------------------------------------------------------------
* The output devices are long, so the phases have edges of a few ns into
* the switch gates and wiring (about 100 fF each).
XPB1      phi1b     n1        vdd       vdd       sg13_hv_pmos w=2u   l=1.5u  as=1p    ad=1p    ps=5u   pd=5u    $ long, edge of a few ns
XNB1      phi1b     n1        vss       vss       sg13_hv_nmos w=1u   l=1.5u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ long, edge of a few ns
XPC1      n1b       n1        vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ predriver, 2x the nmos
XNC1      n1b       n1        vss       vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ predriver, minimum
XPD1      phi1      n1b       vdd       vdd       sg13_hv_pmos w=2u   l=1.5u  as=1p    ad=1p    ps=5u   pd=5u    $ long, edge of a few ns
XND1      phi1      n1b       vss       vss       sg13_hv_nmos w=1u   l=1.5u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ long, edge of a few ns
XPB2      phi2b     n2        vdd       vdd       sg13_hv_pmos w=2u   l=1.5u  as=1p    ad=1p    ps=5u   pd=5u    $ long, edge of a few ns
XNB2      phi2b     n2        vss       vss       sg13_hv_nmos w=1u   l=1.5u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ long, edge of a few ns
XPC2      n2b       n2        vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ predriver, 2x the nmos
XNC2      n2b       n2        vss       vss       sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u   pd=2u    $ predriver, minimum
XPD2      phi2      n2b       vdd       vdd       sg13_hv_pmos w=2u   l=1.5u  as=1p    ad=1p    ps=5u   pd=5u    $ long, edge of a few ns
XND2      phi2      n2b       vss       vss       sg13_hv_nmos w=1u   l=1.5u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ long, edge of a few ns

* --------------------------------------------------------------------------
*  Gap delays
* --------------------------------------------------------------------------
* The gap comes from a 180 k rhigh and 0.5 pF cap_cmim (about 110 ns at
* 27 C), driven from the phase line itself.  A PMOS sets the RC node while
* its phase rises, so only the fall of each delayed copy is delayed.
*
* The first inverter after each RC node is weak and slews 50 fF, so the
* release takes about 30 ns and the simulator's time step is already small
* when the second inverter and the NOR switch.  With a fast first inverter
* one time step of 10 to 20 ns had to cover the whole switching chain, its
* Newton iterates diverged (OSDI devices have no voltage limiting) and the
* run stopped with 'timestep too small'.  The second inverter holds the NOR
* input against the coupling of the gate it drives.
XRD1      phi1      rc1       vss       rhigh        w=0.5u l=55u                                                    $ about 180 k, sets the gap with XCD1
XCD1      rc1       vss       cap_cmim     w=18u  l=18u                                                          $ 0.5 pF
XPS1      rc1       phi1b     vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ sets rc1 within the phi1 edge
XPRB1     slow1     rc1       vdd       vdd       sg13_hv_pmos w=0.5u l=4u    as=0.25p ad=0.25p ps=2u   pd=2u    $ weak, slews XCS1 over about 30 ns
XNRB1     slow1     rc1       vss       vss       sg13_hv_nmos w=0.5u l=8u    as=0.25p ad=0.25p ps=2u   pd=2u    $ weak, 2x the pmos length for a mid-rail threshold
XCS1      slow1     vss       cap_cmim     w=5.8u l=5.8u                                                         $ 50 fF, sets the slew
XPRC1     delay1    slow1     vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u   pd=5u    $ holds the NOR input
XNRC1     delay1    slow1     vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u   pd=3u    $ holds the NOR input
XRD2      phi2      rc2       vss       rhigh        w=0.5u l=55u                                                    $ about 180 k, sets the gap with XCD2
XCD2      rc2       vss       cap_cmim     w=18u  l=18u                                                          $ 0.5 pF
XPS2      rc2       phi2b     vdd       vdd       sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u   pd=3u    $ sets rc2 within the phi2 edge
XPRB2     slow2     rc2       vdd       vdd       sg13_hv_pmos w=0.5u l=4u    as=0.25p ad=0.25p ps=2u   pd=2u    $ weak, slews XCS2 over about 30 ns
XNRB2     slow2     rc2       vss       vss       sg13_hv_nmos w=0.5u l=8u    as=0.25p ad=0.25p ps=2u   pd=2u    $ weak, 2x the pmos length for a mid-rail threshold
XCS2      slow2     vss       cap_cmim     w=5.8u l=5.8u                                                         $ 50 fF, sets the slew
XPRC2     delay2    slow2     vdd       vdd       sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u   pd=5u    $ holds the NOR input
XNRC2     delay2    slow2     vss       vss       sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u   pd=3u    $ holds the NOR input

* wire loads
Cw_phi1     phi1     vss 50f  $ 500 um, to the nulling amplifier switches
Cw_phi1b    phi1b    vss 50f  $ 500 um, to the nulling amplifier switches
Cw_phi2     phi2     vss 50f  $ 500 um, to the nulling amplifier switches
Cw_phi2b    phi2b    vss 50f  $ 500 um, to the nulling amplifier switches
Cw_rst      rst      vss 30f  $ 300 um, to the hold reset switches
Cw_sel_act  sel_act  vss 30f  $ 300 um, to the input select switches
Cw_sel_tap  sel_tap  vss 30f  $ 300 um, to the input select switches
.ends clock_phases
