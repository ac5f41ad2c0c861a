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
       bias_stability rows at every PVT point. Its loads are a schematic copy
       of the planned eph_c2m_x1 until that cell is drawn, so the rows stay
       listed until then. ``tests/test_bias_bench.py`` compares the tail
       current at tt with VDD/(4 R_L).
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
       reaches a gate before a filter resistor. The qcrit_bias and qcrit_bias_held_state rows of the
       critical-charge study, which come after eph_cmllat.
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
     - The qcrit_latch and qcrit_latch_swept rows, which come with eph_cmllat
       and the critical-charge study.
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
       ``*.PAIR`` lines or from the extracted netlist. Every drain finger of
       one device is measured to the nearest of its partner.
       ``tests/test_pairs.py`` holds a case just past the limit, both orders
       of unequal distances, a pair that is not found and a garbled input.

Hardening rules 1, 3 and 4, which the review assumed, are read back from every
built GDS by ``checks/hardening.py`` in each CI run. The planted faults ring_gap
and bias_on_vdd show that check catching an open ring and a VBN track off its
place.

Second review of the plan
-------------------------

Three cases came from a second reading of the plan and the specification, with
nothing simulated. Each held for the plan, and each stands as a row of our own
configuration (``signoff/eph.toml``). A row whose bench or cell is not built
yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - What fails
     - What the project holds
   * - Swing floor of 1.5 mV
     - The specification's c2m_swing and latch_swing rows accept any swing
       above 1.5 mV. A c2m stage at -55 C and 1.08 V with 150 uA into an
       effective 700 ohm swings about 105 mV and passes them, while eph_m2c_x1
       is specified for a 200 mV input.
     - The rows c2m_swing_band and latch_swing_band hold the same figures to
       200 to 450 mV at every PVT point. c2m_swing_band is judged by
       ``benches/c2m.sp`` and met. latch_swing_band is pending until
       eph_cmllat and its bench exist.
   * - qcrit_bias cannot fail
     - With static full-swing inputs, a drop of VBN lowers the tail current of
       every eph_c2m_x1, so both outputs rise toward VDD. The differential
       value shrinks but never changes sign, so no upset is counted at any
       charge. A latch holding state on the same VBN would lose it.
     - The row qcrit_bias_held_state strikes VBN with eph_cmllat cores holding
       each state and eph_m2c_x1 cells among the eight loads, and counts a lost
       state or a wrong Z. Pending until eph_cmllat and the study exist.
   * - One strike time for the latch
     - The latch is struck "near the clock edge" at one time. A strike 300 ps
       before the master closes leaves about half of the disturbance at the
       edge, so the charge found can be nearly twice the least one.
     - The row qcrit_latch_swept asks for the least charge over strike times
       swept across both clock edges and the hold phase, with D equal to and
       opposite the stored value. Pending until eph_cmllat and the study exist.
