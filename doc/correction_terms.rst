Clocked correction of a main-amplifier offset
=============================================

This page is written by ``make correction_terms`` (model/correction_terms.py) from the
runs of commit 52436a8, and is not edited by hand.

1. Runs
-------

Each case inserts the same main-amplifier offset in two benches. The
correction bench runs the clocked channel for 1.61 ms from RST_N, and
reads the holds at the phase edges of its last period. NCLK falls at
1540 us (phi1 follows) and rises at 1575 us (phi2 follows), and each edge
is read 0.1 us before NCLK moves and 0.5 us after it. loop_nulling
freezes the channel in phi2 and gives the DC return ratio of the
nulling loop by .ac, and the frozen residual is its operating point's
OUT offset over the channel gain of 2020. Each factor is the inserted
offset over the remaining one.

2. Residual against offset
--------------------------

The table below gives the remaining input-referred offset of both
benches. With 10 mV or more inserted the clocked channel divides the
offset by 196 to 750 times, which is 1.9 to 18.6 times less than the
frozen loop gain.

+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| Corner  | Offset (mV) | Clocked residual (uV) | Clocked factor | Clocked (dB) | Frozen residual (uV) | Frozen loop gain (dB) | Frozen factor | Frozen over clocked |
+=========+=============+=======================+================+==============+======================+=======================+===============+=====================+
| typical | -15         | +50.17                | 299            | 49.5         | +2.80                | 68.21                 | 2574          | 8.6                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | -10         | +32.04                | 312            | 49.9         | +1.57                | 75.29                 | 5815          | 18.6                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | -5          | +14.97                | 334            | 50.5         | +0.78                | 76.14                 | 6410          | 19.2                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | 0           | -1.67                 | none           | none         | -0.02                | 75.35                 | 5855          | none                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | +5          | -18.60                | 269            | 48.6         | -0.93                | 74.09                 | 5067          | 18.8                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | +10         | -35.74                | 280            | 48.9         | -2.02                | 71.96                 | 3962          | 14.2                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | +15         | -53.60                | 280            | 48.9         | -3.70                | 65.37                 | 1855          | 6.6                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| slow    | -15         | +75.50                | 199            | 46.0         | +3.45                | 67.64                 | 2410          | 12.1                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| slow    | +15         | -76.54                | 196            | 45.8         | -3.21                | 66.91                 | 2215          | 11.3                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| fast    | -15         | +20.31                | 739            | 57.4         | +2.10                | 69.16                 | 2870          | 3.9                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| fast    | +15         | -20.00                | 750            | 57.5         | -4.16                | 63.23                 | 1451          | 1.9                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+

3. Holds at the phase edges
---------------------------

The table below gives the hold voltages in mV, and OUT1 less ACT in mV
averaged over each phase of the last period. In phi1 the nulling
output node sits on AZN, and in phi2 on AUXP.

+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| Corner  | Offset (mV) | AUXP end of phi2 | AUXP after phi1 edge | AUXP end of phi1 | AUXP after phi2 edge | AZN end of phi2 | AZN after phi1 edge | AZN end of phi1 | OUT1 phi1 | OUT1 phi2 |
+=========+=============+==================+======================+==================+======================+=================+=====================+=================+===========+===========+
| typical | -15         | 1967.43          | 1967.34              | 1967.33          | 1947.76              | 1207.43         | 1226.21             | 1207.50         | +4.51     | -14.74    |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | -10         | 1714.11          | 1714.06              | 1714.05          | 1701.05              | 1207.31         | 1219.84             | 1207.44         | +2.79     | -9.34     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | -5          | 1460.55          | 1460.47              | 1460.47          | 1454.07              | 1207.20         | 1213.52             | 1207.37         | +0.95     | -4.04     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | 0           | 1206.77          | 1206.61              | 1206.61          | 1206.83              | 1207.08         | 1207.25             | 1207.31         | -0.95     | +1.24     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | +5          | 952.93           | 952.72               | 952.72           | 959.53               | 1206.96         | 1200.99             | 1207.25         | -2.82     | +6.54     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | +10         | 699.21           | 698.92               | 698.92           | 712.35               | 1206.84         | 1194.72             | 1207.19         | -4.66     | +11.85    |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | +15         | 445.58           | 445.20               | 445.20           | 465.29               | 1206.72         | 1188.43             | 1207.13         | -6.41     | +17.22    |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| slow    | -15         | 1953.64          | 1953.55              | 1953.54          | 1935.77              | 1197.55         | 1214.78             | 1197.51         | +0.97     | -16.27    |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| slow    | +15         | 429.73           | 429.50               | 429.51           | 447.68               | 1196.54         | 1179.43             | 1196.81         | -1.64     | +17.09    |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| fast    | -15         | 1994.83          | 1994.69              | 1994.69          | 1973.19              | 1236.72         | 1257.23             | 1236.91         | +8.56     | -12.79    |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| fast    | +15         | 489.64           | 489.10               | 489.13           | 511.33               | 1236.19         | 1216.80             | 1236.74         | -12.59    | +16.59    |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+

4. Terms
--------

At each edge the output node carries the other hold's level onto the
hold it joins. The swing is that difference, and the step is what the
hold shows 0.5 us later. The node capacitance is the one that, shared
with the hold (2.54 pF at typical, 2.79 at slow and 2.29 at fast),
gives that step for that swing. The opening step is
AUXP's change as its switch opens at the end of phi2, which is the hold
switch's own charge. The mean excess is AUXP's average over the last
period less its value at the end of phi2.

With 10 mV or more inserted the steps give 61 to 70 fF on the output node,
and the opening steps of every run are -0.54 to -0.05 mV.

+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| Corner  | Offset (mV) | Swing at phi2 edge (mV) | AUXP step (mV) | Node from AUXP (fF) | Swing at phi1 edge (mV) | AZN step (mV) | Node from AZN (fF) | AUXP opening step (mV) | AUXP mean excess (mV) |
+=========+=============+=========================+================+=====================+=========================+===============+====================+========================+=======================+
| typical | -15         | -759.8                  | -19.57         | 67.1                | +760.0                  | +18.78        | 64.4               | -0.090                 | -4.561                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | -10         | -506.6                  | -13.00         | 66.9                | +506.8                  | +12.53        | 64.4               | -0.050                 | -2.968                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | -5          | -253.1                  | -6.40          | 65.9                | +253.3                  | +6.32         | 65.0               | -0.080                 | -1.428                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | 0           | +0.7                    | +0.22          | none                | -0.3                    | +0.17         | none               | -0.160                 | +0.075                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | +5          | +254.5                  | +6.81          | 69.9                | -254.0                  | -5.97         | 61.1               | -0.220                 | +1.592                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | +10         | +508.3                  | +13.43         | 68.9                | -507.6                  | -12.12        | 62.1               | -0.292                 | +3.108                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | +15         | +761.9                  | +20.09         | 68.8                | -761.1                  | -18.29        | 62.5               | -0.378                 | +4.638                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| slow    | -15         | -756.0                  | -17.77         | 67.2                | +756.1                  | +17.23        | 65.1               | -0.090                 | -4.460                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| slow    | +15         | +767.3                  | +18.18         | 67.7                | -766.8                  | -17.11        | 63.7               | -0.228                 | +4.369                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| fast    | -15         | -757.8                  | -21.50         | 66.9                | +758.1                  | +20.51        | 63.7               | -0.140                 | -4.559                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| fast    | +15         | +747.6                  | +22.19         | 70.1                | -746.6                  | -19.39        | 61.1               | -0.540                 | +4.882                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
