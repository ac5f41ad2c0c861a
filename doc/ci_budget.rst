CI budget
=========

CI must end within 60 minutes on a machine of two cores. Each step of
``.ci/run`` prints its own time, and this page records the last measured set
so that later work can size its run counts against it.

Measured step times
-------------------

The times below come from one run of ``.ci/run`` on a clean clone of main,
with an empty HOME, held to two cores with ``taskset -c 0,1`` (``nproc``
printed 2). The Python packages were installed in that run, and the system
packages were already present. The library then held eph_inv_x1, eph_tap,
eph_cmlbias and eph_c2m_x1.

==============================  ==========  ============================================
Step                            Time        Plan's budget on two cores
==============================  ==========  ============================================
install                         0 s         2 min with the margin
generator and cells             26 s        2 min
characterisation                98 s        18 min
tests and own checks            15 s        11 min, with the critical-charge study
ngspice transient timing        2 s         part of the 11 min above
signoff run, with faults        227 s       20 min
total                           368 s       60 min
==============================  ==========  ============================================

The characterisation step includes about 12 s for setting up the pinned Python
packages and 2 s for ``signoff extract``. signoff runs its checks side by side,
so their times overlap. Its longest were the specification rows, about 165 s
for the bias bench at 36 points and the c2m bench at 18, and the logic check,
about 160 s. The four planted faults took 61 s. The demonstrator block does not
exist yet, so its 7 minutes are not measured.

In that run ``char/`` started eight ngspice runs at once on the two cores, so
each run's own time below is about four times its share of one core. It now
starts as many runs as the cores it may use.

Characterisation per cell and corner
------------------------------------

``char/`` runs one ngspice deck for each arc and output edge, holding the 25
points of the delay grid, and one deck for the leakage states. A cell with a
fixture gets one more run first, which finds the level that the fixture holds.
Each run prints its own time. In the CI run above the times were these, with
eight runs sharing two cores.

=============  ======  ==============================  ===========================
Cell           Corner  Runs                            Time of each, shared
=============  ======  ==============================  ===========================
eph_inv_x1     tt      2 arc decks, 1 leakage          5.7 and 6.1 s, 0.6 s
eph_inv_x1     ss      2 arc decks, 1 leakage          5.8 and 5.6 s, 0.8 s
eph_c2m_x1     tt      4 arc decks, 1 leakage, 1 bias  77 to 80 s, 5.0 s, 0.6 s
eph_c2m_x1     ss      4 arc decks, 1 leakage, 1 bias  72 to 76 s, 1.9 s, 0.6 s
eph_tap        both    none, it has no logic           0 s
eph_cmlbias    both    none, its bench judges it       0 s
=============  ======  ==============================  ===========================

The earlier run of this page, with two workers on two cores and eph_inv_x1
alone, gave 3.4 to 3.5 s for each arc deck of the inverter, so an eph_c2m_x1
arc deck costs about 20 s of one core. The 16 runs took 83 s in all.

One ngspice transient
---------------------

``benches/time_transient.sh`` extracts eph_inv_x1 with ``signoff extract``
and runs ``benches/inv_transient.sp`` once in ngspice with one thread. The deck
drives the inverter at tt with a 2 ns square wave into 10 fF for 10 ns with a
1 ps step limit. In the CI run above it took 0.54 s. Held to one core, the same
deck took 0.21 s when stopped at 0.01 ns and 2.04 s at 40 ns, so about 0.2 s of
each run is ngspice loading the models and about 0.05 s goes to each
nanosecond simulated at this step limit.

The characterisation decks above pay the loading once per deck and run the 25
points of the grid in one ngspice process.
