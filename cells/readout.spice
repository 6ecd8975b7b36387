* ============================================================================
*  readout.spice           diode-detector readout channel, top level
* ============================================================================
* Wire loads are estimated at 0.1 fF per um of route over substrate, from the
* floorplan distances given beside each capacitor.

* ----------------------------------------------------------------------------
*  Resistor unit
* ----------------------------------------------------------------------------
* One rhigh unit serves R1, R2 and the dummy divider so that the gain ratio
* and the loading ratio track over corners and temperature.
.subckt rhigh_unit a b vss
XR1 a b vss rhigh w=0.5u l=154.5u     $ 500 k at tt 27 C, the second-stage unit
.ends rhigh_unit

* ----------------------------------------------------------------------------
*  First-stage feedback network
* ----------------------------------------------------------------------------
* R2 is 100 series units, so its distributed capacitance (about 1.6 pF to
* substrate) is simulated where it sits.  It cancels about a third of a pF of
* C2, which is why C2 is twice the bare R2*C2 value.
.subckt feedback_network act fb out1 vss
XR1   act  fb   vss rhigh_unit        $ R1 = 500 k, 0.6 % loading by the 3.2 k string
XC2   out1 fb   cap_cmim w=20u l=20u  $ C2 = 0.60 pF, first-stage pole near 10 kHz
XR2_1   fb    r2_1  vss rhigh_unit    $ R2 = 100 x 500 k = 50 M, gain 1 + R2/R1 = 101
XR2_2   r2_1  r2_2  vss rhigh_unit
XR2_3   r2_2  r2_3  vss rhigh_unit
XR2_4   r2_3  r2_4  vss rhigh_unit
XR2_5   r2_4  r2_5  vss rhigh_unit
XR2_6   r2_5  r2_6  vss rhigh_unit
XR2_7   r2_6  r2_7  vss rhigh_unit
XR2_8   r2_7  r2_8  vss rhigh_unit
XR2_9   r2_8  r2_9  vss rhigh_unit
XR2_10  r2_9  r2_10 vss rhigh_unit
XR2_11  r2_10 r2_11 vss rhigh_unit
XR2_12  r2_11 r2_12 vss rhigh_unit
XR2_13  r2_12 r2_13 vss rhigh_unit
XR2_14  r2_13 r2_14 vss rhigh_unit
XR2_15  r2_14 r2_15 vss rhigh_unit
XR2_16  r2_15 r2_16 vss rhigh_unit
XR2_17  r2_16 r2_17 vss rhigh_unit
XR2_18  r2_17 r2_18 vss rhigh_unit
XR2_19  r2_18 r2_19 vss rhigh_unit
XR2_20  r2_19 r2_20 vss rhigh_unit
XR2_21  r2_20 r2_21 vss rhigh_unit
XR2_22  r2_21 r2_22 vss rhigh_unit
XR2_23  r2_22 r2_23 vss rhigh_unit
XR2_24  r2_23 r2_24 vss rhigh_unit
XR2_25  r2_24 r2_25 vss rhigh_unit
XR2_26  r2_25 r2_26 vss rhigh_unit
XR2_27  r2_26 r2_27 vss rhigh_unit
XR2_28  r2_27 r2_28 vss rhigh_unit
XR2_29  r2_28 r2_29 vss rhigh_unit
XR2_30  r2_29 r2_30 vss rhigh_unit
XR2_31  r2_30 r2_31 vss rhigh_unit
XR2_32  r2_31 r2_32 vss rhigh_unit
XR2_33  r2_32 r2_33 vss rhigh_unit
XR2_34  r2_33 r2_34 vss rhigh_unit
XR2_35  r2_34 r2_35 vss rhigh_unit
XR2_36  r2_35 r2_36 vss rhigh_unit
XR2_37  r2_36 r2_37 vss rhigh_unit
XR2_38  r2_37 r2_38 vss rhigh_unit
XR2_39  r2_38 r2_39 vss rhigh_unit
XR2_40  r2_39 r2_40 vss rhigh_unit
XR2_41  r2_40 r2_41 vss rhigh_unit
XR2_42  r2_41 r2_42 vss rhigh_unit
XR2_43  r2_42 r2_43 vss rhigh_unit
XR2_44  r2_43 r2_44 vss rhigh_unit
XR2_45  r2_44 r2_45 vss rhigh_unit
XR2_46  r2_45 r2_46 vss rhigh_unit
XR2_47  r2_46 r2_47 vss rhigh_unit
XR2_48  r2_47 r2_48 vss rhigh_unit
XR2_49  r2_48 r2_49 vss rhigh_unit
XR2_50  r2_49 r2_50 vss rhigh_unit
XR2_51  r2_50 r2_51 vss rhigh_unit
XR2_52  r2_51 r2_52 vss rhigh_unit
XR2_53  r2_52 r2_53 vss rhigh_unit
XR2_54  r2_53 r2_54 vss rhigh_unit
XR2_55  r2_54 r2_55 vss rhigh_unit
XR2_56  r2_55 r2_56 vss rhigh_unit
XR2_57  r2_56 r2_57 vss rhigh_unit
XR2_58  r2_57 r2_58 vss rhigh_unit
XR2_59  r2_58 r2_59 vss rhigh_unit
XR2_60  r2_59 r2_60 vss rhigh_unit
XR2_61  r2_60 r2_61 vss rhigh_unit
XR2_62  r2_61 r2_62 vss rhigh_unit
XR2_63  r2_62 r2_63 vss rhigh_unit
XR2_64  r2_63 r2_64 vss rhigh_unit
XR2_65  r2_64 r2_65 vss rhigh_unit
XR2_66  r2_65 r2_66 vss rhigh_unit
XR2_67  r2_66 r2_67 vss rhigh_unit
XR2_68  r2_67 r2_68 vss rhigh_unit
XR2_69  r2_68 r2_69 vss rhigh_unit
XR2_70  r2_69 r2_70 vss rhigh_unit
XR2_71  r2_70 r2_71 vss rhigh_unit
XR2_72  r2_71 r2_72 vss rhigh_unit
XR2_73  r2_72 r2_73 vss rhigh_unit
XR2_74  r2_73 r2_74 vss rhigh_unit
XR2_75  r2_74 r2_75 vss rhigh_unit
XR2_76  r2_75 r2_76 vss rhigh_unit
XR2_77  r2_76 r2_77 vss rhigh_unit
XR2_78  r2_77 r2_78 vss rhigh_unit
XR2_79  r2_78 r2_79 vss rhigh_unit
XR2_80  r2_79 r2_80 vss rhigh_unit
XR2_81  r2_80 r2_81 vss rhigh_unit
XR2_82  r2_81 r2_82 vss rhigh_unit
XR2_83  r2_82 r2_83 vss rhigh_unit
XR2_84  r2_83 r2_84 vss rhigh_unit
XR2_85  r2_84 r2_85 vss rhigh_unit
XR2_86  r2_85 r2_86 vss rhigh_unit
XR2_87  r2_86 r2_87 vss rhigh_unit
XR2_88  r2_87 r2_88 vss rhigh_unit
XR2_89  r2_88 r2_89 vss rhigh_unit
XR2_90  r2_89 r2_90 vss rhigh_unit
XR2_91  r2_90 r2_91 vss rhigh_unit
XR2_92  r2_91 r2_92 vss rhigh_unit
XR2_93  r2_92 r2_93 vss rhigh_unit
XR2_94  r2_93 r2_94 vss rhigh_unit
XR2_95  r2_94 r2_95 vss rhigh_unit
XR2_96  r2_95 r2_96 vss rhigh_unit
XR2_97  r2_96 r2_97 vss rhigh_unit
XR2_98  r2_97 r2_98 vss rhigh_unit
XR2_99  r2_98 r2_99 vss rhigh_unit
XR2_100 r2_99 out1  vss rhigh_unit
Cw_fb   fb   vss 10f                  $ wire load, 100 um
.ends feedback_network

* ----------------------------------------------------------------------------
*  Blind-side dummy divider
* ----------------------------------------------------------------------------
* ACT feeds R3' + R4' (about 10.5 M) to VMID inside the second stage.  BLIND
* carries the same divider, so both strings are loaded alike and the 3.2 k
* string resistance turns the divider current into no offset.
.subckt dummy_divider blind vmid vss
XD1  blind d1  vss rhigh_unit         $ R3' copy, 500 k
XD2  d1    d2  vss rhigh_unit         $ R4' copy, 20 x 500 k = 10 M
XD3  d2    d3  vss rhigh_unit
XD4  d3    d4  vss rhigh_unit
XD5  d4    d5  vss rhigh_unit
XD6  d5    d6  vss rhigh_unit
XD7  d6    d7  vss rhigh_unit
XD8  d7    d8  vss rhigh_unit
XD9  d8    d9  vss rhigh_unit
XD10 d9    d10 vss rhigh_unit
XD11 d10   d11 vss rhigh_unit
XD12 d11   d12 vss rhigh_unit
XD13 d12   d13 vss rhigh_unit
XD14 d13   d14 vss rhigh_unit
XD15 d14   d15 vss rhigh_unit
XD16 d15   d16 vss rhigh_unit
XD17 d16   d17 vss rhigh_unit
XD18 d17   d18 vss rhigh_unit
XD19 d18   d19 vss rhigh_unit
XD20 d19   d20 vss rhigh_unit
XD21 d20   vmid vss rhigh_unit
.ends dummy_divider

* ----------------------------------------------------------------------------
*  Input selection
* ----------------------------------------------------------------------------
* The main amplifier's non-inverting input, and with it the nulling
* amplifier's sense switch, sees ACT while the null before a search runs and
* TAP otherwise.  The input pair's gates draw no current, so the on-resistance
* only adds its thermal noise (about 10 nV/rtHz).
.subckt input_select act tap inp sel_act sel_tap vdd vss
XNA   act  sel_act inp  vss sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u     $ about 5 k at 1.6 V and 3.0 V
XPA   act  sel_tap inp  vdd sg13_hv_pmos w=4u l=0.4u  as=2p ad=2p ps=9u pd=9u     $ 2x the nmos, flat on-resistance
XNT   tap  sel_tap inp  vss sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u     $ about 5 k at 1.6 V and 3.0 V
XPT   tap  sel_act inp  vdd sg13_hv_pmos w=4u l=0.4u  as=2p ad=2p ps=9u pd=9u     $ 2x the nmos, flat on-resistance
.ends input_select

* ----------------------------------------------------------------------------
*  Channel
* ----------------------------------------------------------------------------
* ngspice makes every node named null global, so a port of that name is
* joined by name and never to its instance's net.  The null control port is
* named nulling for that reason.
.subckt readout vdd vddd vss act blind out vmid vref nclk rst_n nulling freeze
+ code0 code1 code2 code3 code4 code5 code6 search cmp_en strobe cmp azp azn auxp auxn

* bias and clock
Xbias   vdd vss ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
Xclock  vdd vddd vss nclk freeze rst_n nulling phi1 phi1b phi2 phi2b rst sel_act sel_tap
+       clock_phases

* pedestal DAC in series with the blind input
Xdac    vdd vddd vss blind tap vref code0 code1 code2 code3 code4 code5 code6
+       search ib_dac pedestal_dac
Xdummy  blind vmid vss dummy_divider

* first stage, inverting on ACT
Xsel    act tap inp sel_act sel_tap vdd vss input_select
Xfb     act fb out1 vss feedback_network
Xmain   vdd vss inp fb auxp auxn out1 ib_main main_amp
Xnull   vdd vss inp fb auxp auxn azp azn phi1 phi1b phi2 phi2b vaux ib_null rst
+       nulling_amp

* second stage and trim comparator
Xstage2 vdd vss out1 act vmid out ib_stage2 sum2 sum2 second_stage
Xcmp    vdd vddd vss out vmid cmp_en strobe cmp ib_cmp trim_comparator

* wire loads
Cw_act   act   vss 30f                $ 300 um, pad to R1 and the stage-2 divider
Cw_blind blind vss 30f                $ 300 um, pad to the DAC string
Cw_tap   tap   vss 20f                $ 200 um, DAC tree to the input select
Cw_inp   inp   vss 10f                $ 100 um, input select to both amplifier inputs
Cw_out1  out1  vss 20f                $ 200 um, main output to R2 and R3
Cw_out   out   vss 30f                $ 300 um, stage-2 output to pad and comparator
Cw_vaux  vaux  vss 20f                $ 200 um, bias to the hold switches
.ends readout
