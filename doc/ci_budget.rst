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
commit 4e451ae beside the shared folder, with an empty HOME, limited to two
cores with ``taskset -c 0,1``. It ended with status 0 after 1082 s. Other
simulations ran on the machine's remaining six cores at the same time. The
plan's estimate is given beside each step where the plan has one.

==============================================  ============  ====================
Step                                            Measured (s)  Estimate (min)
==============================================  ============  ====================
installs (apt)                                  1             4, with the builds
virtual environment, pip and pytest             88            3
make layout, ringcheck and stress, prims        2             in the installs
make layout, ringcheck and stress, dac6,        13            in the installs
with the d_cosim library
signoff run signoff/prims.toml                  355           5
signoff run signoff/dac6.toml                   623           18
signoff run signoff/tuneslice.toml              0             22
total                                           1082          52
==============================================  ============  ====================

pytest takes 65 s of its step for 879 tests. Of these, tests/test_cosim.py
builds the d_cosim library with the project's make rule (about 7 s) and
runs the co-simulated static deck on dac6 beside the DC-sweep deck (about
25 s). pip also installs pygmid, scipy and matplotlib for the sizing study.
The ngspice runs of the older tests load only the kit's transistor models
and parameter files, not the whole combined library, which takes about 0.2 s
a run instead of about 7 s. The sizing tests load the whole library in four
short runs (a reduced table sweep of two decks and two second simulations)
and read committed sweep fixtures otherwise, and the dac6 tests load it
three times.

The prims run holds 240 mismatch simulations for its six sigma rows, the
extraction of the abutment cell with its 192 placements and of the two
source arrays, and three planted faults, each of which rebuilds the layouts
in a copy of the project. Its spec check took 337 s of the 355 s. Most of
that is the array bench, whose 45 runs each read the extracted netlist of
array_p with its 51,000 resistors, about 5.5 s a run on one core.

The dac6 run simulates the schematic only, because the DAC has no signed-off
layout yet: the static bench at five corners and over 40 samples (45 runs),
the compliance and settle benches at five corners. Its spec check took
608 s. The static bench steps all 64 codes through the decoder under
d_cosim, a transient of 3.2 us. One such run, ``signoff sim
signoff/dac6.toml static --corner tt --samples 0`` under ``taskset -c 7`` on
the clean clone of commit 4e451ae, took 19.7 s, of which ngspice took about
13 s. The DC sweep that it replaced took 1.7 s. The tuneslice run has no
layout or bench yet.

3. Estimate for the extracted dac6
----------------------------------

The dac6 sign-off on its extracted netlist comes with the DAC layout. Its
time was estimated from one run of the same static deck at tt in which the
schematic array was replaced by the extracted netlist of array_p from the
prims sign-off (the same cell and ports), on one core. The transient reached
104 ns in 154 s, code 2 of 64, and was stopped there. At that rate one run
takes about 70 minutes, and the 45 static runs of the sign-off about 26
hours on two cores, far over the 60-minute limit, before the compliance and
settle benches and the four faults are counted. The same run with KLU in
place of the default solver was slower (18 ns in 218 s). The static bench on
the extracted block therefore needs far fewer time points or a smaller
extracted network, and the plan's 18 minutes for dac6 holds only when a
run on the extracted block takes under about 35 s on one core.

4. Runs outside CI
------------------

Two runs are not part of CI. ``make sizing`` took 4 min 37 s on six cores
(``taskset -c 2-7``) from a clean clone of commit 2f3996a. ``make mc-long
RUNS=400`` took 1 min 47 s on six cores from a clean clone of commit
ed052a2, before dac6 had a generator. ``make mc NAME=dac6 RUNS=40 SEED=7``
took 226 s on six cores from a clean clone of commit 4e451ae, and ``make
bench NAME=dac6 CORNER=c VDD=1.08`` 143 s to 204 s at each of the five
corners.
