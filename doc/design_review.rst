=============================
Readout channel design review
=============================

1. Scope
========

The plan of the channel was reviewed against the specification before design
work, independently of its drafting. Each finding below came with a failing
case. R1 to R12 were fixed in the plan before the first cut. A second review of the
plan raised the cases D1 to D3, which were taken into the first cut where the
part exists. The review of the first cut raised R13 to R23, and the review of
the change for large-signal behaviour R24 to R28. A review of the null scheme
that was then built (no clear of the holds at a search, the input on ACT
until a code is valid), worked on the netlists with failing cases, raised
N1 to N5. A review of the signed-off channel raised R29 to R35. The last column names the bench, row or run that covers the case. Where that part is not built yet, the case is held
on the pending list (signoff/pending) until it is.

2. Findings
===========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain search truncates. With the +18 mV pedestal at exactly code 124
       and a -10 uV channel offset, code 124 is rejected and 123 is kept,
       which leaves 0.29 mV against the 0.25 mV limit.
     - blocking
     - BLIND attaches half a unit above the code-64 tap while the search
       runs, so every trial sits half a step low and the search rounds.
     - trim at -18, +5 and +18 mV (residual rows); on-code cases and
       5 uV either side in the logic bench (logic_bench)
   * - R2
     - Driving the like-named aux input in both phases makes one nulling loop
       positive. A frozen operating point still converges on the unstable
       balance while the transient runs a hold node to a rail.
     - blocking
     - phi2 drives the main amplifier's non-inverting aux input, phi1 drives
       the nulling amplifier's own inverting aux input. Loop benches print a
       phase margin only for a negative DC loop gain.
     - loop_nulling, loop_autozero; idle prints the hold-node voltages
   * - R3
     - 50 M of rhigh carries about 1.6 pF to substrate, which cancels most of
       a 0.3 pF C2 and makes the first stage peak near 10 kHz.
     - major
     - R2 is 100 series units and C2 is 0.6 pF.
     - ac prints the first-stage response to 20 kHz; loop_main
   * - R4
     - A beta multiplier on rhigh moves 0.6 to 1.8 times over corners, so the
       fast corner draws about 0.26 mW.
     - major
     - The bias resistor is rppd.
     - idle prints idd_ua at every corner; startup at every corner
   * - R5
     - A 1 um DAC unit and a wider R_ref do not track at the resistor corners,
       so code 127 reaches only 17.9 mV at slow.
     - blocking
     - Units and R_ref share the 4 um width.
     - trim at +-18 mV, slow and fast
   * - R6
     - At slow the 2 pF sampling load kicks OUT by 0.67 V at 1.0 V from
       midscale, the input pair slews, and OUT is pulled about 5 % toward
       midscale. A frozen DC sweep cannot see it.
     - blocking
     - The second stage recovers the kick within the tracking half period,
       and the sweep is a clocked staircase with the load running.
     - sweep (gain deviation row at slow)
   * - R7
     - Charge sharing from the nulling output node at each phase edge adds
       about 25 uV of offset that was not budgeted.
     - minor
     - Budgeted, and the nulling output node is kept small.
     - idle at every corner and its mismatch samples
   * - R8
     - At 0.4 uA of string current the DAC source and sink differ by 16 nA
       at three sigma, 51 uV at the input.
     - major
     - 0.1 uA string current with 3 k units.
     - idle mismatch samples
   * - R9
     - The supply current was undercounted and the comparator's bias flowed
       with en low.
     - minor
     - Bias budgeted at 8 uA, comparator bias switched off by en.
     - idle (supply-current row)
   * - R10
     - Six periods per bit are under four time constants of the 2 kHz pole
       at slow.
     - major
     - Eight periods per bit.
     - trim at slow
   * - R11
     - The locked rows need about 70 simulations, dominated by the trim,
       idle and sine transients.
     - minor
     - Short idle window, one fitted sine period, only measured vectors
       saved.
     - CI wall time, recorded in the README
   * - R12
     - The pedestal DAC had no bias input.
     - minor
     - ib and search added to the DAC ports.
     - loop_dacref
   * - D1
     - A production code lives only in the search flip-flops. After a supply
       cycle or reset the code returns to 64, and a 5 mV pedestal drives OUT
       to a rail. Every row still passes, because each trim run searches and
       measures in one powered run.
     - major
     - trim_sar has code_in[6:0] and load. A synchronised rising edge of
       load, while no search runs, copies code_in to code. Reset gives 64.
     - logic bench (search, read, reset, reload of the code) and the
       production trim procedure
   * - D2
     - The drawn nulling amplifier's phase wiring can couple 4 fF more to AZP
       than to AZN, about 106 uV at the input, while the only extracted row
       is a frozen phase margin.
     - major
     - The clocked idle bench is to run with the extracted nulling amplifier
       at every corner, as a row of the project.
     - idle at every corner and in the ten mismatch samples with the
       extracted block (offset rows), and the matched hold wiring of the
       design notes, 7.11
   * - D3
     - TRIM read as a level restarts the search when the tester holds it high
       past DONE, so a trial code is read as the result.
     - major
     - One synchronised rising edge of TRIM runs one search. DONE and CODE
       hold until the next rising edge, a load or a reset.
     - logic bench with TRIM held high past DONE (logic_bench)
   * - R13
     - Every clocked transient that failed stopped with "timestep too small"
       within 100 ns of an NCLK edge. A Newton iterate turns non-finite in
       the step across the release of clock_phases' RC delay and never
       recovers; the string diode that ngspice names only reports it.
     - blocking
     - The release is made gentle: each RC delay drives a weak long-channel
       inverter that slews 50 fF over about 30 ns, followed by a strong
       inverter that holds the NOR input. The phase drivers are long-channel
       (edges of 1 to 2.3 ns). The bench strings carry a detector's
       parasitics (rs 50 ohm, cjo 0.5 pF, 2 pF column).
     - idle, sine, sweep and trim finishing at every corner that their rows
       name (CI run of commit 327158b), and the sine at slow and fast with
       pivrel 0.1 (design notes 6.12). The release is not yet well behaved:
       after the changes for R17 the clocked benches stopped again 160 ns
       after an edge, and the clocked benches now carry a step guard as a
       simulation aid (design notes 7.6), now in the window of 40 to 210 ns
       after each edge (8.6). Without it eleven of twelve trim runs finish,
       and the slow +18 mV run stops 158 ns after an edge. The sine deck runs
       without it (design notes 8.4).
   * - R14
     - The trim run cost about 1 s of CPU per simulated us, beyond CI.
     - blocking
     - KLU in every transient and .ac bench (.noise on the default solver),
       a 5 ns d_cosim output delay, the DAC decoder cut from 254 to 60
       switches, a PWL clock, only measured vectors saved.
     - the CPU table of the README, from the CI run; the trim budget as a
       count of Newton iterations (project row trim_work, design notes 8.1);
       the narrower step guard (8.6), the sine deck's reltol of 1e-3 (8.7)
       and the order of the project rows (8.8), after which the CI run of
       f32efba met every budget (sine 456 s, whole CI 1503 s)
   * - R15
     - clock_phases set most time points and kicked the delay outputs below
       ground.
     - major
     - Buffered delays and long-channel phase drivers, as for R13. The gaps
       are 74, 111 and 158 ns at fast, typical and slow (CI run of commit
       327158b).
     - idle prints points per period and both gaps at every corner;
       make crossings (doc/crossings.rst)
   * - R16
     - The nulling loop integrates the pedestal while the first stage is
       saturated by an untrimmed pedestal.
     - blocking
     - The main input and the nulling sense sit on ACT from reset until a
       search or a load has given a code, and for the first eight periods
       of a search; phi2 is held off as an extended phi1 for the rest of
       the search.
     - trim at -18, +5 and +18 mV, printing the largest AUXP and AUXN change
       during the search, and the project's trim rows at +8 mV fast,
       +9.2 mV typical and -14.3 mV slow, where a trial follows a saturated
       one
   * - R17
     - The correction range is one-sided: positive main-amplifier offsets
       above about 8 mV are corrected only 14 to 16 times.
     - major
     - The main aux pair has two 0.6 uA tails with a 2.45 M rppd resistor
       between its sources, linear over the +-0.75 V that alpha = 50 asks at
       15 mV; vaux is 1.2 V; the nulling output has 2:1 mirrors and its own
       cascode gate, so it settles each hold within its phase and reaches
       0.45 V (design notes, section 7).
     - correction_range (inserted offsets of -15 to +15 mV, every corner)
       and nulling_gain_range (loop_nulling at +-15 mV, at least 60 dB);
       at three ff crossings the gain at one end is 54.0 to 55.1 dB (signoff
       sim at 3bd187f), on the pending list (design notes 8.3)
   * - R18
     - The phi2 operating points of the frozen-phase benches failed at slow
       and fast.
     - major
     - A real power-up (supplies ramped from 0 with uic) in phi1, then the
       phi2 point from nodesets near the expected levels, tried with pivot
       thresholds 0.01, 0.1 and 0.001 in turn; no figure unless the supply
       is kept.
     - gain, noise, pm_main and pm_nulling at every corner
   * - R19
     - A garbled sine record exited 0.
     - minor
     - The posts exit non-zero on every rejected record.
     - tests/test_sine_fit.py and tests/test_sweep_post.py
   * - R20
     - The loop benches tied the blind string straight to TAP.
     - major
     - The loop fixture's TAP side is the channel's (DAC at code 64, dummy
       divider); each loop bench prints OUT - VMID and gives no margin above
       5 mV.
     - loop_main and loop_nulling at every corner
   * - R21
     - The sweep and sine posts averaged OUT instead of taking what the next
       stage holds.
     - major
     - The posts take the sampling capacitor's node just before each NCLK
       rising edge.
     - tests/test_held_samples.py (known held value, swapped edge)
   * - R22
     - The trim bench could not print its code or search time.
     - minor
     - v(vddd) saved.
     - trim prints code and search_ms
   * - R23
     - At slow the idle run measured an unsettled start-up, with the holds
       started far from vaux.
     - blocking
     - RST_N (and the benches' power-up) precharges all four holds to vaux;
       the idle record runs 1.41 ms after the reset and prints the hold
       nodes and the drift over its last ten periods.
     - idle at every corner, the power_up_settling row (settle_us from the
       held output) and make hold_starts (doc/hold_starts.rst)
   * - R24
     - A detector that blocks phi2 can lock the null out for ever.
     - blocking, for the draft
     - No detector; holds reset to vaux.
     - idle and trim from reset, and from holds at 0 V, VDD and split at
       typical and slow (make hold_starts, doc/hold_starts.rst)
   * - R25
     - The draft detector's window was stated in the wrong variable.
     - major, for the draft
     - No detector in this design.
     - none needed
   * - R26
     - Gating only the output switches leaks into the null.
     - major
     - A held phi2 is an extended phi1, gated ahead of the non-overlap latch
       by a latch that is transparent only while NCLK is low.
     - trim prints the hold nodes' largest change during the search
   * - R27
     - A correction current that grows with the error adds offset and noise.
     - major, for the draft
     - Not added.
     - idle and noise at fast
   * - R28
     - The trim and idle benches start from a perfect null and no mismatch.
     - major
     - The benches start from a power-up with the holds reset to vaux.
     - the project's trim rows at +8 mV fast, +9.2 mV typical and
       -14.3 mV slow (a sign change after a saturated trial); trim at
       +5 mV with +-15 mV of main-amplifier offset inserted at every corner
       and +-2 mV at typical (make -j2 trim_offsets, doc/trim_offsets.rst)
   * - N1
     - Clearing the holds at the start of a search throws away a settled
       null: the loops suppress offset about 15 times in steady state, so
       seven periods from vaux leave 218 to 724 uV with 2 to 5 mV of
       main-amplifier offset.
     - blocking, for the draft
     - No clear at a search; the input stays on ACT from reset until a code
       is valid, so the null settles on the offset alone from power-up.
     - trim rows; a datasheet wait after RST_N before a search
   * - N2
     - The +-15 mV correction range of R17 is not reached.
     - major
     - As R17.
     - As R17.
   * - N3
     - A load of a stored code had the same exposure as a search.
     - major
     - The valid rule covers it: the input leaves ACT only once a code is
       loaded or searched.
     - logic bench, search then reset then load (logic_bench)
   * - N4
     - The hold reset and the first phi2 after RST_N can overlap by a few
       nanoseconds.
     - minor
     - Not changed in the first cut.
     - idle and trim from reset at every corner
   * - N5
     - The trim bench has no mismatch, so it cannot show a search on a
       corrupted null.
     - major
     - As R28.
     - trim at +5 mV in the ten fixed-seed mismatch samples at typical
       (make -j2 trim_offsets, doc/trim_offsets.rst)
   * - R29
     - Every corner and crossing pairs VDDD 1.08 V with VDD 3.0 V, so the
       level shifter's weakest pull-down (1.08 V of gate drive) never meets
       its strongest pull-up (ss, -20 C, 3.6 V).
     - major, not failing
     - Not changed yet. The two supply crossings and a flip-delay bench
       are not built.
     - not covered yet (review_supply_crossings on the pending list)
   * - R30
     - The noise bench folded the whole frozen spectrum by sqrt(2), while
       the model folds the nulling amplifier's white noise by about 2.3
       (signoff sim model at cd058af), so the row's margin rested on an
       unstated basis.
     - major, for the figure
     - The frozen .noise run is split by device. The nulling amplifier's
       white floor is folded by the model's factor at the corner and its
       flicker takes the correlated-sample residue. The main amplifier
       and the holds' kT/C are the model's, and the model takes its loop
       bandwidths from the loop benches.
     - noise (the estimate with the derived factor), noise_corners, and
       noise_model_ratio at every corner (datasheet section 6)
   * - R31
     - The second-stage loop bench ran on ideal bias and input sources
       with no comparator on OUT, but was reported as the channel.
     - minor
     - The bench takes its bias from the bias block and OUT1 from the main
       amplifier, with the trim comparator and the sampling load on OUT.
     - pm_stage2 at every corner
   * - R32
     - At slow, 4 of 15 mismatch draws of the idle deck stop in the
       power-up at the top string diode, and the mismatch row runs at
       typical only.
     - major
     - Not changed yet.
     - not covered yet (review_slow_mismatch_power_up on the pending
       list)
   * - R33
     - The routed trim logic was never checked by the kit's KLayout DRC.
     - minor
     - The flow fills the routed block with the kit's fill macros and runs
       the kit's DRC with every rule group, and its markers count in the
       flow's violations. Without the fill the block missed nine density
       minimums.
     - flow_violations
   * - R34
     - The frozen nulling loop divides a main-amplifier offset by 1,500 to
       2,900, but the clocked channel divides +-15 mV by only 200 to 750
       (CI run of 389fe5c).
     - major, for the figure
     - The term is the charge that the nulling output node carries
       between the holds at each phase edge, and 61 of its 68.8 fF were
       wiring. The drawn block now places both output switches beside the
       output cascodes, and the node carries 25.1 fF (.ac into the node of
       the extracted cell at 7f5ba24). The clocked channel leaves
       -23.2/+17.4, -26.5/+24.5 and -15.4/+12.7 uV at typical, slow and fast
       (CI run of ae05b67), against -53.6/+50.2, -76.5/+75.5 and
       -20.0/+20.3 uV (CI run of f32efba).
       A project row holds the clocked factor.
     - correction_factor_range at every corner, and the table of make
       correction_terms (doc/correction_terms.rst)
   * - R35
     - In the drawn nulling amplifier the dummies on AZP, AZN and the sense
       node carry 13 to 16 um2 of source junction with 150 to 172 um of
       perimeter.
     - minor, until explained
     - Not examined yet.
     - not covered yet (review_hold_node_diffusion on the pending list)
   * - R36
     - The null control port was named null, which ngspice keeps global, so
       on a net of another name the input stayed on TAP.
     - major
     - The port is named nulling.
     - residual_null_net_typical (design notes 11.1)



3. Checked and not taken
========================

The mismatch row draws its ten samples at the typical corner only, because
it names no corners. A strobe in the middle of a phase is not possible with
NCLK as the only clock, so the comparator is strobed on an NCLK edge, where
the hold-switch glitch reaches OUT only through the 2 kHz pole.
