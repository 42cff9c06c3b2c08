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
commit a1aa9fe beside the shared folder, with an empty HOME, limited to two
cores with ``taskset -c 4,5``. It ended with status 0 after 1596 s. Another
CI run and a study ran on the machine's other cores at the same time. The
plan's estimate is given beside each step where the plan has one.

==============================================  ============  ====================
Step                                            Measured (s)  Estimate (min)
==============================================  ============  ====================
installs (apt)                                  4             4, with the builds
virtual environment, pip and pytest             143           3
make layout, ringcheck and stress, prims        2             in the installs
make layout, ringcheck and stress, dac6,        9             in the installs
with the d_cosim library
signoff run signoff/prims.toml                  329           5
signoff run signoff/dac6.toml                   1109          18
signoff run signoff/tuneslice.toml              0             22
total                                           1596          52
==============================================  ============  ====================

pytest takes 113 s of its step for 1094 tests. Of the loop study's
(tests/test_cmloop.py, test_sizing_loop.py, test_scaledloop.py and
test_loopstudy.py) only one runs ngspice, the fast path's gain by hand
against Tian's at one point (two runs, about 10 s). Of these, tests/test_cosim.py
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
in a copy of the project. In the run of commit 3818372 its spec check took
358 s of the 379 s. Most of
that is the array bench, whose 45 runs each read the extracted netlist of
array_p with its 51,000 resistors, about 5.5 s a run on one core.

3. The extracted dac6
---------------------

In the run of commit 3818372 (1495 s in all) the dac6 run checked the
wired block in DRC (9 s), LVS (4 s) and extraction (3 s), simulated its
C-extracted netlist and planted two faults. Its spec check took 809 s: the static bench at five corners and over 40 samples (45
runs), the compliance and settle benches at five corners. The start and end
times of each run folder give the time of one run, with two running at a
time on the two cores, as listed below.

==================  ======  ================  =====================
Bench               Runs    One run (s)       Transient
==================  ======  ================  =====================
static              45      33 on average,    64 codes of 150 ns,
                            40 at most        9.6 us
settle              5       18 to 19          20 us
compliance          5       1 to 2            DC sweep
==================  ======  ================  =====================

The faults took 170 s in that run, most of it the static bench at the
five corners on the layout with segment u4 at half W. With the four entries
of binary_drain_via_removed and unary_gate_short they took 330 s in the run
of commit a1aa9fe, whose spec check took 778 s. The RC extraction would not fit: its
DC sweep of the 64 codes alone took 305 s at tt on one core (bias DAC
datasheet, section 8), and a co-simulated static run on it about 70 minutes
(the estimate of the decoder issue, from 104 ns of the transient reached in
154 s on the RC-extracted array_p).

4. Runs outside CI
------------------

Some runs are not part of CI. ``make sizing`` took 4 min 37 s on six cores
(``taskset -c 2-7``) from a clean clone of commit 2f3996a. ``make mc-long
RUNS=400`` took 1 min 47 s on six cores from a clean clone of commit
ed052a2, before dac6 had a generator. On a clean clone of commit a98c904
its dac6 part, 405 static runs on the C-extracted block, took 37 minutes
on six cores (``taskset -c 0-5``), beside other runs on the other two. ``make mc NAME=dac6 RUNS=40 SEED=7``
took 226 s on six cores from a clean clone of commit 4e451ae, and ``make
bench NAME=dac6 CORNER=c VDD=1.08`` 143 s to 204 s at each of the five
corners.
The schematic runs of the bias DAC datasheet, section 9, took 56 s on six
cores from a clean clone of commit 3818372, and on the same clone the RC
extraction of dac6 took 17 s and its DC sweep 305 s on one core. ``make loop``, the common-mode loop study,
took 47 min on six cores (``taskset -c 0-5``, beside other runs on the
other two) in a checkout of commit a98c904 without uncommitted changes,
with eleven attempts at ten points, steps and hd3 of each candidate's last
loop and 320 mismatch samples; it is not part of CI.
