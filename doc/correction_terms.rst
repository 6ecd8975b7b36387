Clocked correction of a main-amplifier offset
=============================================

This page is written by ``make correction_terms`` (model/correction_terms.py) from the
runs of commit 364f79a, 44a05b2, 7f5ba24, and is not edited by hand.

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
offset by 566 to 1184 times, which is 1.5 to 6.3 times less than the
frozen loop gain.

+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| Corner  | Offset (mV) | Clocked residual (uV) | Clocked factor | Clocked (dB) | Frozen residual (uV) | Frozen loop gain (dB) | Frozen factor | Frozen over clocked |
+=========+=============+=======================+================+==============+======================+=======================+===============+=====================+
| typical | -15         | +17.40                | 862            | 58.7         | +2.80                | 68.21                 | 2574          | 3.0                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | -10         | +9.72                 | 1028           | 60.2         | +1.57                | 75.29                 | 5816          | 5.7                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | -5          | +3.47                 | 1443           | 63.2         | +0.78                | 76.14                 | 6409          | 4.4                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | 0           | -2.62                 | none           | none         | -0.02                | 75.35                 | 5855          | none                |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | +5          | -9.16                 | 546            | 54.7         | -0.93                | 74.09                 | 5067          | 9.3                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | +10         | -15.86                | 630            | 56.0         | -2.02                | 71.96                 | 3962          | 6.3                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| typical | +15         | -23.19                | 647            | 56.2         | -3.70                | 65.37                 | 1855          | 2.9                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| slow    | -15         | +24.50                | 612            | 55.7         | +3.45                | 67.64                 | 2410          | 3.9                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| slow    | +15         | -26.50                | 566            | 55.1         | -3.21                | 66.91                 | 2215          | 3.9                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| fast    | -15         | +12.67                | 1184           | 61.5         | +2.09                | 69.16                 | 2870          | 2.4                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+
| fast    | +15         | -15.37                | 976            | 59.8         | -4.17                | 63.23                 | 1451          | 1.5                 |
+---------+-------------+-----------------------+----------------+--------------+----------------------+-----------------------+---------------+---------------------+

3. Holds at the phase edges
---------------------------

The table below gives the hold voltages in mV, and OUT1 less ACT in mV
averaged over each phase of the last period. In phi1 the nulling
output node sits on AZN, and in phi2 on AUXP.

+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| Corner  | Offset (mV) | AUXP end of phi2 | AUXP after phi1 edge | AUXP end of phi1 | AUXP after phi2 edge | AZN end of phi2 | AZN after phi1 edge | AZN end of phi1 | OUT1 phi1 | OUT1 phi2 |
+=========+=============+==================+======================+==================+======================+=================+=====================+=================+===========+===========+
| typical | -15         | 1965.76          | 1965.65              | 1965.64          | 1958.58              | 1207.20         | 1214.28             | 1207.39         | -1.88     | -1.70     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | -10         | 1713.03          | 1712.94              | 1712.94          | 1708.34              | 1207.12         | 1211.86             | 1207.36         | -1.44     | -0.58     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | -5          | 1460.07          | 1459.88              | 1459.88          | 1457.75              | 1207.04         | 1209.55             | 1207.34         | -1.15     | +0.39     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | 0           | 1206.88          | 1206.58              | 1206.58          | 1206.92              | 1206.96         | 1207.26             | 1207.31         | -0.86     | +1.34     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | +5          | 953.62           | 953.26               | 953.26           | 956.04               | 1206.88         | 1204.96             | 1207.29         | -0.54     | +2.34     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | +10         | 700.48           | 700.04               | 700.04           | 705.29               | 1206.80         | 1202.64             | 1207.26         | -0.19     | +3.35     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| typical | +15         | 447.43           | 446.91               | 446.91           | 454.66               | 1206.72         | 1200.30             | 1207.24         | +0.22     | +4.42     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| slow    | -15         | 1953.18          | 1953.09              | 1953.09          | 1946.49              | 1197.25         | 1203.74             | 1197.30         | -2.10     | -2.88     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| slow    | +15         | 430.32           | 429.98               | 429.98           | 436.98               | 1196.67         | 1190.57             | 1197.01         | +1.64     | +3.68     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| fast    | -15         | 1991.73          | 1991.53              | 1991.53          | 1984.07              | 1236.51         | 1244.33             | 1236.86         | -1.84     | -0.82     |
+---------+-------------+------------------+----------------------+------------------+----------------------+-----------------+---------------------+-----------------+-----------+-----------+
| fast    | +15         | 492.93           | 492.19               | 492.23           | 500.88               | 1236.08         | 1229.42             | 1236.79         | -2.14     | +5.18     |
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

With 10 mV or more inserted the steps give 21 to 27 fF on the output node,
and the opening steps of every run are -0.74 to -0.09 mV.

+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| Corner  | Offset (mV) | Swing at phi2 edge (mV) | AUXP step (mV) | Node from AUXP (fF) | Swing at phi1 edge (mV) | AZN step (mV) | Node from AZN (fF) | AUXP opening step (mV) | AUXP mean excess (mV) |
+=========+=============+=========================+================+=====================+=========================+===============+====================+========================+=======================+
| typical | -15         | -758.2                  | -7.06          | 23.9                | +758.6                  | +7.08         | 23.9               | -0.110                 | -1.006                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | -10         | -505.6                  | -4.60          | 23.3                | +505.9                  | +4.74         | 24.0               | -0.090                 | -0.612                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | -5          | -252.5                  | -2.13          | 21.6                | +253.0                  | +2.51         | 25.4               | -0.190                 | -0.289                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | 0           | +0.7                    | +0.34          | none                | -0.1                    | +0.30         | none               | -0.300                 | +0.018                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | +5          | +254.0                  | +2.78          | 28.2                | -253.3                  | -1.92         | 19.4               | -0.365                 | +0.352                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | +10         | +507.2                  | +5.25          | 26.6                | -506.3                  | -4.16         | 21.0               | -0.441                 | +0.684                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| typical | +15         | +760.3                  | +7.75          | 26.2                | -759.3                  | -6.42         | 21.7               | -0.527                 | +1.019                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| slow    | -15         | -755.8                  | -6.60          | 24.6                | +755.9                  | +6.49         | 24.2               | -0.090                 | -1.104                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| slow    | +15         | +767.0                  | +7.00          | 25.7                | -766.3                  | -6.10         | 22.4               | -0.346                 | +0.919                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| fast    | -15         | -754.7                  | -7.46          | 22.9                | +755.2                  | +7.82         | 24.0               | -0.200                 | -0.930                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
| fast    | +15         | +744.6                  | +8.65          | 26.9                | -743.1                  | -6.66         | 20.7               | -0.740                 | +1.230                |
+---------+-------------+-------------------------+----------------+---------------------+-------------------------+---------------+--------------------+------------------------+-----------------------+
