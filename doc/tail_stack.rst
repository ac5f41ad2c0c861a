Tail stack and headroom
=======================

Every CML gate of the library draws its tail current through the same stack,
and eph_cmlbias sets the gate voltage VBN of all of them. This page records how
the stack was chosen and how much headroom the series-gated latch keeps above
its knee.

The stack
---------

The 120 nm paper (Section II, equation 1) stacks a regular and a low-threshold
device so that the output resistance grows to about gm ro squared. SG13G2 has
one threshold type for 1.2 V devices, so we build the stack as a self-cascode
of sg13_lv_nmos devices with both gates at VBN. The upper device is wider and
shorter, so it runs at a lower VGS and acts as the low-threshold device.

Our row template allows NMOS fingers of up to 1.55 um, and the narrow fingers
raise VGS noticeably above that of one wide device of the same total width.
Every figure below is therefore simulated with the fingers that the layout
draws.

============  ===============================  ========================
Device        Size                             Fingers
============  ===============================  ========================
upper         24/0.13 um                       16 of 1.5 um
lower         8.1/0.5 um                       6 of 1.35 um
============  ===============================  ========================

The chosen stack is the smallest candidate that keeps the specification's
50 mV margin at ss, 1.08 V and -55 C. A 48 um upper device buys about 15 mV
more there but adds about 8 um to the width of every CML cell.

We draw the upper device as two halves of 12/0.13 um. In eph_c2m_x1 their
drains join on one tail node. In eph_m2c_x1 each half feeds one of the cell's
two half-size pairs, so that each pair has a tail node of its own and the
rule-2 check finds both pairs. Each half then carries half the current at the
same current density, and the two halves still share the lower device, so the
knee and the total tail current stay those of the joined stack.

Knee and margin
---------------

The knee follows the specification. The stack is swept alone with its gate at
VBN, a straight line is fitted to its current between 0.5 and 0.8 V, and the
knee is the voltage below which the current falls more than 5% under that
line. ``benches/analysis.py`` holds this calculation and its tests. The margin
is the latch's tail-node voltage less the knee.

The tail node follows the clock path alone,
V_tail = VDD - I R_CM - VGS_clk, and the clock pair's drain sits at
VDD - VGS_data. Both VGS values are taken from the models with the body effect
at the full tail current. We chose a data device of 18/0.13 um and a clock
device of 30/0.13 um, wider than the plan's starting point, and a clock high
level of 5/6 VDD. eph_cmlbias copies this whole series stack in its replica, so
its tail node sits where the latch's does, and the table of every PVT point
reads V_tail from the replica of the extracted cell.

Results
-------

The tables are written by ``studies/tail_stack.py`` (``make tail-stack``),
which runs ngspice on the schematic stacks and on the extracted eph_cmlbias.

.. include:: tail_stack_tables.rst

Where the plan is not met
-------------------------

The specification's margin of 50 mV is met at every PVT point, with 62 mV at
ss, 1.08 V and -55 C as the least. The latch's own layout will move its tail
node by its wiring, so this is checked again when eph_cmllat is drawn, and the
tail_margin row stays open until then.

The plan also asks for at least 0.15 V across the clock pair. At 1.08 V this
is missed by up to 6 mV at four points, the worst being tt at 125 C with
0.144 V. A deeper clock shift would restore it at the cost of the same amount
of stack margin, and we keep the margin because the specification binds it.
