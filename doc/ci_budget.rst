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
commit b14d036 beside the shared folder, with an empty HOME, limited to two
cores with ``taskset -c 0,1``. It ended with status 0 after 193 s. The
plan's estimate is given beside each step where the plan has one.

======================================  ============  ====================
Step                                    Measured (s)  Estimate (min)
======================================  ============  ====================
installs (apt)                          4             4, with the builds
virtual environment, pip and pytest     88            3
make layout NAME=prims                  2             in the installs
make ringcheck NAME=prims               under 1       in the installs
make stress NAME=prims                  1             in the installs
signoff run signoff/prims.toml          96            5
signoff run signoff/dac6.toml           2             18
signoff run signoff/tuneslice.toml      under 1       22
total                                   193           52
======================================  ============  ====================

pytest takes 38 s of its step for 490 tests. pip now also installs pygmid,
scipy and matplotlib for the sizing study. The ngspice runs of the older
tests load only the kit's transistor models and parameter files, not the
whole combined library, which takes about 0.2 s a run instead of about 7 s.
The sizing tests load the whole library in four short runs (a reduced
table sweep of two decks and two second simulations) and read committed
sweep fixtures otherwise. The study itself, ``make sizing``, is not part of CI. The
prims run holds 120 mismatch simulations for its three sigma rows, the
extraction of the abutment cell with its 192 placements, and three planted
faults, each of which rebuilds the layouts in a copy of the project. The
dac6 and tuneslice runs have no layout or bench yet, so their times will
grow with steps 4 to 7 of the order of work.
