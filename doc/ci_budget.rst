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
packages were already present. The library then held eph_inv_x1, eph_tap and
eph_cmlbias.

==============================  ==========  ============================================
Step                            Time        Plan's budget on two cores
==============================  ==========  ============================================
install                         0 s         2 min with the margin
generator and cells             23 s        2 min
characterisation                19 s        18 min
tests and own checks            3 s         11 min, with the critical-charge study
ngspice transient timing        2 s         part of the 11 min above
signoff run, with faults        134 s       20 min
total                           181 s       60 min
==============================  ==========  ============================================

The characterisation step includes about 12 s for setting up the pinned Python
packages and 2 s for ``signoff extract``. signoff runs its checks side by side,
so their times overlap. Its longest were the specification rows and the logic
check, each about 103 s, the rows being the bias bench at 36 points, and the two
planted faults took 30 s. The demonstrator block does not exist yet, so its
7 minutes are not measured.

Characterisation per cell and corner
------------------------------------

``char/`` runs one ngspice deck for each arc and output edge, holding the 25
points of the delay grid, and one deck for the leakage states. Each run prints
its own time. In the CI run above the times were these.

=============  ======  ==========================  ===================
Cell           Corner  Runs                        Single-thread time
=============  ======  ==========================  ===================
eph_inv_x1     tt      2 arc decks, 1 leakage      3.4 + 3.5 + 0.6 s
eph_inv_x1     ss      2 arc decks, 1 leakage      3.4 + 3.5 + 0.6 s
eph_tap        both    none, it has no logic       0 s
=============  ======  ==========================  ===================

So a single-input cell costs about 7.5 s of one core per corner, and the six
runs took 4 s on two workers.

One ngspice transient
---------------------

``benches/time_transient.sh`` extracts eph_inv_x1 with ``signoff extract``
and runs ``benches/inv_transient.sp`` once in ngspice with one thread. The deck
drives the inverter at tt with a 2 ns square wave into 10 fF for 10 ns with a
1 ps step limit. In the CI run above it took 0.47 s. Held to one core, the same
deck took 0.21 s when stopped at 0.01 ns and 2.04 s at 40 ns, so about 0.2 s of
each run is ngspice loading the models and about 0.05 s goes to each
nanosecond simulated at this step limit.

The characterisation decks above pay the loading once per deck and run the 25
points of the grid in one ngspice process.
