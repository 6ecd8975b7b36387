===========================================
Diode-detector readout, production trim
===========================================

1. Principle
============

The pedestal between the active and the blind string is cancelled by the
7-bit pedestal DAC in series with the blind input. The code is found once in
production, with the shutter closed so that both strings see the same scene,
by the successive-approximation search on the macro. The tester starts the
search, waits for DONE, reads CODE and stores it in the sensor's own
non-volatile memory. After every later power-up the stored code is written
back through CODE_IN and LOAD, and no search is run in the field.

The DAC step is 0.30 mV, and codes 0 to 127 span -19.2 to +18.9 mV of
pedestal. The search rounds, so a pedestal inside that span leaves at most
half a step (0.15 mV) plus the comparator offset over the gain, against the
specification's limit of 0.25 mV.

2. Conditions
=============

The trim is run at the conditions listed below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Shutter
     - closed for the whole procedure
   * - VDD, VDDD
     - 3.0 to 3.6 V, 1.08 to 1.32 V, within the operating range
   * - NCLK
     - 14.28 kHz (period 70 us), running from before RST_N rises
   * - VREF
     - 1.2 V
   * - Detector rail and sinks
     - as in operation, strings biased at their operating current
   * - OUT
     - connected to the next stage's sampling load, as in operation

3. Sequence
===========

The steps are timed in NCLK periods, since every input is synchronised to
NCLK.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Wait
   * - 1
     - Power up with RST_N low and TRIM and LOAD low.
     - until the supplies are stable
   * - 2
     - Release RST_N. The reset has precharged the four hold capacitors to
       vaux, and the main input sits on ACT until a code is given.
     - 15 periods (1.05 ms), for the auto-zero loops to settle
   * - 3
     - Raise TRIM. One rising edge starts exactly one search. TRIM may stay
       high afterwards.
     - none
   * - 4
     - Poll DONE.
     - DONE rises 73 to 74 periods (5.1 to 5.2 ms) after the TRIM edge
   * - 5
     - Read CODE[6:0] while DONE is high and store it with the part's
       identity.
     - none
   * - 6
     - Check the residual (section 4).
     - 15 periods after DONE
   * - 7
     - Lower TRIM.
     - none

During the search the nulling loop is kept from the pedestal. It nulls for
the first eight periods with the main input on ACT, and phi2 is then held off
until DONE rises. The output is therefore not valid between the TRIM edge and
fifteen periods after DONE.

4. Residual check
=================

With the shutter still closed and the stored code applied, the tester
averages OUT - VMID over at least four NCLK periods at the sampling load's
node, and divides by the channel gain of 2020. The part passes when the
input-referred residual lies within +-0.25 mV (|OUT - VMID| at most 0.505 V).
A residual above half a step (0.15 mV) but within the limit is normal at
codes near the ends of the span.

5. Restoring the code
=====================

After each power cycle the stored code is written back before the channel is
used.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Wait
   * - 1
     - Power up with RST_N low, release RST_N.
     - 15 periods
   * - 2
     - Drive CODE_IN[6:0] with the stored code.
     - at least 3 periods before LOAD rises
   * - 3
     - Raise LOAD, and hold CODE_IN until CODE shows it.
     - CODE follows 2 to 3 periods after the LOAD edge
   * - 4
     - Lower LOAD. The main input moves from ACT to TAP.
     - 15 periods before the output is used

A LOAD edge while a search runs is ignored. A reset returns the code to 64
and needs a new LOAD.

6. Failures
===========

A tester treats the cases below as follows.

.. list-table::
   :header-rows: 1

   * - Symptom
     - Likely cause
     - Action
   * - DONE not high 80 periods after the TRIM edge
     - NCLK stopped, RST_N still low, VDDD missing, or TRIM never seen low
       before its rising edge
     - Check NCLK, RST_N and VDDD. Lower TRIM for at least 3 periods, raise
       it again once. A second miss rejects the part.
   * - CODE at 0 or 127
     - pedestal beyond the DAC span (below -19.2 mV or above +18.9 mV), or a
       broken string
     - Run the residual check. A residual outside +-0.25 mV rejects the
       string pair, which is out of the specified pedestal range.
   * - Residual outside +-0.25 mV at a code between 1 and 126
     - shutter open or scene changing, detector bias unsettled, or a fault
       in the channel
     - Repeat steps 2 to 6 of section 3 once. A second failure rejects the
       part.
   * - Code differs by more than one step between two searches
     - scene or detector bias drifting during the search
     - Close the shutter, let the strings settle, repeat the search.
