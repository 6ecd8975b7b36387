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
* ib diode and mirror, long for low noise and good matching
XNB    ib     ib     vss    vss    sg13_hv_nmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
XNPB   pbias  ib     vss    vss    sg13_hv_nmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
* pmos reference, 1 uA unit for tail and output
XPB    pbias  pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u

* input pair
* tail 2 uA, two reference units
XPT1   tail   pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
XPT2   tail   pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
* wide pair in weak inversion for gm, wells on the tail against body effect
XPI1   mirror inn    tail   tail   sg13_hv_pmos w=20u  l=2u     as=10p ad=10p ps=41u pd=41u
XPI2   stage1 inp    tail   tail   sg13_hv_pmos w=20u  l=2u     as=10p ad=10p ps=41u pd=41u
* nmos load, same unit as the output device for zero systematic offset
XNL1   mirror mirror vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u
XNL2   stage1 mirror vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u

* output stage
* six load units carry 6 uA, so the sink is six units too
XNO1   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u
XNO2   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u
XNO3   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u
XNO4   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u
XNO5   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u
XNO6   out    stage1 vss    vss    sg13_hv_nmos w=4u   l=2u     as=2p  ad=2p  ps=9u  pd=9u
* six reference units, 6 uA
XPO1   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
XPO2   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
XPO3   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
XPO4   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
XPO5   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u
XPO6   out    pgate  vdd    vdd    sg13_hv_pmos w=4u   l=4u     as=2p  ad=2p  ps=9u  pd=9u

* class AB drive
* The source gate follows stage1 through XCAB above about 50 kHz, so a kick
* from the sampling load is answered by both output devices. The 2.4 M of
* XRAB1 to XRAB4 sets its DC level from pbias.
XCAB   stage1 pgate  cap_cmim     w=26u  l=26u
XRAB1  pbias  rab1   vss    rhigh        w=0.5u l=183.8u
XRAB2  rab1   rab2   vss    rhigh        w=0.5u l=183.8u
XRAB3  rab2   rab3   vss    rhigh        w=0.5u l=183.8u
XRAB4  rab3   pgate  vss    rhigh        w=0.5u l=183.8u

* compensation
* 3 pF Miller capacitor, 10 k moves the zero into the left half plane
XRZ    stage1 zero   vss    rhigh        w=1u   l=6.6u
XCC    zero   out    cap_cmim     w=45u  l=45u
* 4 pF on out keeps the sampling-load kick near 0.25 V
XCO    out    vss    cap_cmim     w=52u  l=52u

.ends stage2_amp


* --------------------------------------------------------------------------
*  Gain-of-20 difference stage
* --------------------------------------------------------------------------
.subckt second_stage vdd vss in ref vmid out ib

XAMP   vdd    vss    inp    inn    out    ib     stage2_amp

* inverting side
* R3 is one 500 k unit and R4 twenty in series, so the ratio tracks
XR3    in     inn    vss    rhigh        w=0.5u l=154.5u
* 10 M with 8 pF sets the 2 kHz pole
XC4    inn    out    cap_cmim     w=73u  l=73u
XR4A   inn    na1    vss    rhigh        w=0.5u l=154.5u
XR4B   na1    na2    vss    rhigh        w=0.5u l=154.5u
XR4C   na2    na3    vss    rhigh        w=0.5u l=154.5u
XR4D   na3    na4    vss    rhigh        w=0.5u l=154.5u
XR4E   na4    na5    vss    rhigh        w=0.5u l=154.5u
XR4F   na5    na6    vss    rhigh        w=0.5u l=154.5u
XR4G   na6    na7    vss    rhigh        w=0.5u l=154.5u
XR4H   na7    na8    vss    rhigh        w=0.5u l=154.5u
XR4I   na8    na9    vss    rhigh        w=0.5u l=154.5u
XR4J   na9    na10   vss    rhigh        w=0.5u l=154.5u
XR4K   na10   na11   vss    rhigh        w=0.5u l=154.5u
XR4L   na11   na12   vss    rhigh        w=0.5u l=154.5u
XR4M   na12   na13   vss    rhigh        w=0.5u l=154.5u
XR4N   na13   na14   vss    rhigh        w=0.5u l=154.5u
XR4O   na14   na15   vss    rhigh        w=0.5u l=154.5u
XR4P   na15   na16   vss    rhigh        w=0.5u l=154.5u
XR4Q   na16   na17   vss    rhigh        w=0.5u l=154.5u
XR4R   na17   na18   vss    rhigh        w=0.5u l=154.5u
XR4S   na18   na19   vss    rhigh        w=0.5u l=154.5u
XR4T   na19   out    vss    rhigh        w=0.5u l=154.5u

* reference side, matched to the inverting side
XR3R   ref    inp    vss    rhigh        w=0.5u l=154.5u
XC4R   inp    vmid   cap_cmim     w=73u  l=73u
XR4RA  inp    nb1    vss    rhigh        w=0.5u l=154.5u
XR4RB  nb1    nb2    vss    rhigh        w=0.5u l=154.5u
XR4RC  nb2    nb3    vss    rhigh        w=0.5u l=154.5u
XR4RD  nb3    nb4    vss    rhigh        w=0.5u l=154.5u
XR4RE  nb4    nb5    vss    rhigh        w=0.5u l=154.5u
XR4RF  nb5    nb6    vss    rhigh        w=0.5u l=154.5u
XR4RG  nb6    nb7    vss    rhigh        w=0.5u l=154.5u
XR4RH  nb7    nb8    vss    rhigh        w=0.5u l=154.5u
XR4RI  nb8    nb9    vss    rhigh        w=0.5u l=154.5u
XR4RJ  nb9    nb10   vss    rhigh        w=0.5u l=154.5u
XR4RK  nb10   nb11   vss    rhigh        w=0.5u l=154.5u
XR4RL  nb11   nb12   vss    rhigh        w=0.5u l=154.5u
XR4RM  nb12   nb13   vss    rhigh        w=0.5u l=154.5u
XR4RN  nb13   nb14   vss    rhigh        w=0.5u l=154.5u
XR4RO  nb14   nb15   vss    rhigh        w=0.5u l=154.5u
XR4RP  nb15   nb16   vss    rhigh        w=0.5u l=154.5u
XR4RQ  nb16   nb17   vss    rhigh        w=0.5u l=154.5u
XR4RR  nb17   nb18   vss    rhigh        w=0.5u l=154.5u
XR4RS  nb18   nb19   vss    rhigh        w=0.5u l=154.5u
XR4RT  nb19   vmid   vss    rhigh        w=0.5u l=154.5u

* wire loads
Cw_inn      inn      vss 10f  $ 100 um, R3 and R4 to the amplifier
Cw_inp      inp      vss 10f  $ 100 um, R3prime and R4prime to the amplifier
.ends second_stage
