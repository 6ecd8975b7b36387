* ==========================================================================
*  nulling_amp.spice       CTAZ nulling amplifier with hold switches
* ==========================================================================
* The wire loads come from the extracted layout (layout/nulling_amp.tcl).

* --------------------------------------------------------------------------
*  Core amplifier
* --------------------------------------------------------------------------
* The folded currents are mirrored 1:1 into a cascoded output.  The output
* must settle each hold within its phase, because the charge that the output
* node carries over from the other phase is otherwise learnt as offset.
.subckt nulling_core vdd vss inp inn auxp auxn out ib

* bias
XNREF   ib     ib     vss    vss    sg13_hv_nmos w=4u   l=20u as=2p    ad=2p    ps=9u    pd=9u                   ; long for low 1/f
XNPB    pbias  ib     vss    vss    sg13_hv_nmos w=4u   l=20u as=2p    ad=2p    ps=9u    pd=9u                   ; matches XNREF, 1 uA
XPREF   pbias  pbias  vdd    vdd    sg13_hv_pmos w=8u   l=4u  as=4p    ad=4p    ps=17u   pd=17u                  ; 1 uA pmos reference
XPCB    casn   pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u  as=2p    ad=2p    ps=9u    pd=9u                   ; 0.5 uA into casn
XNCB    casn   casn   vss    vss    sg13_hv_nmos w=1u   l=16u as=0.5p  ad=0.5p  ps=3u    pd=3u                   ; narrow and long, lifts casn
XNPCB   casp   ib     vss    vss    sg13_hv_nmos w=2u   l=20u as=1p    ad=1p    ps=5u    pd=5u                   ; 0.5 uA into casp
XPPCB   casp   casp   vdd    vdd    sg13_hv_pmos w=1u   l=40u as=0.5p  ad=0.5p  ps=3u    pd=3u                   ; long, drops casp for headroom
* The output cascode gets its own gate from a narrow diode, about 0.2 V
* above the cascode's own vgs, so the output reaches 0.45 V with the cascode
* saturated.  On casn, 0.2 V higher, the floor was near 0.6 V at fast.
XPCL    casl   pbias  vdd    vdd    sg13_hv_pmos w=4u   l=4u  as=2p    ad=2p    ps=9u    pd=9u                   ; 0.5 uA into casl
XNCL    casl   casl   vss    vss    sg13_hv_nmos w=1u   l=10u as=0.5p  ad=0.5p  ps=3u    pd=3u                   ; strong inversion, sized by simulation

* main pair, 2 uA tail in weak inversion
XPTAIL  tail   pbias  vdd    vdd    sg13_hv_pmos w=16u  l=4u  as=8p    ad=8p    ps=33u   pd=33u                  ; 2 uA, 2x XPREF
XPIN1   folda  inn    tail   tail   sg13_hv_pmos w=80u  l=4u  as=40p   ad=40p   ps=161u  pd=161u                 ; weak inversion, area for 1/f
XPIN2   foldb  inp    tail   tail   sg13_hv_pmos w=80u  l=4u  as=40p   ad=40p   ps=161u  pd=161u                 ; weak inversion, area for 1/f

* aux pair, gm 1/50 of the main pair
XPATAIL atail  pbias  vdd    vdd    sg13_hv_pmos w=1u   l=4u  as=0.5p  ad=0.5p  ps=3u    pd=3u                   ; 0.13 uA
XPAUX1  folda  auxn   atail  atail  sg13_hv_pmos w=1u   l=40u as=0.5p  ad=0.5p  ps=3u    pd=3u                   ; W/L 1/40 sets alpha 50
XPAUX2  foldb  auxp   atail  atail  sg13_hv_pmos w=1u   l=40u as=0.5p  ad=0.5p  ps=3u    pd=3u                   ; W/L 1/40 sets alpha 50

* folded cascode into pmos diodes
XNSNK1  folda  ib     vss    vss    sg13_hv_nmos w=14.8u l=40u as=7.4p ad=7.4p  ps=31u   pd=31u                  ; 1.85 uA, area for 1/f
XNSNK2  foldb  ib     vss    vss    sg13_hv_nmos w=14.8u l=40u as=7.4p ad=7.4p  ps=31u   pd=31u                  ; 1.85 uA, area for 1/f
XNCAS1  diodea casn   folda  vss    sg13_hv_nmos w=4u   l=2u  as=2p    ad=2p    ps=9u    pd=9u                   ; low vgs
XNCAS2  diodeb casn   foldb  vss    sg13_hv_nmos w=4u   l=2u  as=2p    ad=2p    ps=9u    pd=9u                   ; low vgs
XPDIA   diodea diodea vdd    vdd    sg13_hv_pmos w=8u   l=44u as=4p    ad=4p    ps=17u   pd=17u                  ; output mirror reference, strong inversion
XPDIB   diodeb diodeb vdd    vdd    sg13_hv_pmos w=8u   l=44u as=4p    ad=4p    ps=17u   pd=17u                  ; output mirror reference, strong inversion

* 1:1 output mirrors, long devices for low noise, cascoded for gain
XPMA    mira   diodea vdd    vdd    sg13_hv_pmos w=8u   l=44u as=4p    ad=4p    ps=17u   pd=17u                  ; copies XPDIA
XNMA    mira   mira   vss    vss    sg13_hv_nmos w=32u  l=30u as=16p   ad=16p   ps=65u   pd=65u                  ; wide for a low output floor
XNMO    nout   mira   vss    vss    sg13_hv_nmos w=32u  l=30u as=16p   ad=16p   ps=65u   pd=65u                  ; matches XNMA
XNMOC   out    casl   nout   vss    sg13_hv_nmos w=8u   l=2u  as=4p    ad=4p    ps=17u   pd=17u                  ; output cascode, low vgs at 2 uA
XPMO    pout   diodeb vdd    vdd    sg13_hv_pmos w=8u   l=44u as=4p    ad=4p    ps=17u   pd=17u                  ; copies XPDIB
XPMOC   out    casp   pout   vdd    sg13_hv_pmos w=4u   l=2u  as=2p    ad=2p    ps=9u    pd=9u                   ; output cascode

.ends nulling_core

* --------------------------------------------------------------------------
*  Hold switch
* --------------------------------------------------------------------------
* Half-size dummies on the capacitor side take back the channel charge.
.subckt hold_switch a b on onb vdd vss
XNSW    a      on     b      vss    sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u    pd=3u                 ; small, low charge
XPSW    a      onb    b      vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u    pd=3u                 ; small, low charge
XNDUM   b      onb    b      vss    sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u    pd=2u                 ; half of XNSW
XPDUM   b      on     b      vdd    sg13_hv_pmos w=0.5u l=0.4u  as=0.25p ad=0.25p ps=2u    pd=2u                 ; half of XPSW
.ends hold_switch

* --------------------------------------------------------------------------
*  Nulling amplifier
* --------------------------------------------------------------------------
.subckt nulling_amp vdd vss inp inn auxp auxn azp azn phi1 phi1b phi2 phi2b vaux ib
+ rst

* input selection
XSINP   inp    sense  phi2   phi2b  vdd    vss    hold_switch                                                    ; senses the main inputs in phi2
XSINN   inn    sense  phi1   phi1b  vdd    vss    hold_switch                                                    ; shorts the core input in phi1

XCORE   vdd    vss    sense  inn    azp    azn    nout   ib     nulling_core                                   ; sized in nulling_core

* own autozero, phi1
XSAZN   nout   azn    phi1   phi1b  vdd    vss    hold_switch                                                    ; same switch on both holds
XSAZP   vaux   azp    phi1   phi1b  vdd    vss    hold_switch                                                    ; same switch on both holds

* nulling of the main amplifier, phi2
XSAUXP  nout   auxp   phi2   phi2b  vdd    vss    hold_switch                                                    ; same switch on both holds
XSAUXN  vaux   auxn   phi2   phi2b  vdd    vss    hold_switch                                                    ; same switch on both holds

* hold reset
* The gates sit at 0 V while the holds are near vaux, so the off switches
* are biased well below threshold and leak far less than the phase switches.
XNRAZP  vaux   rst    azp    vss    sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u    pd=3u                 ; 1.0 V to 2.5 pF well inside reset
XNRAZN  vaux   rst    azn    vss    sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u    pd=3u                 ; 1.0 V to 2.5 pF well inside reset
XNRAXP  vaux   rst    auxp   vss    sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u    pd=3u                 ; 1.0 V to 2.5 pF well inside reset
XNRAXN  vaux   rst    auxn   vss    sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u    pd=3u                 ; 1.0 V to 2.5 pF well inside reset

* hold capacitors, 2.5 pF each
* Each hold is two 29 um squares in parallel, because Magic's generator draws
* no side over 30 um.  They give the 41 um square's capacitance within 0.2 %.
XCAUXP1 auxp   vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
XCAUXP2 auxp   vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
XCAUXN1 auxn   vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
XCAUXN2 auxn   vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
XCAZP1  azp    vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
XCAZP2  azp    vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
XCAZN1  azn    vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
XCAZN2  azn    vss    cap_cmim w=29u l=29u                                                                       ; 1.27 pF, half of the hold
.ends nulling_amp
