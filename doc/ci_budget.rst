.. ============================================================================
.. ci_budget.rst    Measured time of each CI step
.. ============================================================================

CI time budget
==============

1. Limit
--------

.ci/run must end within 60 minutes on a 2-core machine. Each block's issue
records the time of every step here, measured on this kind of machine.

2. Measured steps
-----------------

The times below come from one run of ``bash .ci/run`` on a fresh clone of
commit 09a2376, with an empty HOME, limited to two cores with
``taskset -c 0,1``. The clone had no sibling lock folder, so the lock check
of each signoff run was not applicable there. The plan's estimate is given
beside each step where the plan has one.

======================================  ============  ====================
Step                                    Measured (s)  Estimate (min)
======================================  ============  ====================
installs (apt)                          6             4, with the builds
virtual environment, pip and pytest     47            3
make layout NAME=prims                  1             in the installs
make ringcheck NAME=prims               under 1       in the installs
signoff run signoff/prims.toml          61            5
signoff run signoff/dac6.toml           1             18
signoff run signoff/tuneslice.toml      2             22
total                                   118           52
======================================  ============  ====================

pytest takes 20 s of its step, 16 s of it in the two ngspice runs of the
pair bench test, which each load the kit's combined model library. The prims
run holds 120 mismatch simulations for its three sigma rows and one planted
fault, which rebuilds the layouts in a copy of the project. The dac6 and
tuneslice runs have no layout or bench yet, so their times will grow with
steps 4 to 7 of the order of work.
