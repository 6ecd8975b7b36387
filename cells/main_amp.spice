* ==========================================================================
*  main_amp.spice          CTAZ main amplifier, folded cascode
* ==========================================================================
* Wire loads are estimated at 0.1 fF per um of route, from the floorplan
* distance given beside each capacitor.

.subckt main_amp vdd vss inp inn auxp auxn out ib

* --------------------------------------------------------------------------
*  Bias
* --------------------------------------------------------------------------
* ib reference diode
XNREF   ib     ib     vss    vss    sg13_hv_nmos w=4u   l=20u as=2p    ad=2p    ps=9u    pd=9u                   ; long for low 1/f
* pmos reference branch, 1 uA
XNPB    pbias  ib     vss    vss    sg13_hv_nmos w=4u   l=20u as=2p    ad=2p    ps=9u    pd=9u                   ; matches XNREF, 1 uA
XPREF   pbias  pbias  vdd    vdd    sg13_hv_pmos w=8u   l=4u  as=4p    ad=4p    ps=17u   pd=17u                  ; 1 uA pmos reference
* nmos cascode bias, long diode lifts it above the sinks
XPCB    casn   pbias  vdd    vdd    sg13_hv_pmos w=8u   l=4u  as=4p    ad=4p    ps=17u   pd=17u                  ; 1 uA into casn
XNCB    casn   casn   vss    vss    sg13_hv_nmos w=1u   l=8u  as=0.5p  ad=0.5p  ps=3u    pd=3u                   ; narrow and long, lifts casn

* --------------------------------------------------------------------------
*  Input pairs
* --------------------------------------------------------------------------
* main tail 4 uA
XPTAIL  tail   pbias  vdd    vdd    sg13_hv_pmos w=32u  l=4u  as=16p   ad=16p   ps=65u   pd=65u                  ; 4 uA, 4x XPREF
* main pair, weak inversion and large area for gm and 1/f noise
XPIN1   folda  inn    tail   tail   sg13_hv_pmos w=160u l=4u  as=80p   ad=80p   ps=321u  pd=321u                 ; weak inversion, 640 um2
XPIN2   foldb  inp    tail   tail   sg13_hv_pmos w=160u l=4u  as=80p   ad=80p   ps=321u  pd=321u                 ; weak inversion, 640 um2
* aux pair, split tails and an rppd source resistor
* The pair must stay linear over +-0.75 V at one gate (alpha times 15 mV of
* main offset) with its source near vdd at slow.  Split tails with a resistor
* between the sources carry no DC drop at balance, and gm/(1 + gm R/2) then
* follows 2/R.  R is rppd like the bias core, so alpha holds over corners.
XPATAIL1 asrc1 pbias  vdd    vdd    sg13_hv_pmos w=4.8u l=4u  as=2.4p  ad=2.4p  ps=11u   pd=11u                  ; 0.6 uA
XPATAIL2 asrc2 pbias  vdd    vdd    sg13_hv_pmos w=4.8u l=4u  as=2.4p  ad=2.4p  ps=11u   pd=11u                  ; 0.6 uA
XPAUX1  folda  auxn   asrc1  asrc1  sg13_hv_pmos w=16u  l=4u  as=8p    ad=8p    ps=33u   pd=33u                  ; weak inversion, low vgs for headroom
XPAUX2  foldb  auxp   asrc2  asrc2  sg13_hv_pmos w=16u  l=4u  as=8p    ad=8p    ps=33u   pd=33u                  ; weak inversion, low vgs for headroom
XRA1     asrc1  ra1    vss    rppd   w=1u   l=590u                                                                   ; 16 x 153 k, 2.45 M sets alpha 50
XRA2     ra1    ra2    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA3     ra2    ra3    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA4     ra3    ra4    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA5     ra4    ra5    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA6     ra5    ra6    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA7     ra6    ra7    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA8     ra7    ra8    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA9     ra8    ra9    vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA10    ra9    ra10   vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA11    ra10   ra11   vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA12    ra11   ra12   vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA13    ra12   ra13   vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA14    ra13   ra14   vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA15    ra14   ra15   vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M
XRA16    ra15   asrc2  vss    rppd   w=1u   l=590u                                                                   ; unit of the 2.45 M

* --------------------------------------------------------------------------
*  Folded cascode
* --------------------------------------------------------------------------
* sinks carry pair, aux and 1 uA cascode current
XNSNK1  folda  ib     vss    vss    sg13_hv_nmos w=14.4u l=20u as=7.2p ad=7.2p  ps=30u   pd=30u                  ; 3.6 uA, long for 1/f
XNSNK2  foldb  ib     vss    vss    sg13_hv_nmos w=14.4u l=20u as=7.2p ad=7.2p  ps=30u   pd=30u                  ; 3.6 uA, long for 1/f
XNCAS1  mir    casn   folda  vss    sg13_hv_nmos w=10u  l=1u  as=5p    ad=5p    ps=21u   pd=21u                  ; wide, low vgs
XNCAS2  stage1 casn   foldb  vss    sg13_hv_nmos w=10u  l=1u  as=5p    ad=5p    ps=21u   pd=21u                  ; wide, low vgs
* long pmos mirror for output resistance
XPMIR1  mir    mir    vdd    vdd    sg13_hv_pmos w=6u   l=16u as=3p    ad=3p    ps=13u   pd=13u                  ; long for ro and 1/f
XPMIR2  stage1 mir    vdd    vdd    sg13_hv_pmos w=6u   l=16u as=3p    ad=3p    ps=13u   pd=13u                  ; long for ro and 1/f

* --------------------------------------------------------------------------
*  Output stage
* --------------------------------------------------------------------------
XPOUT   out    pbias  vdd    vdd    sg13_hv_pmos w=24u  l=4u  as=12p   ad=12p   ps=49u   pd=49u                  ; 3 uA output load
XNOUT   out    stage1 vss    vss    sg13_hv_nmos w=12u  l=1u  as=6p    ad=6p    ps=25u   pd=25u                  ; short for a high second pole
* miller compensation with zero nulling resistor
XRZ     stage1 zmid   vss    rppd   w=1u   l=40u                                                                 ; about 10 k zero resistor
XCC     zmid   out    cap_cmim w=55u l=55u                                                                       ; 4.5 pF, GBW near 1 MHz

* wire loads
Cw_stage1   stage1   vss 5f   $ 50 um, folded output to the Miller stage
Cw_out      out      vss 10f  $ 100 um, Miller output to the block edge
.ends main_amp
