.. Written by char/compare.py. Rebuild with make compare.

Comparison with the kit's cells
===============================

Each CMOS row cell of ours stands here beside the kit's cell nearest to it, at
tt (1.2 V, 25 C). Both sides were extracted with ``signoff extract`` and
characterised by the same ``char/`` decks, so the figures differ only by the
layouts.

Our row is 5.88 um tall against the kit's 3.78 um, because each NMOS group sits
in a closed ptap1 ring and each PMOS group in a closed ntap1 ring. Both rows are
built of sites 0.48 um wide, so a cell of ours as wide as the kit's has 1.56
times its area. The ring sides across the row lie inside each cell at both of
its edges and can add a site as well.

Figures
-------

Delays are taken at 0.05 ns input slew. Input capacitance is the charge that the
input draws over its swing, the mean of its rise and fall, and leakage is the
static power from all sources, the mean over the input states. A cell's energy
from VDD on one output transition is what the supply gives from the input edge
until the output settles, at 0.05 ns input slew and 12 fF, less the static power
over that time. The energy that drives the input belongs to the driving cell and
is not counted.

A rising output's energy holds the load's C VDD2, 17.28 fJ, half of which the
load stores and half the PMOS loses. A falling output's holds no share of the
load. In an inverter it is small and can be below zero, because the input's rise
pushes charge back into VDD through the PMOS gates and the input's wiring to
VDD, which the next rise draws again. A tie cell has no delay, input or energy,
and a filler only an area. Each ratio is ours over the kit's.

eph_inv_x1 and sg13g2_inv_1
---------------------------

===========================================  ==========  ============  =====
Figure                                       eph_inv_x1  sg13g2_inv_1  Ratio
===========================================  ==========  ============  =====
Area (um2)                                   11.29       5.443         2.07
Rise delay at 4 fF (ps)                      43.84       41.18         1.06
Rise delay at 12 fF (ps)                     66.47       63.67         1.04
Rise delay at 30 fF (ps)                     116.6       113.6         1.03
Fall delay at 4 fF (ps)                      40.84       38.42         1.06
Fall delay at 12 fF (ps)                     58.98       56.66         1.04
Fall delay at 30 fF (ps)                     98.85       96.4          1.03
Input capacitance (fF)                       4.036       3.096         1.30
Leakage, mean of input states (pW)           58          58            1.00
Energy from VDD, output rising, 12 fF (fJ)   22.36       21.19         1.06
Energy from VDD, output falling, 12 fF (fJ)  -0.5481     -0.3895       1.41
===========================================  ==========  ============  =====

eph_inv_x1 takes 4 sites where sg13g2_inv_1 takes 3 sites, and with the taller
row that is 2.07 times the area. Its delays are 3 to 6% longer than the kit's at
the three loads, its input capacitance is 1.30 times the kit's, and a rising
output draws 1.06 times the kit's energy from VDD.

Both cells have the same devices with the same diffusions, 0.74 um of NMOS and
1.12 um of PMOS, so the figures differ by the wiring alone. The extracted wiring
of A has 0.18 fF more to the rails than the kit's, and 0.38 fF more to Y, which
counts twice because Y moves the other way. That makes 0.94 fF, and the input
capacitance is 0.94 fF above the kit's. The coupling also holds the output back,
which lengthens the delays. A rising Y draws 1.17 fJ more from VDD than the
kit's. The difference in wiring from Y to VSS counts once in it, at C VDD2, and
the difference in coupling to A counts twice, at 2 C VDD2, which makes 1.20 fJ.

eph_inv_x4 and sg13g2_inv_4
---------------------------

===========================================  ==========  ============  =====
Figure                                       eph_inv_x4  sg13g2_inv_4  Ratio
===========================================  ==========  ============  =====
Area (um2)                                   19.76       10.89         1.81
Rise delay at 4 fF (ps)                      28.9        28.47         1.02
Rise delay at 12 fF (ps)                     37.23       36.89         1.01
Rise delay at 30 fF (ps)                     50.55       50.27         1.01
Fall delay at 4 fF (ps)                      27.65       27.28         1.01
Fall delay at 12 fF (ps)                     34.95       34.65         1.01
Fall delay at 30 fF (ps)                     46.23       45.99         1.01
Input capacitance (fF)                       12.89       12.22         1.05
Leakage, mean of input states (pW)           232         232           1.00
Energy from VDD, output rising, 12 fF (fJ)   31.94       31.28         1.02
Energy from VDD, output falling, 12 fF (fJ)  -3.485      -3.228        1.08
===========================================  ==========  ============  =====

eph_inv_x4 takes 7 sites where sg13g2_inv_4 takes 6 sites, and with the taller
row that is 1.81 times the area. Its delays are 1 to 2% longer than the kit's at
the three loads, its input capacitance is 1.05 times the kit's, and a rising
output draws 1.02 times the kit's energy from VDD.

Both cells have the same devices with the same diffusions, 2.96 um of NMOS and
4.48 um of PMOS, so the figures differ by the wiring alone. The extracted wiring
of A has 0.41 fF more to the rails than the kit's, and 0.13 fF more to Y, which
counts twice because Y moves the other way. That makes 0.67 fF, and the input
capacitance is 0.67 fF above the kit's. The coupling also holds the output back,
which lengthens the delays. A rising Y draws 0.67 fJ more from VDD than the
kit's. The difference in wiring from Y to VSS counts once in it, at C VDD2, and
the difference in coupling to A counts twice, at 2 C VDD2, which makes 0.50 fJ.

eph_buf_x2 and sg13g2_buf_2
---------------------------

===========================================  ==========  ============  =====
Figure                                       eph_buf_x2  sg13g2_buf_2  Ratio
===========================================  ==========  ============  =====
Area (um2)                                   16.93       9.072         1.87
Rise delay at 4 fF (ps)                      68.84       71.04         0.97
Rise delay at 12 fF (ps)                     81.43       83.96         0.97
Rise delay at 30 fF (ps)                     107.2       109.9         0.98
Fall delay at 4 fF (ps)                      74.61       75.79         0.98
Fall delay at 12 fF (ps)                     86.53       88.07         0.98
Fall delay at 30 fF (ps)                     108.5       110.3         0.98
Input capacitance (fF)                       3.334       3.035         1.10
Leakage, mean of input states (pW)           174         166.8         1.04
Energy from VDD, output rising, 12 fF (fJ)   25.27       24.99         1.01
Energy from VDD, output falling, 12 fF (fJ)  13.11       11.72         1.12
===========================================  ==========  ============  =====

eph_buf_x2 takes 6 sites where sg13g2_buf_2 takes 5 sites, and with the taller
row that is 1.87 times the area. Its delays are 2 to 3% shorter than the kit's
at the three loads, its input capacitance is 1.10 times the kit's, and a rising
output draws 1.01 times the kit's energy from VDD.

Our cell's devices are 2.22 um of NMOS and 3.36 um of PMOS, the kit's 2.12 um
and 3.24 um.

eph_tie and sg13g2_tiehi + sg13g2_tielo
---------------------------------------

============  =======  ===========================  =====
Figure        eph_tie  sg13g2_tiehi + sg13g2_tielo  Ratio
============  =======  ===========================  =====
Area (um2)    16.93    14.52                        1.17
Leakage (pW)  52.77    107.5                        0.49
============  =======  ===========================  =====

The kit's column adds up sg13g2_tiehi and sg13g2_tielo, since one eph_tie
replaces one of each.

eph_tie gives both levels in 6 sites, where sg13g2_tiehi and sg13g2_tielo take 8
sites together. That is 1.17 times their area, and its leakage is 52.8 pW
against their 107 pW.

eph_fill and sg13g2_fill_1
--------------------------

==========  ========  =============  =====
Figure      eph_fill  sg13g2_fill_1  Ratio
==========  ========  =============  =====
Area (um2)  2.822     1.814          1.56
==========  ========  =============  =====

eph_fill and sg13g2_fill_1 both take 1 site, so the area ratio of 1.56 is the
ratio of the row heights.

The run
-------

``make compare`` wrote this page with ngspice-45, from the extracted netlists
that the table names.

===================  ========================
Netlist              SHA-256, first 12 digits
===================  ========================
eph_inv_x1.spice     3178333a9605
sg13g2_inv_1.spice   2779aabca438
eph_inv_x4.spice     781afe137e2c
sg13g2_inv_4.spice   f03a1798a7fa
eph_buf_x2.spice     8c821485ec90
sg13g2_buf_2.spice   652962ca038f
eph_tie.spice        c9863354567e
sg13g2_tiehi.spice   ed2f57ba8d38
sg13g2_tielo.spice   970feef52f14
eph_fill.spice       4d7bf2df917d
sg13g2_fill_1.spice  aef392aa2f8d
===================  ========================
