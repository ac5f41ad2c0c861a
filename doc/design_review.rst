Design review findings
======================

This table follows the findings on the architecture plan and what the project
does about each. A finding is closed only by the test or run that it names.

Second review of the plan
-------------------------

Three cases came from a second reading of the plan and the specification, with
nothing simulated. Each held for the plan. None of the parts they concern is
built yet, so each stands as a row of our own configuration
(``signoff/eph.toml``) that is listed in ``signoff/pending`` until its bench
exists.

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
       200 to 450 mV at every PVT point. Pending until eph_c2m_x1 and
       eph_cmllat have their benches.
   * - qcrit_bias cannot fail
     - With static full-swing inputs, a drop of VBN lowers the tail current of
       every eph_c2m_x1, so both outputs rise toward VDD. The differential
       value shrinks but never changes sign, so no upset is counted at any
       charge. A latch holding state on the same VBN would lose it.
     - The row qcrit_bias_held_state strikes VBN with eph_cmllat cores holding
       each state and eph_m2c_x1 cells among the eight loads, and counts a lost
       state or a wrong Z. Pending until those cells and the study exist.
   * - One strike time for the latch
     - The latch is struck "near the clock edge" at one time. A strike 300 ps
       before the master closes leaves about half of the disturbance at the
       edge, so the charge found can be nearly twice the least one.
     - The row qcrit_latch_swept asks for the least charge over strike times
       swept across both clock edges and the hold phase, with D equal to and
       opposite the stored value. Pending until eph_cmllat and the study exist.
