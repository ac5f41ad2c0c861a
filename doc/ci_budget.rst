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
packages were already present.

==============================  ==========  ============================================
Step                            Time        Plan's budget on two cores
==============================  ==========  ============================================
install                         0 s         2 min with the margin
generator and cells             18 s        2 min
tests and own checks            15 s        11 min, with the critical-charge study
ngspice transient timing        3 s         part of the 11 min above
signoff run, with faults        45 s        20 min
total                           81 s        60 min
==============================  ==========  ============================================

Of the 45 s of ``signoff run``, 23 s went to the two planted faults, each of
which copies the project and rebuilds every GDS. The test step includes about
10 s for the pinned Python packages.

Characterisation and the demonstrator block do not exist yet, so their 18 and
7 minutes are not measured.

One ngspice transient
---------------------

``benches/time_transient.sh`` extracts eph_inv_x1 with ``signoff extract``
and runs ``benches/inv_transient.sp`` once in ngspice with one thread. The deck
drives the inverter at tt with a 2 ns square wave into 10 fF for 10 ns with a
1 ps step limit. In the CI run above it took 0.65 s. Held to one core, the same
deck took 0.21 s when stopped at 0.01 ns and 2.04 s at 40 ns, so about 0.2 s of
each run is ngspice loading the models and about 0.05 s goes to each
nanosecond simulated at this step limit.

At those rates a characterisation run of 2 ns costs about 0.3 s, so the
2 by 5 by 5 delay and slew grid of one single-input cell at two corners,
100 runs, takes about 30 s on one thread.
