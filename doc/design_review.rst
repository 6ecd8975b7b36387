=============================
Readout channel design review
=============================

1. Scope
========

The plan of the channel was reviewed against the specification before design
work, independently of its drafting. Each finding below came with a failing
case and was fixed in the plan before the first cut. A second review of the
plan raised the cases D1 to D3, which were taken into the first cut where the
part exists. The last column names the bench, row or
run that covers the case. Where that part is not built yet, the case is held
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
     - trim at -18, +5 and +18 mV (residual rows); on-code cases in the logic
       bench (pending)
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
     - logic bench and trim procedure (pending): search, read, reset,
       reload, same residual
   * - D2
     - The drawn nulling amplifier's phase wiring can couple 4 fF more to AZP
       than to AZN, about 106 uV at the input, while the only extracted row
       is a frozen phase margin.
     - major
     - The clocked idle bench is to run with the extracted nulling amplifier
       at every corner, as a row of the project.
     - pending until the layout exists
   * - D3
     - TRIM read as a level restarts the search when the tester holds it high
       past DONE, so a trial code is read as the result.
     - major
     - One synchronised rising edge of TRIM runs one search. DONE and CODE
       hold until the next rising edge, a load or a reset.
     - logic bench with TRIM held high past DONE (pending)

3. Checked and not taken
========================

The mismatch row draws its ten samples at the typical corner only, because
it names no corners. A strobe in the middle of a phase is not possible with
NCLK as the only clock, so the comparator is strobed on an NCLK edge, where
the hold-switch glitch reaches OUT only through the 2 kHz pole.
