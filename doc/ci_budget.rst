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
commit ed052a2 beside the shared folder, with an empty HOME, limited to two
cores with ``taskset -c 0,1``. It ended with status 0 after 139 s. The
plan's estimate is given beside each step where the plan has one.

======================================  ============  ====================
Step                                    Measured (s)  Estimate (min)
======================================  ============  ====================
installs (apt)                          4             4, with the builds
virtual environment, pip and pytest     61            3
make layout NAME=prims                  1             in the installs
make ringcheck NAME=prims               under 1       in the installs
make stress NAME=prims                  1             in the installs
signoff run signoff/prims.toml          70            5
signoff run signoff/dac6.toml           1             18
signoff run signoff/tuneslice.toml      1             22
total                                   139           52
======================================  ============  ====================

pytest takes 28 s of its step for 516 tests. pip also installs pygmid,
scipy and matplotlib for the sizing study. The ngspice runs of the older
tests load only the kit's transistor models and parameter files, not the
whole combined library, which takes about 0.2 s a run instead of about 7 s.
The sizing tests load the whole library in four short runs (a reduced
table sweep of two decks and two second simulations) and read committed
sweep fixtures otherwise. The prims run holds 200 mismatch simulations for
its five sigma rows, the extraction of the abutment cell with its 192
placements, and three planted faults, each of which rebuilds the layouts in
a copy of the project. The dac6 and tuneslice runs have no layout or bench
yet, so their times will grow with steps 4 to 7 of the order of work.

Two runs are not part of CI. ``make sizing`` took 5 min 23 s on six cores
(``taskset -c 2-7``) from a clean clone of commit 5cbff9f. ``make mc-long
RUNS=400`` took 1 min 47 s on six cores from a clean clone of commit
ed052a2.
