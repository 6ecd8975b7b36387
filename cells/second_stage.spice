* ==========================================================================
*  second_stage.spice      gain-of-20 difference stage, Miller amplifier
* ==========================================================================
* Wire loads are estimated at 0.1 fF per um of route, from the floorplan
* distance given beside each capacitor.

* --------------------------------------------------------------------------
*  Two-stage Miller amplifier
* --------------------------------------------------------------------------
.subckt stage2_amp vdd vss inp inn out ib

* bias
XNB    ib     ib     vss    vss    sg13_hv_nmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ 1 uA diode, long for matching
XNPB   pbias  ib     vss    vss    sg13_hv_nmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ copies XNB, 1 uA
XPB    pbias  pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ 1 uA reference unit

* input pair
XPT1   tail   pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, tail 2 uA
XPT2   tail   pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, tail 2 uA
* wells on the tail against body effect
XPI1   mirror inn    tail   tail   sg13_hv_pmos w=20u  l=2u     as=10p ad=10p ps=41u pd=41u  $ wide, near weak inversion for gm
XPI2   stage1 inp    tail   tail   sg13_hv_pmos w=20u  l=2u     as=10p ad=10p ps=41u pd=41u  $ wide, near weak inversion for gm
* nmos mirror load
XNL1   mirror mirror vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNO unit, no systematic offset
XNL2   stage1 mirror vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNO unit, no systematic offset

* output stage
XNO1   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNL unit, six sink the 6 uA
XNO2   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNL unit, six sink the 6 uA
XNO3   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNL unit, six sink the 6 uA
XNO4   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNL unit, six sink the 6 uA
XNO5   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNL unit, six sink the 6 uA
XNO6   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u   $ XNL unit, six sink the 6 uA
XPO1   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, six source 6 uA
XPO2   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, six source 6 uA
XPO3   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, six source 6 uA
XPO4   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, six source 6 uA
XPO5   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, six source 6 uA
XPO6   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u   $ XPB unit, six source 6 uA

* class AB drive
* The source gate follows stage1 through XCAB above about 50 kHz, so a kick
* from the sampling load is answered by both output devices. The 2.4 M of
* XRAB1 to XRAB4 sets its DC level from pbias.
XCAB   stage1 pgate  cap_cmim     w=26u  l=26u                                               $ 1 pF, 3x the 0.3 pF XPO gates
XRAB1  pbias  rab1   vss    rhigh        w=0.5u l=183.8u                                     $ 595 k, 2.4 M total for 50 kHz
XRAB2  rab1   rab2   vss    rhigh        w=0.5u l=183.8u                                     $ unit of the 2.4 M
XRAB3  rab2   rab3   vss    rhigh        w=0.5u l=183.8u                                     $ unit of the 2.4 M
XRAB4  rab3   pgate  vss    rhigh        w=0.5u l=183.8u                                     $ unit of the 2.4 M

* compensation
XRZ    stage1 zero   vss    rhigh        w=1u   l=6.6u                                       $ about 10 k, zero in the left half plane
XCC    zero   out    cap_cmim     w=45u  l=45u                                               $ 3 pF Miller, sets the phase margin
XCO    out    vss    cap_cmim     w=52u  l=52u                                               $ 4 pF against the sampling-load kick

.ends stage2_amp


* --------------------------------------------------------------------------
*  Gain-of-20 difference stage
* --------------------------------------------------------------------------
* The summing node inn and the amplifier's inverting gate are separate ports,
* joined by the level above, so that a loop bench can break the loop there.
.subckt second_stage vdd vss in ref vmid out ib inn gate

XAMP   vdd    vss    inp    gate   out    ib     stage2_amp                                  $ class-AB output for the 2 pF load

* inverting side
XR3    in     inn    vss    rhigh        w=0.5u l=154.5u                                     $ R3 = 500 k, same unit as R4
XC4    inn    out    cap_cmim     w=73u  l=73u                                               $ 10 M with 8 pF sets the 2 kHz pole
XR4A   inn    na1    vss    rhigh        w=0.5u l=154.5u                                     $ twenty units, R4 = 10 M, gain 20
XR4B   na1    na2    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4C   na2    na3    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4D   na3    na4    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4E   na4    na5    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4F   na5    na6    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4G   na6    na7    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4H   na7    na8    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4I   na8    na9    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4J   na9    na10   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4K   na10   na11   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4L   na11   na12   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4M   na12   na13   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4N   na13   na14   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4O   na14   na15   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4P   na15   na16   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4Q   na16   na17   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4R   na17   na18   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4S   na18   na19   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4
XR4T   na19   out    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4

* reference side, matched to the inverting side
XR3R   ref    inp    vss    rhigh        w=0.5u l=154.5u                                     $ R3prime, same as R3
XC4R   inp    vmid   cap_cmim     w=73u  l=73u                                               $ C4prime, same as C4
XR4RA  inp    nb1    vss    rhigh        w=0.5u l=154.5u                                     $ R4prime, same as R4
XR4RB  nb1    nb2    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RC  nb2    nb3    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RD  nb3    nb4    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RE  nb4    nb5    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RF  nb5    nb6    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RG  nb6    nb7    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RH  nb7    nb8    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RI  nb8    nb9    vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RJ  nb9    nb10   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RK  nb10   nb11   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RL  nb11   nb12   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RM  nb12   nb13   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RN  nb13   nb14   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RO  nb14   nb15   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RP  nb15   nb16   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RQ  nb16   nb17   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RR  nb17   nb18   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RS  nb18   nb19   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime
XR4RT  nb19   vmid   vss    rhigh        w=0.5u l=154.5u                                     $ unit of R4prime

* wire loads
Cw_inn      inn      vss 10f  $ 100 um, R3 and R4 to the amplifier
Cw_inp      inp      vss 10f  $ 100 um, R3prime and R4prime to the amplifier
.ends second_stage
