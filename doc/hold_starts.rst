Runs from disturbed hold nodes
==============================

This page is written by ``make -j2 hold_starts`` (model/hold_table.py) from the
runs of commit d0754f8 for the trim runs and dc4ffa0 for the idle runs (idle.sp is the same in both), and is not edited by hand.

1. Results
----------

The idle and trim benches start from a supply ramp with RST_N low
until 200 us, which precharges the four hold nodes (AZP, AZN, AUXP
and AUXN) to vaux. For these runs the holds were first set by an
initial condition at 0 V, at VDD, or split (AZP and AUXP at 0 V, AZN
and AUXN at VDD), before the reset switches act. In the normal start
every node begins at 0 V, so it gives the same state as the 0 V start.

The table below gives the offset, the largest distance of a hold from
vaux just before RST_N rises and the settling time from the idle bench,
and the residual and code from the trim bench at a +18 mV pedestal.
Shifts are taken against the normal start at the same corner.

+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| Corner  | Start        | Offset (uV) | Offset shift (uV) | Holds at release (mV) | Settling (us) | Residual (mV) | Residual shift (uV) | Code |
+=========+==============+=============+===================+=======================+===============+===============+=====================+======+
| typical | normal       | -1.41       | +0.00             | 0.01                  | 325           | -0.029        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| typical | holds at 0 V | -1.41       | +0.00             | 0.01                  | 325           | -0.029        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| typical | holds at VDD | -1.41       | +0.00             | 0.01                  | 325           | -0.029        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| typical | split        | -1.41       | +0.00             | 0.01                  | 325           | -0.029        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | normal       | -0.07       | +0.00             | 0.00                  | 535           | -0.013        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | holds at 0 V | -0.07       | +0.00             | 0.00                  | 535           | -0.013        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | holds at VDD | -0.07       | +0.00             | 0.00                  | 535           | -0.013        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | split        | -0.07       | +0.00             | 0.01                  | 535           | -0.013        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
