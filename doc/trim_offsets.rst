Trim searches on a null with offset
===================================

This page is written by ``make -j2 trim_offsets`` (model/trim_offset_table.py)
from the runs of commit a0e0491, and is not edited by hand.

1. Runs
-------

Every run is the trim bench from a supply ramp with RST_N low until
200 us, so the four holds start at vaux, and a +5 mV pedestal. The
mismatch runs are the CI's trim deck at typical in the 10 fixed-seed
samples (seeds 1 to 10) that the offset_mismatch row draws. The offset
runs use benches/trim_offset.sp, whose bench copy of the top level
places a source in series with the main amplifier's non-inverting
gate, after the node that the nulling amplifier senses, so the null
has to carry the inserted offset through the search. The specification's
limits are a residual within +-0.25 mV and a gain of 64.8
to 66.8 dB. The AUXP and AUXN changes are the largest excursions of
each main aux hold while phi2 is held off during the search.

2. Results
----------

The table below gives each run. 18 of 18 runs meet both limits.

+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| Run      | Corner  | Sample or offset | Code | Residual (mV) | Gain (dB) | AUXP change (mV) | AUXN change (mV) | Result |
+==========+=========+==================+======+===============+===========+==================+==================+========+
| mismatch | typical | sample 1         | 81   | -0.120        | 65.99     | 0.75             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 2         | 80   | 0.017         | 65.96     | 0.77             | 0.61             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 3         | 81   | -0.118        | 65.97     | 0.71             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 4         | 81   | -0.064        | 66.05     | 0.71             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 5         | 81   | 0.034         | 66.08     | 0.77             | 0.61             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 6         | 80   | 0.142         | 65.85     | 0.67             | 0.61             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 7         | 81   | -0.146        | 66.00     | 0.74             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 8         | 81   | -0.148        | 66.03     | 0.70             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 9         | 80   | 0.112         | 66.07     | 0.72             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| mismatch | typical | sample 10        | 81   | 0.004         | 66.05     | 0.76             | 0.59             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | typical | +15 mV           | 81   | -0.162        | 66.02     | 1.23             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | typical | -15 mV           | 81   | -0.058        | 66.02     | 0.28             | 0.61             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | slow    | +15 mV           | 81   | -0.183        | 65.86     | 0.99             | 0.46             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | slow    | -15 mV           | 81   | -0.029        | 65.87     | 0.21             | 0.47             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | fast    | +15 mV           | 81   | -0.135        | 66.01     | 3.43             | 1.58             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | fast    | -15 mV           | 80   | 0.207         | 66.00     | 0.50             | 1.56             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | typical | +2 mV            | 81   | -0.117        | 66.02     | 0.81             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
| offset   | typical | -2 mV            | 81   | -0.103        | 66.02     | 0.63             | 0.60             | meets  |
+----------+---------+------------------+------+---------------+-----------+------------------+------------------+--------+
