* ============================================================================
*  hold_start.inc          hold voltages at the first time point
* ============================================================================
* hold_start selects where AZP, AZN, AUXP and AUXN start under uic, before
* the reset switches act:
*
*   0   normal, every node at 0 V (no initial condition beyond uic)
*   1   all four holds at 0 V
*   2   all four holds at VDD
*   3   split, AZP and AUXP at 0 V, AZN and AUXN at VDD
*
* Under uic every node without an initial condition starts at 0 V, so
* starts 0 and 1 give the same circuit state.  Start 2 sets 3.3 V on the
* holds while the supplies are still at 0 V, which forward-biases the hold
* switches' junctions to the wells for the first microseconds.
.param hold_start = 0
.param hold_p = {hold_start == 2 ? vdd : 0}
.param hold_n = {hold_start == 2 || hold_start == 3 ? vdd : 0}

.ic v(azp)={hold_p} v(auxp)={hold_p} v(azn)={hold_n} v(auxn)={hold_n}
