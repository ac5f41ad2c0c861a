CI budget
=========

CI must end within 60 minutes on a machine of two cores. Each step of
``.ci/run`` prints its wall time and the processor time of every process that
it waited for, and this page records the last measured set, where the time
goes inside ``signoff run``, and the budget of the parts of release one that
are still to come.

Measured step times
-------------------

The times below come from one run of ``.ci/run`` on a clean clone of main at
commit fe54e7d, with an empty HOME, held to two cores with ``taskset -c 0,1``
while the other cores were idle. The Python packages were installed in that
run, and the system packages were already present. ``studies/ci_times.py``
had put its timing wrappers first on PATH, which adds one bash and one GNU time
process to each tool that signoff starts. The run ended with SIGNOFF OPEN after
27 minutes 44 s.

The last column is the processor time of the same step at commit c829fcc,
before the cuts, from a run on a clean clone with today's step timer in its
``.ci/run``, held to two cores while other work kept the remaining six cores
busy. That run's wall times were
stretched by the other work, so we compare processor times. The third review
measured c829fcc on an idle machine at 2710 s of wall time in all, of which
``signoff run`` took 1826 s.

==============================  ==========  ==========  ====================
Step                            Wall        Processor   Processor at c829fcc
==============================  ==========  ==========  ====================
install                         1 s         0 s         0 s
generator and cells             22 s        38 s        68 s
characterisation                583 s       1120 s      1130 s
tests and own checks            166 s       266 s       288 s
ngspice transient timing        3 s         3 s         2 s
signoff run, with faults        889 s       1700 s      3142 s
total                           1664 s      3127 s      4630 s
==============================  ==========  ==========  ====================

The characterisation step includes setting up the pinned Python packages and
``signoff extract``, whose processor time was 13 s. Its 60 ngspice runs took
551 s on the two workers.

A later run of ``.ci/run`` on a clean clone of e1e1d0d, whose tree differs from
fe54e7d by the run-cost study, two tie bench tests, the documents and one
pending row, held to two cores in the same way but without the timing
wrappers, took 1541 s. Its steps took 21, 561, 155, 3 and 801 s of wall time
from the generator on, and it ended with SIGNOFF OPEN and the six faults
caught.

Inside signoff run
------------------

signoff runs its checks side by side, so their wall times overlap, and the
planted faults run last. ``studies/ci_times.py table`` adds up the processor
time of every tool that signoff started in the run above, by the folder that
it worked in. The logic and arcs checks spend most of their wall time waiting
for a core while the benches hold both.

==============================  ======  ===========  ==========
Check, bench or fault           Runs    Processor    Check wall
==============================  ======  ===========  ==========
spec, all benches               100     1154 s       828 s
spec, bench m2c                 22      619 s
spec, bench bias                56      298 s
spec, bench c2m                 20      235 s
spec, bench layout              2       2 s
abutment                        3       258 s        223 s
arcs                            32      124 s        353 s
logic                           28      17 s         393 s
drc                             3       33 s         83 s
lvs and pex                     20      9 s          13 s
faults, all                     54      81 s         59 s
faults, tail_cut                26      40 s
faults, via_past_edge           3       10 s
faults, m2c_swap                13      8 s
faults, bias_on_vdd             3       7 s
faults, ring_gap                3       7 s
faults, gds_odd_string          3       5 s
faults, clean copies            3       4 s
signoff itself                          24 s
whole run                               1700 s       889 s
==============================  ======  ===========  ==========

The cuts
--------

Every gate, specification point and sample count stayed as it was. These are
the changes and what each saved.

* The generator builds object by object with ``make -j``. signoff copies the
  project for each fault with the modification times of every file
  (``shutil.copy2``), so the copy's ``make cells`` recompiles only the sources
  that the patch touched. In the run above each fault's build log shows one
  or two objects compiled, the patched sources and no other. Each fault's
  build took one g++ call of about 65 s before, and the six builds with their
  checks now take 5 to 40 s of processor time each.
* The m2c_swap fault names the item that catches it,
  ``logic:eph_m2c_x1/tt/liberty/Z``, so that signoff simulates eph_m2c_x1 alone
  in its copy. It ran the whole logic check on every cell with one job before,
  about 11 minutes, and it now takes 8 s. It is still caught by that item, with
  Z inverted.
* The m2c bench times Z from its first rise and takes the input charges in the
  third period, and stops at 4.7 ns instead of 9.2 ns. Z needs no settling
  periods, since the bias cells start from their operating point, but the
  input charges settle more slowly. One run of the old deck cost 47 to 53 s
  of processor time, timed outside the tree on one core with both decks run in
  turn, and one run of the new deck cost 26 s there and 28 s in the run above.
* The bias bench takes the tail current and the start-up from one run for
  each load count, stops the start-up at 130 ns instead of 210 ns, skips
  ngspice's direct solve of the operating point, which failed at most points
  and then stepped gmin slowly, and runs no operating point of its own ahead
  of the loop sweep. Its 56 runs of the old bench cost 455 s of processor
  time, timed outside the tree on one core while other jobs ran, and 298 s in
  the run above.
* pytest runs on both cores with pytest-xdist, and ``benches/tie.py`` runs its
  54 decks through ``char/runner``, one ngspice run on each core.

Bench figures before and after
------------------------------

We compared every figure that the changed benches print in the sign-off run
of c829fcc with the run above, at every point and mismatch sample. The bound
is a tenth of the tolerance of the test that compares the figure, or 0.1 %
where no test does. The table gives the largest change of each kind.

=========================  ========  =========  ==========  =========  ==============
Figure                     Bound     tt         ss          Mismatch   Compared by
=========================  ========  =========  ==========  =========  ==============
m2c duty_pct               0.1 pt    0.015 pt   0.030 pt    0.020 pt   test_m2c_duty
m2c input capacitances     0.025 %   0.011 %    0.010 %     0.014 %    test_m2c_balance
m2c input_cap_ratio        0.1 %     0.018 %    0.014 %     0.024 %    test_m2c_balance
bias tail_ua               1 %       0          0                      test_bias_bench
bias fanout_shift_pct      0.1 %     0          0                      no test
bias start_ns              0.1 %     0.0022 %   0.0023 %               no test
bias phase_margin_deg      0.3 deg   0          0                      test_bias_bench
=========================  ========  =========  ==========  =========  ==============

The m2c charge windows sit between 1.86 and 3.73 ns on purpose. ngspice's
integ groups its Simpson steps anew where a window straddles one of these
times, and a capacitance then moves by up to 0.09 %. The 2 ps step limit
stays, because at 3 ps the capacitances move by about 0.15 %.

Budget of the parts still to come
---------------------------------

The rest of release one adds the demonstrator block, eph_cmllat and
eph_cmlmsff, the critical-charge study, the PRBS7 run of the extracted block
and ``make drc-full``. Each line below is a run count times the measured cost
of one run. ``studies/run_costs.py`` measures the ngspice runs on what exists
today, at tt and ss with three repeats each, and the table of its run is
below. Where a part's netlist does not exist yet, its cost is scaled from a
measured run by the number of MOS devices, as noted.

We count every simulation in processor seconds and divide by two for the wall
time on two cores, since each part runs many independent runs. The place and
route and the DRC deck are wall times of their own runs.

The run of ``studies/run_costs.py`` at commit 572f9bc, held to two cores with
``taskset -c 2,3`` and two runs at a time, gave these medians of processor
time. The chain is one extracted eph_cmlbias feeding an extracted eph_c2m_x1
whose outputs drive an extracted eph_m2c_x1, under a 1 Gb/s PRBS7 pattern from
a stored operating point. The flip-flop is ``studies/run_costs/cml_msff.spice``,
a schematic stand-in for eph_cmlmsff with the plan's sizes at k = 1.22. Its
finger netlist draws every finger as its own device, as Magic extracts our
cells, and stands in for the extracted macro, which does not exist yet. It
holds 457 MOS devices, of which one latch with the clock buffer and filter,
eph_cmllat, holds 314.

==============================  =========  ============  ===========
Run                             Simulated  tt            ss
==============================  =========  ============  ===========
chain, 2 ps step limit          20 ns      44.0 s        43.8 s
chain, 10 ps step limit         20 ns      9.5 s         10.0 s
flip-flop strike, schematic     0.6 ns     0.76 s        0.73 s
flip-flop strike, fingers       0.6 ns     7.2 s         7.1 s
setup trial, schematic          0.6 ns     0.76 s        0.75 s
setup trial, fingers            0.6 ns     7.9 s         7.7 s
divide-by-two, schematic        20 ns      13.5 s        12.9 s
divide-by-two, fingers          20 ns      172.8 s       170.5 s
m2c case strike                 1.2 ns     2.7 s         2.6 s
bias case strike                3 ns       42.2 s        39.5 s
==============================  =========  ============  ===========

Each strike is 20 fC of the specification's pulse, and each run starts from a
stored point loaded as ``.ic`` into a plain transient, since ``uic`` lets the
circuit leave the stored state at once. The flip-flop's stored point is a
snapshot taken at a clock peak after three periods, because its DC point lacks
the levels of the running circuit. The m2c case strikes the mirror output of
the extracted eph_m2c_x1 with VBN from an extracted eph_cmlbias. The bias case
strikes VBN of an extracted eph_cmlbias that feeds two eph_c2m_x1 and two
eph_m2c_x1 in opposite states and four latch cores of the finger netlist, two
holding each state, 849 MOS devices in all.

Every run gives its step limit, because an ngspice transient without one
steps no coarser than its first argument wherever that is under a fiftieth of
the run, here 1 ps. The 10 ps step limit costs
about a fifth of the 2 ps one. In the same run it
moved Z's crossings of VDD/2 by at most 0.31 ps at tt and 0.44 ps at ss. The
finger netlist of the flip-flop costs about ten times its schematic.

The place and route and the DRC deck were timed on stand-ins held to two
cores, in runs made outside the tree while other jobs shared those cores. For
the block, the flow scripts' own ihp-sg13g2 design gcd, of 399
cells, taken to GDS by ``make -C $FLOW_HOME DESIGN_CONFIG=... NUM_CORES=2``
in two runs of 463 and 509 s, of which routing took 365 to 389 s. For
``make drc-full``, the kit's ``filler.py`` and then ``run_drc.py --mp=1
--antenna``, which runs the extra rules and density too, on the routed gcd,
17 s and 234 s. The kit's sign-off set alone took 50 s on the same layout.
With ``--mp=2`` every deck took several times longer, since run_drc.py then
starts one KLayout process for each of its tables.

The budget follows from these costs and the run counts that the plan's
methods give. The table gives each part's run count, the cost of one run and
the minutes on two cores.

==================================  =====  ==============================  ==========
Part                                Runs   One run                         Two cores
==================================  =====  ==============================  ==========
block place, route and stream       1      509 s of gcd                    8.5 min
routed check of the block           1      50 s DRC, LVS allowed as much   0.8 min
``make drc-full``                   1      251 s of gcd                    4.2 min
arc decks of the two macros         24     0.85 s per MOS device           61.5 min
setup and hold of the two macros    576    7.8 s, setup trial on fingers   37.4 min
signoff's logic and arcs on them    2      0.9 s per MOS device            5.8 min
latch rows at 18 points             18     3 s, not measured               0.5 min
toggle_rate                         16     8 ns of divider on fingers      9.2 min
critical charge, m2c                544    2.7 s                           12.1 min
critical charge, latch              2096   7.1 s, strike on fingers        126.5 min
critical charge, bias               164    41 s                            55.2 min
PRBS7 run                           2      264 ns at 2.3 s per ns          10.2 min
parts still to come                                                        331.7 min
today's CI, measured                                                       27.7 min
release one                                                                359.4 min
==================================  =====  ==============================  ==========

The run counts come from the plan's methods.

* The macros have 8 arc decks of eph_cmllat and 4 of eph_cmlmsff at each
  corner. Their decks would cost 267 and 388 s at the row cells' cost per
  device.
* Setup and hold take 9 grid points, 4 tables, 2 macros and 2 corners. Each
  bisection starts from its neighbouring grid point's answer, so it needs 4 of
  the 8 steps, and the 1152 runs from scratch become 576.
* toggle_rate takes 8 bisection steps at each corner, each run 8 ns of the
  divider from a snapshot.
* Each case of the critical-charge study first confirms an upset at Q_max,
  then screens at the specification's charge and bisects in 6 steps at the time
  of least margin. The m2c has 17 strikes, NMOS and PMOS drains of its 10
  drain nets, in 2 input states, 8 runs each. The latch has 10 drain nets
  in 2 stored states, each struck with D equal to the stored value (8 strike
  times, 6 steps and 4 to refine in time, 18 runs) and opposite to it (8
  strike times at each of 3 D edges, 6 steps and 4 to refine, 34 runs), which
  gives 1040 runs a corner and 16 snapshots. The bias case has VBN and 7 more
  drain nets, 10 strikes, with its eight loads holding both states at once, 8
  runs each, and 4 stored points.
* The PRBS7 run simulates 254 bits and 10 ns from a stored point at the 10 ps
  step limit, at each corner. The block holds about 804 MOS devices as fingers,
  4.8 times the chain, and the chain's 10 ps rate is scaled by that.

Where the budget is over
------------------------

The sum is 359 minutes against the 55 that CI may spend on two cores, so the
budget is over by about 304 minutes. Today's CI, the block, its routed check,
``make drc-full``, the latch rows and the PRBS7 run fit in 51.9 minutes. The
parts that are over are the critical-charge study, 194 minutes, and the
characterisation and model checks of the two macros, 114 minutes with
toggle_rate. No check of either part is cut here.

Most of both parts is the flip-flop's finger netlist. If every flip-flop run
cost what its schematic costs, which bounds what merging parallel fingers or
drawing wider fingers in the macros could save, the macros' characterisation
would take about 11 minutes and the latch's strikes about 13, and the sum
would still be about 104 minutes, 49 over. The bias case alone would then be
about 21 minutes and the m2c case 12. The lines that issues 14 to 18 give for
these parts came before these measurements, and this budget replaces them.

Characterisation per cell and corner
------------------------------------

``char/`` runs one ngspice deck for each arc and output edge, holding the 25
points of the delay grid, and one deck for the static power in each input
state. Cells with no logic get the static-power deck only. A cell with a
fixture gets one more run first, which finds the level that the fixture holds.
Each run prints its own time. In the CI run of fe54e7d ``char/`` ran two
workers on the two cores, and the times were these.

==========================  ======  =================================  ============================
Cell                        Corner  Runs                               Time of each
==========================  ======  =================================  ============================
eph_inv_x1                  both    2 arc decks, 1 static              2.3 s, 0.2 to 0.3 s
eph_inv_x4                  both    2 arc decks, 1 static              6.4 to 7.0 s, 0.3 s
eph_buf_x2                  both    2 arc decks, 1 static              5.1 to 5.7 s, 0.3 s
eph_c2m_x1                  tt      4 arc decks, 1 static, 1 fixture   34.7 to 41.6 s, 1.3 s, 0.6 s
eph_c2m_x1                  ss      4 arc decks, 1 static, 1 fixture   38.1 to 38.9 s, 0.8 s, 0.5 s
eph_m2c_x1                  tt      4 arc decks, 1 static, 1 fixture   41.1 to 44.8 s, 2.1 s, 0.6 s
eph_m2c_x1                  ss      4 arc decks, 1 static, 1 fixture   40.7 to 42.9 s, 1.2 s, 0.5 s
eph_m2c_x2                  tt      4 arc decks, 1 static, 1 fixture   45.6 to 50.9 s, 2.0 s, 0.5 s
eph_m2c_x2                  ss      4 arc decks, 1 static, 1 fixture   45.8 to 49.9 s, 1.2 s, 0.5 s
eph_tap, eph_tie, fillers   both    1 static                           0.2 and 0.3 s each
eph_cmlbias                 both    1 static                           0.5 s
==========================  ======  =================================  ============================

A CML arc deck of the row cells costs about 0.85 s of one core for each MOS
device of its extracted netlist, which holds 44 to 56 of them, one for each
finger.

One ngspice transient
---------------------

``benches/time_transient.sh`` extracts eph_inv_x1 with ``signoff extract``
and runs ``benches/inv_transient.sp`` once in ngspice with one thread. The deck
drives the inverter at tt with a 2 ns square wave into 10 fF for 10 ns with a
1 ps step limit. In the run of fe54e7d it took 1.03 s. Held to one core, the
same deck took 0.21 s when stopped at 0.01 ns and 2.04 s at 40 ns in the run
of adf99b3, so about 0.2 s of each run is ngspice loading the models and about
0.05 s goes to each nanosecond simulated at this step limit.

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
