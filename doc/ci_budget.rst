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
eph_cmlbias, eph_c2m_x1 and eph_m2c_x1.

==============================  ==========  ============================================
Step                            Time        Plan's budget on two cores
==============================  ==========  ============================================
install                         0 s         2 min with the margin
generator and cells             29 s        2 min
characterisation                210 s       18 min
tests and own checks            40 s        11 min, with the critical-charge study
ngspice transient timing        2 s         part of the 11 min above
signoff run, with faults        713 s       20 min
total                           994 s       60 min
==============================  ==========  ============================================

The characterisation step includes setting up the pinned Python packages and
``signoff extract``, which were not timed apart, and 193 s of ngspice runs.
signoff runs its checks side by side, so their times overlap. Its longest were the five planted faults, 388 s, the
specification rows, 324 s, the logic check, 194 s, and the arcs check, 106 s.
The tests include the duty-cycle comparison of eph_m2c_x1, which runs two
transients of about 10 ns. The demonstrator block does not exist yet, so its 7
minutes are not measured.

Characterisation per cell and corner
------------------------------------

``char/`` runs one ngspice deck for each arc and output edge, holding the 25
points of the delay grid, and one deck for the leakage states. A cell with a
fixture gets one more run first, which finds the level that the fixture holds.
Each run prints its own time. In the CI run above ``char/`` ran two workers on
the two cores, and the times were these.

=============  ======  =================================  ============================
Cell           Corner  Runs                               Time of each
=============  ======  =================================  ============================
eph_inv_x1     tt      2 arc decks, 1 leakage             1.5 and 1.7 s, 0.2 s
eph_inv_x1     ss      2 arc decks, 1 leakage             1.1 and 1.6 s, 0.1 s
eph_c2m_x1     tt      4 arc decks, 1 leakage, 1 fixture  18.6 to 22.1 s, 0.4 s, 0.4 s
eph_c2m_x1     ss      4 arc decks, 1 leakage, 1 fixture  18.9 to 22.3 s, 0.6 s, 0.4 s
eph_m2c_x1     tt      4 arc decks, 1 leakage, 1 fixture  24.8 to 26.9 s, 0.7 s, 0.4 s
eph_m2c_x1     ss      4 arc decks, 1 leakage, 1 fixture  23.9 to 28.5 s, 0.4 s, 0.4 s
eph_tap        both    none, it has no logic              0 s
eph_cmlbias    both    none, its bench judges it          0 s
=============  ======  =================================  ============================

The four fixture runs took 1 s and the 26 others 192 s in all. A CML arc deck
thus costs about 20 to 28 s of one core, and each further CML cell with four
arcs adds about 3 to 4 minutes of core time to the characterisation step, or
under 2 minutes on two cores.

One ngspice transient
---------------------

``benches/time_transient.sh`` extracts eph_inv_x1 with ``signoff extract``
and runs ``benches/inv_transient.sp`` once in ngspice with one thread. The deck
drives the inverter at tt with a 2 ns square wave into 10 fF for 10 ns with a
1 ps step limit. In the CI run above it took 0.39 s. Held to one core, the same
deck took 0.21 s when stopped at 0.01 ns and 2.04 s at 40 ns, so about 0.2 s of
each run is ngspice loading the models and about 0.05 s goes to each
nanosecond simulated at this step limit.

The characterisation decks above pay the loading once per deck and run the 25
points of the grid in one ngspice process.
