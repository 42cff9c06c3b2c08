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
commit d7519dd beside the shared folder, with an empty HOME, limited to two
cores with ``taskset -c 0,1``. It ended with status 0 after 516 s. The
plan's estimate is given beside each step where the plan has one.

==============================================  ============  ====================
Step                                            Measured (s)  Estimate (min)
==============================================  ============  ====================
installs (apt)                                  2             4, with the builds
virtual environment, pip and pytest             60            3
make layout, ringcheck and stress, prims        2             in the installs
make layout, ringcheck and stress, dac6         1             in the installs
signoff run signoff/prims.toml                  360           5
signoff run signoff/dac6.toml                   90            18
signoff run signoff/tuneslice.toml              1             22
total                                           516           52
==============================================  ============  ====================

pytest takes 34 s of its step for 835 tests. pip also installs pygmid,
scipy and matplotlib for the sizing study. The ngspice runs of the older
tests load only the kit's transistor models and parameter files, not the
whole combined library, which takes about 0.2 s a run instead of about 7 s.
The sizing tests load the whole library in four short runs (a reduced
table sweep of two decks and two second simulations) and read committed
sweep fixtures otherwise, and the dac6 netlist test loads it once.

The prims run holds 240 mismatch simulations for its six sigma rows, the
extraction of the abutment cell with its 192 placements and of the two
source arrays, and three planted faults, each of which rebuilds the layouts
in a copy of the project. Its spec check took 343 s of the 360 s. Most of
that is the array bench, whose 45 runs each read the extracted netlist of
array_p with its 51,000 resistors, about 5.5 s a run on one core.

The dac6 run simulates the schematic only, because the DAC has no signed-off
layout yet: the static bench at five corners and over 40 samples (45 runs),
the compliance and settle benches at five corners. Its spec check took
90 s. Its time on the extracted netlist, with the four planted faults,
comes with the DAC layout. The tuneslice run has no layout or bench yet.

Two runs are not part of CI. ``make sizing`` took 4 min 37 s on six cores
(``taskset -c 2-7``) from a clean clone of commit 2f3996a. ``make mc-long
RUNS=400`` took 1 min 47 s on six cores from a clean clone of commit
ed052a2, before dac6 had a generator.
