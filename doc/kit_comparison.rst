.. Written by char/compare.py. Rebuild with make compare.

Comparison with the kit's inverter
==================================

eph_inv_x1 is compared here with the kit's sg13g2_inv_1 at tt (1.2 V,
25 C). Both cells were extracted with ``signoff extract`` and
characterised by the same ``char/`` decks, so the figures differ only by the
layouts. The delays are taken at 0.05 ns input slew. The run
that made this table is ``make compare``.

=================================  ==========  ============  =====
Figure                             eph_inv_x1  sg13g2_inv_1  Ratio
=================================  ==========  ============  =====
Area (um2)                         11.29       5.443         2.07
Rise delay at 4 fF (ps)            43.84       41.18         1.06
Rise delay at 12 fF (ps)           66.47       63.67         1.04
Rise delay at 30 fF (ps)           116.6       113.6         1.03
Fall delay at 4 fF (ps)            40.84       38.42         1.06
Fall delay at 12 fF (ps)           58.98       56.66         1.04
Fall delay at 30 fF (ps)           98.85       96.4          1.03
Input capacitance of A (fF)        4.036       3.096         1.30
Leakage, mean of both states (pW)  58          58            1.00
=================================  ==========  ============  =====

Both cells have an NMOS of 0.74/0.13 um and a PMOS of 1.12/0.13 um, so the
devices and their diffusion areas are the same. Our cell is about twice the
area because of the 5.88 um row and the closed tie rings. Its A and Y pins run
side by side for about 2.5 um between the rings, which gives more coupling
from A to Y than the kit's short pins, and that shows in the input capacitance
and in slightly longer delays.
