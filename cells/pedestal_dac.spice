* ==========================================================================
*  pedestal_dac.spice      7-bit floating rhigh pedestal DAC
* ==========================================================================
* Written by cells/make_pedestal_dac.py; edit the generator, not this file.

* --------------------------------------------------------------------------
*  Reference current loop
* --------------------------------------------------------------------------
* drive and gate are one net in the DAC. They are separate ports so that
* the loop can be opened at the gate of MREF for a stability testbench.
.subckt pedestal_dac_reference vdd vss vref ib drive gate mirror

* bias from ib
XMBD      ib        ib        vss       vss   sg13_hv_nmos w=10u   l=2u    as=5p ad=5p ps=21u pd=21u  $ 1 uA diode, 0.6 V gate
XMBN      pbias     ib        vss       vss   sg13_hv_nmos w=1u    l=2u    as=0.5p ad=0.5p ps=3u pd=3u  $ 1/10 of MBD, 0.1 uA
XMBP      pbias     pbias     vdd       vdd   sg13_hv_pmos w=2u    l=4u    as=1p ad=1p ps=5u pd=5u  $ 0.1 uA diode for the tail

* amplifier
XMTAIL    tail      pbias     vdd       vdd   sg13_hv_pmos w=2u    l=4u    as=1p ad=1p ps=5u pd=5u  $ 0.1 uA tail, copies MBP
XMINP     fold      vfrac     tail      vdd   sg13_hv_pmos w=16u   l=8u    as=8p ad=8p ps=33u pd=33u  $ large for low offset, 0.8 % of step per mV
XMINN     drive     vr        tail      vdd   sg13_hv_pmos w=16u   l=8u    as=8p ad=8p ps=33u pd=33u  $ large for low offset, 0.8 % of step per mV
XMLD      fold      fold      dega4     vss   sg13_hv_nmos w=2u    l=10u   as=1p ad=1p ps=5u pd=5u  $ long load, degenerated below
XMLO      drive     fold      degb4     vss   sg13_hv_nmos w=2u    l=10u   as=1p ad=1p ps=5u pd=5u  $ long load, degenerated below
* Degeneration cuts the offset of the load pair to a quarter. Longer loads
* did the same but made the matrix factorisation ten times slower.
XRGA0     dega4     dega3     vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XRGA1     dega3     dega2     vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XRGA2     dega2     dega1     vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XRGA3     dega1     vss       vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XRGB0     degb4     degb3     vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XRGB1     degb3     degb2     vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XRGB2     degb2     degb1     vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XRGB3     degb1     vss       vss rhigh w=0.5u l=183.8u  $ 2.4 M in four units, 0.12 V drop
XCC       drive     vss       cap_cmim w=25u l=25u  $ 0.9 pF dominant pole, keeps the mirror pole above UGF

* current reference
XMREF     mirror    gate      vr        vss   sg13_hv_nmos w=10u   l=2u    as=5p ad=5p ps=21u pd=21u  $ 1 uA follower, 0.75 V gate leaves amplifier headroom
XRR0      vr       ref1     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR1      ref1     ref2     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR2      ref2     ref3     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR3      ref3     ref4     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR4      ref4     ref5     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR5      ref5     ref6     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR6      ref6     ref7     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR7      ref7     ref8     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR8      ref8     ref9     vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR9      ref9     ref10    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR10     ref10    ref11    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR11     ref11    ref12    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR12     ref12    ref13    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR13     ref13    ref14    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR14     ref14    ref15    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR15     ref15    ref16    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR16     ref16    ref17    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR17     ref17    ref18    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR18     ref18    ref19    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR19     ref19    ref20    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR20     ref20    ref21    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR21     ref21    ref22    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR22     ref22    ref23    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR23     ref23    ref24    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR24     ref24    ref25    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR25     ref25    ref26    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR26     ref26    ref27    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR27     ref27    ref28    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR28     ref28    ref29    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR29     ref29    ref30    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR30     ref30    ref31    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR31     ref31    ref32    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR32     ref32    ref33    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR33     ref33    ref34    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR34     ref34    ref35    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR35     ref35    ref36    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR36     ref36    ref37    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR37     ref37    ref38    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR38     ref38    ref39    vss rhigh w=4u l=8.8u  $ R_ref, 40 string units
XRR39     ref39    vss      vss rhigh w=4u l=8.8u  $ R_ref, 40 string units

* vref divider, one tenth
XRD0      vref     div1     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD1      div1     div2     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD2      div2     div3     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD3      div3     div4     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD4      div4     div5     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD5      div5     div6     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD6      div6     div7     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD7      div7     div8     vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD8      div8     vfrac    vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref
XRD9      vfrac    vss      vss rhigh w=0.5u l=183.8u  $ 595 k unit, 0.2 uA from vref

* mirror master, 10 units
XMPM0     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM1     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM2     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM3     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM4     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM5     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM6     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM7     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM8     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
XMPM9     mirror    mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ unit of the 10:1 mirror
.ends pedestal_dac_reference

* --------------------------------------------------------------------------
*  Pedestal DAC
* --------------------------------------------------------------------------
* TAP and BLIND both attach to one string of 120 units.  TAP takes every
* eighth tap (code6 to code3) and BLIND one of the eight taps below code
* 64's (code2 to code0), so TAP - BLIND = (code - 64) steps with 60
* switches.  While search is high BLIND takes the midpoint of the unit above
* its tap, so every trial sits half a step low.
.subckt pedestal_dac vdd vddd vss blind tap vref code0 code1 code2 code3 code4
+ code5 code6 search ib

* reference loop
Xref      vdd      vss      vref     ib       drive    drive    mirror   pedestal_dac_reference

* string source and sink
XMSRC     t120      mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ one master unit, large for source-sink match
XMCPY     nmirror   mirror    vdd       vdd   sg13_hv_pmos w=2u    l=40u   as=1p ad=1p ps=5u pd=5u  $ one master unit, feeds the sink mirror
XMSND     nmirror   nmirror   vss       vss   sg13_hv_nmos w=2u    l=80u   as=1p ad=1p ps=5u pd=5u  $ long, 0.3 V overdrive, large for source-sink match
XMSNK     t0        nmirror   vss       vss   sg13_hv_nmos w=2u    l=80u   as=1p ad=1p ps=5u pd=5u  $ copies MSND, large for source-sink match

* resistor string
* Units 57 to 64 are four units each, two in parallel on either side of
* the midpoint, so the half step is exact by construction.
XRS0      t0       t1       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS1      t1       t2       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS2      t2       t3       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS3      t3       t4       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS4      t4       t5       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS5      t5       t6       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS6      t6       t7       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS7      t7       t8       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS8      t8       t9       vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS9      t9       t10      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS10     t10      t11      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS11     t11      t12      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS12     t12      t13      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS13     t13      t14      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS14     t14      t15      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS15     t15      t16      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS16     t16      t17      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS17     t17      t18      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS18     t18      t19      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS19     t19      t20      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS20     t20      t21      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS21     t21      t22      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS22     t22      t23      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS23     t23      t24      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS24     t24      t25      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS25     t25      t26      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS26     t26      t27      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS27     t27      t28      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS28     t28      t29      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS29     t29      t30      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS30     t30      t31      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS31     t31      t32      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS32     t32      t33      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS33     t33      t34      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS34     t34      t35      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS35     t35      t36      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS36     t36      t37      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS37     t37      t38      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS38     t38      t39      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS39     t39      t40      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS40     t40      t41      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS41     t41      t42      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS42     t42      t43      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS43     t43      t44      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS44     t44      t45      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS45     t45      t46      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS46     t46      t47      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS47     t47      t48      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS48     t48      t49      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS49     t49      t50      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS50     t50      t51      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS51     t51      t52      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS52     t52      t53      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS53     t53      t54      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS54     t54      t55      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS55     t55      t56      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS56     t56      t57      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS57A1   t57      m57      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS57A2   t57      m57      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS57B1   m57      t58      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS57B2   m57      t58      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS58A1   t58      m58      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS58A2   t58      m58      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS58B1   m58      t59      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS58B2   m58      t59      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS59A1   t59      m59      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS59A2   t59      m59      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS59B1   m59      t60      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS59B2   m59      t60      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS60A1   t60      m60      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS60A2   t60      m60      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS60B1   m60      t61      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS60B2   m60      t61      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS61A1   t61      m61      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS61A2   t61      m61      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS61B1   m61      t62      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS61B2   m61      t62      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS62A1   t62      m62      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS62A2   t62      m62      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS62B1   m62      t63      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS62B2   m62      t63      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS63A1   t63      m63      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS63A2   t63      m63      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS63B1   m63      t64      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS63B2   m63      t64      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS64A1   t64      m64      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS64A2   t64      m64      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS64B1   m64      t65      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS64B2   m64      t65      vss rhigh w=4u l=8.8u  $ half unit, parallel pair
XRS65     t65      t66      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS66     t66      t67      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS67     t67      t68      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS68     t68      t69      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS69     t69      t70      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS70     t70      t71      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS71     t71      t72      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS72     t72      t73      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS73     t73      t74      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS74     t74      t75      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS75     t75      t76      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS76     t76      t77      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS77     t77      t78      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS78     t78      t79      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS79     t79      t80      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS80     t80      t81      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS81     t81      t82      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS82     t82      t83      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS83     t83      t84      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS84     t84      t85      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS85     t85      t86      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS86     t86      t87      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS87     t87      t88      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS88     t88      t89      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS89     t89      t90      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS90     t90      t91      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS91     t91      t92      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS92     t92      t93      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS93     t93      t94      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS94     t94      t95      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS95     t95      t96      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS96     t96      t97      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS97     t97      t98      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS98     t98      t99      vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS99     t99      t100     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS100    t100     t101     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS101    t101     t102     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS102    t102     t103     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS103    t103     t104     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS104    t104     t105     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS105    t105     t106     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS106    t106     t107     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS107    t107     t108     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS108    t108     t109     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS109    t109     t110     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS110    t110     t111     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS111    t111     t112     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS112    t112     t113     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS113    t113     t114     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS114    t114     t115     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS115    t115     t116     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS116    t116     t117     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS117    t117     t118     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS118    t118     t119     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k
XRS119    t119     t120     vss rhigh w=4u l=8.8u  $ string unit, 3.09 k

* input level shifters
XLS0      vdd      vddd     vss      code0    c0_h     c0b_h    level_shifter
XLS1      vdd      vddd     vss      code1    c1_h     c1b_h    level_shifter
XLS2      vdd      vddd     vss      code2    c2_h     c2b_h    level_shifter
XLS3      vdd      vddd     vss      code3    c3_h     c3b_h    level_shifter
XLS4      vdd      vddd     vss      code4    c4_h     c4b_h    level_shifter
XLS5      vdd      vddd     vss      code5    c5_h     c5b_h    level_shifter
XLS6      vdd      vddd     vss      code6    c6_h     c6b_h    level_shifter
XLSS      vdd      vddd     vss      search   s_h      sb_h     level_shifter

* tap selection, TAP drives gates only
* MT level 0, c3
XMT0_0A   t0        c3b_h     mt1_0     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_1B   t8        c3_h      mt1_0     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_2A   t16       c3b_h     mt1_1     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_3B   t24       c3_h      mt1_1     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_4A   t32       c3b_h     mt1_2     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_5B   t40       c3_h      mt1_2     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_6A   t48       c3b_h     mt1_3     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_7B   t56       c3_h      mt1_3     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_8A   t64       c3b_h     mt1_4     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_9B   t72       c3_h      mt1_4     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_10A  t80       c3b_h     mt1_5     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_11B  t88       c3_h      mt1_5     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_12A  t96       c3b_h     mt1_6     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_13B  t104      c3_h      mt1_6     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_14A  t112      c3b_h     mt1_7     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT0_15B  t120      c3_h      mt1_7     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
* MT level 1, c4
XMT1_0A   mt1_0     c4b_h     mt2_0     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT1_1B   mt1_1     c4_h      mt2_0     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT1_2A   mt1_2     c4b_h     mt2_1     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT1_3B   mt1_3     c4_h      mt2_1     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT1_4A   mt1_4     c4b_h     mt2_2     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT1_5B   mt1_5     c4_h      mt2_2     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT1_6A   mt1_6     c4b_h     mt2_3     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT1_7B   mt1_7     c4_h      mt2_3     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
* MT level 2, c5
XMT2_0A   mt2_0     c5b_h     mt3_0     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT2_1B   mt2_1     c5_h      mt3_0     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT2_2A   mt2_2     c5b_h     mt3_1     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT2_3B   mt2_3     c5_h      mt3_1     vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
* MT level 3, c6
XMT3_0A   mt3_0     c6b_h     tap       vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only
XMT3_1B   mt3_1     c6_h      tap       vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ small, gate load only

* blind attach
* BLIND carries the source-sink difference (about 2 nA at three sigma)
* through four switches, so these are wide.
* MB level 0, s
XMB0_0A   t64       sb_h      mb1_0     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_1B   m64       s_h       mb1_0     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_2A   t63       sb_h      mb1_1     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_3B   m63       s_h       mb1_1     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_4A   t62       sb_h      mb1_2     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_5B   m62       s_h       mb1_2     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_6A   t61       sb_h      mb1_3     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_7B   m61       s_h       mb1_3     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_8A   t60       sb_h      mb1_4     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_9B   m60       s_h       mb1_4     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_10A  t59       sb_h      mb1_5     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_11B  m59       s_h       mb1_5     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_12A  t58       sb_h      mb1_6     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_13B  m58       s_h       mb1_6     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_14A  t57       sb_h      mb1_7     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB0_15B  m57       s_h       mb1_7     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
* MB level 1, c0
XMB1_0A   mb1_0     c0b_h     mb2_0     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB1_1B   mb1_1     c0_h      mb2_0     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB1_2A   mb1_2     c0b_h     mb2_1     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB1_3B   mb1_3     c0_h      mb2_1     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB1_4A   mb1_4     c0b_h     mb2_2     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB1_5B   mb1_5     c0_h      mb2_2     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB1_6A   mb1_6     c0b_h     mb2_3     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB1_7B   mb1_7     c0_h      mb2_3     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
* MB level 2, c1
XMB2_0A   mb2_0     c1b_h     mb3_0     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB2_1B   mb2_1     c1_h      mb3_0     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB2_2A   mb2_2     c1b_h     mb3_1     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB2_3B   mb2_3     c1_h      mb3_1     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
* MB level 3, c2
XMB3_0A   mb3_0     c2b_h     blind     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
XMB3_1B   mb3_1     c2_h      blind     vss   sg13_hv_nmos w=10u   l=0.45u as=5p ad=5p ps=21u pd=21u  $ wide, about 2 k, source-sink difference drops < 20 uV
.ends pedestal_dac
