Runs from disturbed hold nodes
==============================

This page is written by ``make -j2 hold_starts`` (model/hold_table.py) from the
runs of commit 2dd1ce9, and is not edited by hand.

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
| typical | normal       | -14.21      | +0.00             | 0.00                  | 815           | -0.038        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| typical | holds at 0 V | -14.21      | +0.00             | 0.00                  | 815           | -0.038        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| typical | holds at VDD | -14.21      | +0.00             | 0.00                  | 815           | -0.038        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| typical | split        | -14.21      | +0.00             | 0.00                  | 815           | -0.038        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | normal       | -13.07      | +0.00             | 0.00                  | 675           | -0.020        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | holds at 0 V | -13.07      | +0.00             | 0.00                  | 675           | -0.020        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | holds at VDD | -13.07      | +0.00             | 0.00                  | 675           | -0.020        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+
| slow    | split        | none        | none              | none                  | none          | -0.020        | +0.00               | 124  |
+---------+--------------+-------------+-------------------+-----------------------+---------------+---------------+---------------------+------+

The following runs gave no figure:

- idle at slow from split: transient stopped early; doAnalyses: TRAN:  Timestep too small; time = 0.000420163, timestep = 2.5e-18: trouble with string_diode-instance d.xact.d1
