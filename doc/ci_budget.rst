CI budget
=========

CI must end within 60 minutes on a machine of two cores. Each step of
``.ci/run`` prints its own time, and this page records the last measured set
so that later work can size its run counts against it.

Measured step times
-------------------

The times below come from one run of ``.ci/run`` on a clean clone of main at
commit 8e92b68, with an empty HOME, held to two cores with ``taskset -c 0,1``.
The Python packages were installed in that run, and the system packages were
already present. The library held the twelve cells of the README's table, the
row cells eph_inv_x4, eph_buf_x2, eph_tie, eph_fill, eph_fill_2, eph_fill_4 and
eph_m2c_x2 among them. The run ended with SIGNOFF OPEN after 44 minutes 9 s.

==============================  ==========  ============================================
Step                            Time        Plan's budget on two cores
==============================  ==========  ============================================
install                         0 s         2 min with the margin
generator and cells             63 s        2 min
characterisation                498 s       18 min
tests and own checks            289 s       11 min, with the critical-charge study
ngspice transient timing        3 s         part of the 11 min above
signoff run, with faults        1796 s      20 min
total                           2649 s      60 min
==============================  ==========  ============================================

The characterisation step includes setting up the pinned Python packages and
``signoff extract``, which were not timed apart, and 469 s of ngspice runs.
signoff runs its checks side by side, so their times overlap. Its longest were
the specification rows, 1103 s, the six planted faults, 691 s, the logic check,
408 s, and the arcs check, 353 s. The signoff step is now about 10 minutes over
its 20. In the run of 66a7927 before, it took 1481 s, with the rows at 804 s.
The m2c bench now measures eph_m2c_x1 and eph_m2c_x2 side by side, which
doubles each of its runs, and the mismatch row runs it for 20 samples. The
tests took 150 s before. They now also run the start-up bench of eph_tie at
18 PVT points, OpenROAD's filler placement, Yosys's tie mapping and the energy
crosscheck of the kit comparison, and they hold 707 cases against 513. CI as a
whole keeps 16 of its 60 minutes. The demonstrator block does not exist yet, so
its 7 minutes are not measured.

Characterisation per cell and corner
------------------------------------

``char/`` runs one ngspice deck for each arc and output edge, holding the 25
points of the delay grid, and one deck for the static power in each input
state. Cells with no logic get the static-power deck only. A cell with a
fixture gets one more run first, which finds the level that the fixture holds.
Each run prints its own time. In the CI run above ``char/`` ran two workers on
the two cores, and the times were these.

==========================  ======  =================================  ============================
Cell                        Corner  Runs                               Time of each
==========================  ======  =================================  ============================
eph_inv_x1                  both    2 arc decks, 1 static              2.2 to 2.4 s, 0.2 s
eph_inv_x4                  both    2 arc decks, 1 static              5.7 to 5.9 s, 0.3 s
eph_buf_x2                  both    2 arc decks, 1 static              4.7 to 5.5 s, 0.2 and 0.3 s
eph_c2m_x1                  tt      4 arc decks, 1 static, 1 fixture   25.5 to 29.2 s, 1.1 s, 0.4 s
eph_c2m_x1                  ss      4 arc decks, 1 static, 1 fixture   24.7 to 34.3 s, 0.5 s, 0.5 s
eph_m2c_x1                  tt      4 arc decks, 1 static, 1 fixture   31.6 to 40.3 s, 1.4 s, 0.5 s
eph_m2c_x1                  ss      4 arc decks, 1 static, 1 fixture   35.4 to 38.0 s, 0.9 s, 0.4 s
eph_m2c_x2                  tt      4 arc decks, 1 static, 1 fixture   41.6 to 44.4 s, 2.1 s, 0.4 s
eph_m2c_x2                  ss      4 arc decks, 1 static, 1 fixture   40.9 to 45.1 s, 1.2 s, 0.5 s
eph_tap, eph_tie, fillers   both    1 static                           0.2 and 0.3 s each
eph_cmlbias                 both    1 static                           0.5 and 0.4 s
==========================  ======  =================================  ============================

The 60 runs took 469 s on the two workers, against 339 s for 30 runs in the
run of 66a7927. A CML arc deck costs about 25 to 45 s of one core, and each
further CML cell with four arcs adds about 5 to 6 minutes of core time to the
characterisation step, or about 3 minutes on two cores.

One ngspice transient
---------------------

``benches/time_transient.sh`` extracts eph_inv_x1 with ``signoff extract``
and runs ``benches/inv_transient.sp`` once in ngspice with one thread. The deck
drives the inverter at tt with a 2 ns square wave into 10 fF for 10 ns with a
1 ps step limit. In the run of adf99b3 it took 0.83 s. Held to one core, the same
deck took 0.21 s when stopped at 0.01 ns and 2.04 s at 40 ns, so about 0.2 s of
each run is ngspice loading the models and about 0.05 s goes to each
nanosecond simulated at this step limit.

The characterisation decks above pay the loading once per deck and run the 25
points of the grid in one ngspice process.

Pin access per cell
-------------------

``block/pin_access.tcl`` reads the kit's technology LEF and one cell's LEF,
which carries the site, places one instance of the cell flipped in a floorplan of
two rows, and runs the detailed router's ``pin_access`` with one thread,
asking for at least three access points a pin. The tracks are the template's,
with Metal2 at the site centres. ``make pin-access`` runs it for every cell.
Each figure below is the median CPU time of three such runs on one core
(``taskset -c 5``), with the least and greatest in brackets, on the LEF of
commit c941a30 before the pins were redrawn and on the LEF of commit 3a79f8c
after. The cells were redrawn once more for the power grid's via band. One run
of each on the LEF of commit 33a9493 then took 1.54 s of CPU for eph_c2m_x1
and 1.50 s for eph_m2c_x1, and 12.69 s and 8.80 s with the flow scripts'
tracks.

=============  =======================  =======================
Cell           Before                   After
=============  =======================  =======================
eph_inv_x1     0.02 s (0.02 to 0.03)    0.03 s (0.02 to 0.03)
eph_tap        0.00 s                   0.00 s (0.00 to 0.01)
eph_cmlbias    0.32 s (0.30 to 0.33)    0.03 s (0.02 to 0.05)
eph_c2m_x1     7.14 s (5.00 to 7.17)    1.70 s (1.52 to 1.70)
eph_m2c_x1     4.32 s (2.81 to 4.55)    1.92 s (1.63 to 2.08)
=============  =======================  =======================

The row cells added later were timed once each on one core (``taskset -c 7``)
with ``make pin-access`` on the LEF of commit 8e92b68. eph_inv_x4 took 0.04 s
of CPU, eph_buf_x2 0.05 s, eph_tie 0.01 s, each filler 0.01 s or less, and
eph_m2c_x2 1.59 s, against 2.56 s for eph_m2c_x1 and 2.72 s for eph_c2m_x1 in
the same pass.

Most of the time goes into the router's checks of pairs of access points on
neighbouring pins, each over the cell's shapes within 3 um of both. The CML
cells took long because their LEF pins listed every shape of their nets, such
as drain columns, straps across the Metal2 tracks and via pads, and because
their pin strips ran over up to ten Metal1 tracks, some under another net's
Metal2. The OUTN strip of eph_c2m_x1 lies under the OUTP strap, and each input
strip of eph_m2c_x1 under the other input's run. Each signal pin is now a
window of three clear tracks, and the rest of its net is under OBS. The inputs
of eph_m2c_x1 take the tracks below both runs. eph_c2m_x1 and eph_m2c_x1 stay
slower than the inverter, since a check between A and OUTN, 13 um apart, covers
the whole splitter, and the long VBN pin offers ten access points.

With the tracks of the flow scripts' ihp-sg13g2 platform instead
(``TRACKS=$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl``), whose Metal2 pitch
of 0.42 um meets a site centre only at every seventh site, the same runs gave
medians of 14.43 s before and 12.54 s after for eph_c2m_x1 (8.20 to 16.90 s
after), 5.88 s and 8.73 s for eph_m2c_x1, and 0.27 s and 0.49 s for
eph_cmlbias. The shorter pins there fall off the tracks more often, so a block
of these cells must make the template's tracks.
