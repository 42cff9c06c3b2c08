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
commit 8fa24e0, with an empty HOME, limited to two cores with
``taskset -c 0,1``. The clone had no sibling lock folder, so the lock check
of each signoff run was not applicable there; in the working tree it passes
in under a second. The plan's estimate is given beside each step where the
plan has one.

======================================  ============  ====================
Step                                    Measured (s)  Estimate (min)
======================================  ============  ====================
installs (apt)                          3             4, with the builds
virtual environment, pip and pytest     13            3
make layout NAME=prims                  1             in the installs
signoff run signoff/prims.toml          16            5
signoff run signoff/dac6.toml           under 1       18
signoff run signoff/tuneslice.toml      1             22
total                                   34            52
======================================  ============  ====================

The pip step downloads klayout, numpy and pytest into a new virtual
environment, and pytest itself takes under 1 s of it. The prims run holds
80 mismatch simulations for its two sigma rows. The dac6 and
tuneslice runs have no layout or bench yet, so their times will grow with
steps 4 to 7 of the order of work.
