Design review findings
======================

This table follows the findings on the architecture plan and what the project
does about each. A finding is closed only by the test or run that it names.
Where that test comes with a part that is not built yet, the row names the
part, and the part's items stand in ``signoff/pending``.

Findings R1 to R12
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 9 28 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A resistor bias drew 124 uA and swung 199.6 mV at ss, and about
       370 uA at ff, 1.32 V and -55 C.
     - serious
     - eph_cmlbias as a replica-bias loop, and band rows swept over every
       PVT point.
     - The bias bench (``benches/bias.py``), which signoff runs on the
       extracted eph_cmlbias for the tail_current, bias_fanout, bias_start and
       bias_stability rows at every PVT point. Its loads are extracted
       eph_c2m_x1 cells as drawn. ``tests/test_bias_bench.py`` compares the
       tail current at tt with VDD/(4 R_L).
   * - R2
     - The self-cascode tail of 8/0.13 over 8/0.5 um had no knee near 0.2 V
       and left 27 mV of margin at ss.
     - serious
     - The knee is defined in the specification and the stack is sized from a
       swept I-V curve.
     - The tail-stack study (``make tail-stack``, ``doc/tail_stack.rst``),
       which sweeps candidate stacks with their layout's fingers and finds the
       knee by the specification's definition. The tail_margin row itself
       comes with eph_cmllat.
   * - R3
     - The headroom budget took 0.45 V for VGS and the wrong chain, and came
       out 140 mV short at ss.
     - serious
     - The chain V_tail = VDD - I R_CM - VGS_clk with VGS from the models, and
       a replica of the whole series stack.
     - The tail-stack study's table of every PVT point, which takes the
       tail node from the replica of the extracted eph_cmlbias. It found that
       narrow fingers raise VGS further, so the data and clock devices were
       widened to 18 and 30 um.
   * - R4
     - 20 fC on the shared VBN dropped all eight tails below the swing floor
       for about 1 ns, and no study struck VBN.
     - serious
     - A local rppd and MOS filter on VBN in every CML cell, and a VBN strike
       on an eph_cmlbias with eight loads.
     - The local filters of eph_c2m_x1 and eph_m2c_x1 and rule 4 of
       ``checks/hardening.py``, which traces VBN from its track and fails if it
       reaches a gate before a filter resistor. The qcrit_bias row of the
       critical-charge study, which comes after eph_cmllat.
   * - R5
     - Both readers accept a string record without its pad byte, so the
       cross-read misses the commonest writer slip.
     - serious
     - A strict record walker, named reader failures, and a failure for a
       configured cell with no GDS.
     - ``tests/test_gds.py`` and ``tests/test_gds_records.py`` in every CI
       run, and the planted fault gds_odd_string, which signoff's faults
       check shows the walker catching.
   * - R6
     - The divide-by-two swung 151 mV at 4 GHz and 52 mV with 20 fF at ss.
     - serious
     - The toggle rate is defined with the 200 mV floor and one m2c input and
       20 fF per output.
     - The toggle bench (toggle_rate), which comes with eph_cmlmsff.
   * - R7
     - The first latch sizes gave 8.9 fC of critical charge at ss.
     - serious
     - A hold pair as wide as the clock pair and about 30 fF per output.
     - The qcrit_latch row, which comes with eph_cmllat and the
       critical-charge study.
   * - R8
     - The plan's CI came to at least 80 minutes on two cores.
     - serious
     - Run counts set the budget, and every step measures its own time.
     - ``.ci/run`` prints the time of each step, and ``doc/ci_budget.rst``
       records the measured times. The characterisation and study budgets
       are measured when ``char/`` and the study exist.
   * - R9
     - A full-width 0.3 um VBN strip ends on the cell sides and shorts the
       VBN nets of abutted cells.
     - moderate
     - VBN is 0.2 um wide and stops 0.105 um short of each side.
     - The template header's static check that two abutted ends keep Mn.b,
       and signoff's lef and abutment checks, which pass on eph_cmlbias,
       eph_c2m_x1 and eph_m2c_x1 with the track in every pair and flip.
   * - R10
     - OpenROAD may buffer a CML or bias net with a CMOS cell, and the routed
       LVS still passes.
     - moderate
     - The block flow marks the CML nets and VBN dont_touch, runs no clock
       tree on them and fails if an instance is added.
     - The demonstrator block flow, which comes after the remaining row
       cells.
   * - R11
     - A VDD/2 criterion saw a CML sign flip at 34 fC only from 88 fC.
     - moderate
     - CML nodes are judged by the sign of the differential value at the next
       sampling edge.
     - The critical-charge study, which comes after eph_cmllat.
   * - R12
     - One distance per pair passes a multi-finger pair with most of its drain
       area 1 to 3 um away, and a detector that finds no pair passes.
     - moderate
     - Rule 2 for every drain stripe, pairs from the CDL, and a failure when
       the count differs from the GDS.
     - ``checks/pairs.py``, which signoff runs as the layout bench for the
       pair_spacing row. It traces each GDS into nets, finds the pairs by
       their structure, and fails when their count differs from the CDL's
       ``*.PAIR`` lines or from the extracted netlist. Each ``*.PAIR`` line
       is matched to its two devices in the GDS and in the extracted netlist,
       and every drain stripe beside a device's gates is measured to the
       nearest of its partner. ``tests/test_pairs.py`` holds cases just past
       the limit, both orders of unequal distances, lines that match no pair,
       drain stripes moved off their gates and missing or garbled inputs.

Hardening rules 1, 3 and 4, which the review assumed, are read back from every
built GDS by ``checks/hardening.py`` in each CI run. The planted faults ring_gap
and bias_on_vdd show that check catching an open ring and a VBN track off its
place.

Findings R13 to R27
-------------------

The second review measured the central cells as built and probed our own
checks, then the plan and the specification changed again. Its three cases
on the swing floor, the bias strike and the strike time had first stood as
rows of our own configuration. The locked specification now holds each of
them with the same or a stronger bound, so those project rows are gone.

.. list-table::
   :header-rows: 1
   :widths: 6 24 9 28 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R13
     - The complement of A came from one inverter and the true signal from
       two, so the outputs crossed 76 ps apart at tt and 134 ps at ss, with
       the tail node down to 0.08 V.
     - serious
     - A splitter of two paths of equal depth (an inverter against an
       always-on transmission gate after a buffer, then equal final
       inverters), each stage faster on the edge that turns its pair device
       on, and a pair of 3 um a side. One pair device stays on through each
       switch.
     - The c2m_skew and c2m_dcd rows, judged by ``benches/c2m.sp`` at tt
       and ss with a real eph_m2c_x1 on each output. ``tests/test_c2m_skew.py``
       compares skew_ps with the Liberty delays at the bench's slew and
       load. The datasheet gives the least tail-node voltage from the bench.
   * - R14
     - eph_m2c_x1 loaded INN with 25.5 fF and INP with 9.2 fF at tt, from
       the Miller capacitance on the mirror's output side.
     - serious
     - Two half-size pairs with mirror loads on the two upper halves of the
       tail stack, the second with its gates swapped, so that each input drives
       one diode side and one output side. An equal inverter loads the second
       half's output.
     - The m2c_input_balance row, judged by ``benches/m2c.sp`` at tt and ss.
       ``tests/test_m2c_balance.py`` compares each input's capacitance and
       the ratio with the Liberty pin capacitances. The duty-cycle rows stay
       judged by the same bench.
   * - R15
     - A schematic divider reached about 1.85 GHz at ss with an 18 um hold
       pair but 19.3 fC of critical charge, and 31.3 fC but 1.4 GHz with a
       30 um hold pair and 30 fF per output.
     - serious
     - The latch stack equals the replica, and the latch is sized from a
       swept study of both figures.
     - The latch sizing study, which comes with eph_cmllat
       (``library:study:latch_sizing`` in ``signoff/pending``).
   * - R16
     - The locked swing rows accepted 1.5 mV and named outputs that the cell
       does not have.
     - serious
     - 200 mV in the locked c2m_swing and latch_swing rows, with the outputs
       named OUTP and OUTN.
     - c2m_swing, judged by ``benches/c2m.sp`` at every PVT point of both
       corners. latch_swing comes with eph_cmllat and its bench.
   * - R17
     - Eight eph_c2m_x1 loads on a struck VBN never change sign, so the bias
       strike could not fail.
     - serious
     - qcrit_bias counts eph_m2c_x1 loads and holding eph_cmllat cores, and a
       lost state or a wrong Z is an upset.
     - The qcrit_bias row, pending until eph_cmllat and the critical-charge
       study exist.
   * - R18
     - One strike time near the clock edge can nearly double the reported
       charge.
     - serious
     - qcrit_latch sweeps the strike time across both clock edges and the
       hold phase, and the D edge around the closing edge.
     - The qcrit_latch row, pending until eph_cmllat and the study exist.
   * - R19
     - The phase margin passed a loop of the wrong sense (264.8 deg for a
       real 84.8 deg loop flipped).
     - serious
     - The phase at the lowest frequency must lie within 90 deg of 0, and the
       margin is compared once with a step response.
     - Not repaired yet, listed as ``library:check:phase_sign``.
   * - R20
     - Raising the replica's current by lowering R_L cut the schematic tail
       margin at ss, -55 C and 1.08 V from 58 mV to 16 mV.
     - serious
     - The latch is k times the replica at the same current density, and
       every point of the study is bounded by tail_margin.
     - The tail_margin row and the latch sizing study, which come with
       eph_cmllat.
   * - R21
     - A fixed-charge sweep followed by one bisection reports the wrong least
       charge when every listed time passes.
     - serious
     - A short bisection at every listed time, a refinement around the
       lowest, the D edge swept too, and a resolution test on a single RC
       node.
     - The critical-charge study and its RC-node tests
       (``library:study:qcrit_rc_node``).
   * - R22
     - The critical-charge study came to about 23 minutes on two cores and
       would have run twice.
     - serious
     - The study runs once, inside signoff, and the datasheet reads
       signoff's values.
     - The study comes later. The datasheets already quote the specification
       rows from the last ``signoff run`` through ``char/measured.py``, which
       fails unless that run read the cell's present GDS and CDL.
   * - R23
     - A block user met five faults: the LEF load order, no room for
       eph_cmlbias at a 20 um tap distance, the NWell notch of an empty site,
       a via past eph_cmlbias's top edge and abc crashing on the Liberty.
     - moderate
     - LEF that loads in any order, a stated tap distance, fillers of 1, 2
       and 4 sites, nothing but rails, wells and ring diffusion past a cell's
       edge, and dont_use on the cells that synthesis must not pick.
     - The LEF order and the tap distance are tested by
       ``tests/test_block_user.py``, dont_use by ``tests/test_synthesis.py``,
       and the cell edges by ``checks/cell_edges.py`` with its planted fault.
       The room for a power grid's vias on the rails is kept by the row
       template's via band and tested by ``checks/cell_edges.py`` and
       ``block/grid_vias.tcl``. The fillers are tested by
       ``tests/test_fillers.py``. The pin access time with the flow scripts'
       tracks is still open, listed as ``library:user:pin_access``.
   * - R24
     - With VBN floating, the Verilog models passed data.
     - moderate
     - The block flow fails unless every VBN pin sits on the VBN net of one
       eph_cmlbias with at most eight loads.
     - The block flow, listed as ``library:block:bias_nets``.
   * - R25
     - Our own checks let five more faults through: a ring closed at a corner
       point, VBN through Via3 and Metal4 to VDD, a BOUNDARY without ENDEL,
       swapped partner drains or a pair naming the mirror, and a NaN final
       value.
     - moderate
     - A case for each in ``tests/cases``, and each check fails it.
     - Not repaired yet, listed as ``library:check:*``.
   * - R26
     - A running divider at 1.5 GHz dipped 12 mV below the knee during the
       clock crossing, where the DC tail_margin row cannot see it.
     - moderate
     - None to the row. The toggle bench judges the dynamic case, and the
       datasheet gives the least tail-node voltage seen in it.
     - The toggle bench, which comes with eph_cmlmsff
       (``library:study:toggle_tail``).
   * - R27
     - A one-site filler drawn with the template's rings leaves a 0.18 um
       Activ hole, under Act.b.
     - moderate
     - Fillers hold no device, so they carry rails, wells and implants
       without a ring of their own.
     - eph_fill, eph_fill_2 and eph_fill_4 on the generator's plain frame,
       which refuses any device. The kit's DRC and abutment pass on them in
       ``signoff run``, and ``tests/test_fillers.py`` shows that OpenROAD's
       filler_placement leaves no site empty.

Findings R31 to R34
-------------------

The third review measured CI at commit c829fcc on two cores and read the
plan's budget lines against measured runs. These are its findings on the CI
budget. The CI budget page gives every figure below with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 9 28 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R31
     - CI took 2710 s on two cores with the row cells alone, and
       ``signoff run`` 1826 s against its 20 minutes. The m2c_swap fault named
       the whole logic check, and every fault's build recompiled the generator
       in one g++ call.
     - serious
     - The fault names its item, the generator builds object by object, the
       m2c and bias benches simulate no longer than their figures need,
       pytest and the tie bench use both cores, and CI prints the processor
       time of each step.
     - The run of ``.ci/run`` on a clean clone of fe54e7d held to two cores,
       1664 s in all with ``signoff run`` at 889 s and the six faults caught
       in 59 s. Every figure of the changed benches moved by less than a
       tenth of its test's tolerance against the run of c829fcc.
   * - R32
     - The signoff line cannot hold the critical-charge study, whose search
       needs about 60 runs a case.
     - serious
     - Each case screens at the specification's charge, bisects only at the
       time of least margin, starts from a stored point and stops one sampling
       edge after the strike. The line is set from measured runs.
     - The strike runs of ``studies/run_costs.py`` and the budget built on
       them. With the flip-flop as fingers the study needs 194 minutes on two
       cores, so the budget stays over, listed as ``library:ci:budget``. The
       study itself comes with its bench (``eph:spec:qcrit_*``).
   * - R33
     - 254 ns of the extracted block at the m2c bench's rate would take over
       20 minutes a corner.
     - serious
     - The run starts from a stored point, and a coarser step limit is
       justified once against a fine one.
     - ``studies/run_costs.py`` times the extracted chain from a stored point
       at 2 and 10 ps and gives the largest shift of Z's crossings between
       them, 0.44 ps. The PRBS7 line is 10.2 minutes for both corners at
       10 ps. The run itself comes with its bench (``eph:spec:demo_errors``),
       which compares its own step limits once.
   * - R34
     - Setup and hold of the two macros are 1152 runs with 8 bisection steps
       from scratch.
     - serious
     - Each bisection starts from its neighbouring grid point's answer with
       half the steps.
     - The budget's 576 runs at the measured cost of a setup trial on the
       flip-flop's fingers, 37.4 minutes on two cores. The arcs come with the
       macros (``library:liberty:toggle_table``).

Finding R35
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 24 9 28 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R35
     - The c2m_dcd figures hold for an ideal 0.05 ns ramp on A, which the
       documents did not say.
     - moderate
     - The README and the eph_c2m_x1 datasheet state A's drive.
     - ``tests/test_datasheet.py`` finds the drive on the datasheet page.
