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

eph_inv_x4 is not in the library yet, so this run left it out. The table gives
the kit's side alone.

===========================================  ============
Figure                                       sg13g2_inv_4
===========================================  ============
Area (um2)                                   10.89
Rise delay at 4 fF (ps)                      28.47
Rise delay at 12 fF (ps)                     36.89
Rise delay at 30 fF (ps)                     50.27
Fall delay at 4 fF (ps)                      27.28
Fall delay at 12 fF (ps)                     34.65
Fall delay at 30 fF (ps)                     45.99
Input capacitance (fF)                       12.22
Leakage, mean of input states (pW)           232
Energy from VDD, output rising, 12 fF (fJ)   31.28
Energy from VDD, output falling, 12 fF (fJ)  -3.228
===========================================  ============

eph_buf_x2 and sg13g2_buf_2
---------------------------

eph_buf_x2 is not in the library yet, so this run left it out. The table gives
the kit's side alone.

===========================================  ============
Figure                                       sg13g2_buf_2
===========================================  ============
Area (um2)                                   9.072
Rise delay at 4 fF (ps)                      71.04
Rise delay at 12 fF (ps)                     83.96
Rise delay at 30 fF (ps)                     109.9
Fall delay at 4 fF (ps)                      75.79
Fall delay at 12 fF (ps)                     88.07
Fall delay at 30 fF (ps)                     110.3
Input capacitance (fF)                       3.035
Leakage, mean of input states (pW)           166.8
Energy from VDD, output rising, 12 fF (fJ)   24.99
Energy from VDD, output falling, 12 fF (fJ)  11.72
===========================================  ============

eph_tie and sg13g2_tiehi + sg13g2_tielo
---------------------------------------

eph_tie is not in the library yet, so this run left it out. The table gives the
kit's side alone.

============  ===========================
Figure        sg13g2_tiehi + sg13g2_tielo
============  ===========================
Area (um2)    14.52
Leakage (pW)  107.5
============  ===========================

eph_fill and sg13g2_fill_1
--------------------------

eph_fill is not in the library yet, so this run left it out. The table gives the
kit's side alone.

==========  =============
Figure      sg13g2_fill_1
==========  =============
Area (um2)  1.814
==========  =============

The run
-------

``make compare PAIRS=eph_inv_x1`` wrote this page with ngspice-45, from the
extracted netlists that the table names.

===================  ========================
Netlist              SHA-256, first 12 digits
===================  ========================
eph_inv_x1.spice     3178333a9605
sg13g2_inv_1.spice   2779aabca438
sg13g2_inv_4.spice   f03a1798a7fa
sg13g2_buf_2.spice   652962ca038f
sg13g2_tiehi.spice   ed2f57ba8d38
sg13g2_tielo.spice   970feef52f14
sg13g2_fill_1.spice  aef392aa2f8d
===================  ========================
