.. ============================================================================
.. dac6.rst    Datasheet of the six-bit bias DAC
.. ============================================================================

dac6, the six-bit bias DAC
==========================

1. Design
---------

dac6 sources a current of 0 to 63 LSB from vdd into iout, with an LSB of
250 nA (15.75 uA at full scale). The code is split into three unary MSBs,
seven segments of eight units selected by the thermometer lines t1 to t7,
and three binary LSBs, segments of four, two and one unit selected by b2,
b1 and b0. Each unit current comes from a pfet_01v8_lvt source on vbp. A
segment's sources drain into one cascode on vcasc, with one finger a unit,
and a switch pair of one finger a unit steers the segment's current to iout
or to the dump node, which is tied to vss inside the block. Each input line
drives a local inverter, so the switch to iout is driven by the complement
and the switch to the dump node by the line itself.

The reference current iref is sunk into an nfet_01v8 diode and mirrored 1:1
into a diode-connected replica of four unit stacks, which sets vbp, and at a
quarter into a diode-connected pfet_01v8_lvt that sets vcasc. vcasc follows
the corner, from 0.15 V at ss -40 C to 0.46 V at ff 85 C in the sizing
study, because no fixed value serves every corner. The replica's sources
are single fingers on islands of their own, like the units of the array, so
they see the same diffusion stress.

All sizes come from blocks/sizing.toml, which the sizing study writes. The
generator blocks/dac6.py writes the netlist build/dac6.spice from the same
calls that draw the cells. In this release the cells are drawn and placed
but not wired to each other, so the layout is not signed off, and every
figure of this datasheet is of the schematic netlist.

2. Pins
-------

The pins are listed below in the order of the subcircuit.

==========  ==========  ======================================================
Pin         Direction   Meaning
==========  ==========  ======================================================
vdd         supply      1.08 V to 1.32 V; every figure here is at 1.08 V
vss         supply      ground, and the dump node of the switches
iref        input       reference current sunk into the nfet_01v8 diode, 1 uA
t1 to t7    input       thermometer lines of the three MSBs, high for on
b0 to b2    input       binary lines of the three LSBs, high for on
iout        output      DAC current, for iout between 0.3 V and vdd - 0.3 V
==========  ==========  ======================================================

3. Devices
----------

The devices are listed below. W and L are those of one finger, in um.

==================  =============  ====  =====  ===========================
Device              Model          W     L      Fingers
==================  =============  ====  =====  ===========================
unit source         pfet_01v8_lvt  4     12     one a unit, 100 sites
cascode             pfet_01v8_lvt  8     1      one a unit of its segment
switch              pfet_01v8_lvt  1     0.35   one a unit, to iout and to
                                                the dump node
iref diode, copy    nfet_01v8      1     4      4 and 4, one mirror
vcasc copy          nfet_01v8      1     4      1
vcasc diode         pfet_01v8_lvt  0.84  8      1
replica             as the unit                 4 sources, with a cascode
                                                and a switch pair of 4
inverter            pfet_01v8_lvt  1     0.35   1
                    nfet_01v8      0.42  0.15   1
==================  =============  ====  =====  ===========================

The inverters are not sized by the study. Each drives at most eight switch
gates of 1/0.35, about 25 fF, so minimum-length devices are used.

4. Source array
---------------

The unit sources are one source_array at bits (3, 3) inside an nwell_tap
guard ring, drawn as the cell array_p of the primitives' sign-off (roadbed
primitives, sections 8 and 13). Its 8 by 8 inner sites hold the 63 units
and a spare, and a ring of dummy units makes it 10 by 10. The site of row i
and column j belongs to the unary segment given by i XOR j, so every inner
row and column holds one unit of each unary segment, and the anti-diagonal
holds b2, b1, b0 and the spare. Every segment of two or more units has its
centroid at the array centre, and b0 lies half a site pitch from it in x
and in y. Every unit has sa = sb = 0.29 um, so the stress check finds a
spread of 0 % over the segments. On the extracted netlist of array_p, with
its drains held equal, no segment's current differs from its share of the
total by more than 0.0064 % at any corner (roadbed primitives, section 14),
so the array's wiring adds no DNL that the rows could see. The ringed array
is 16770 um2 in the
prims sign-off inside ``bash .ci/run`` on a clean clone of commit f1086dc,
against the 20000 um2 stretch row of the whole DAC.

5. Benches
----------

Each bench holds iout at vdd/2 through a 0 V source, except where it sweeps
it, and feeds iref from an ideal 1 uA source. The benches are listed below
with the figures that they print.

==========  ================================================  ======================
Bench       Method                                            Figures
==========  ================================================  ======================
static      a counter and the thermometer decoder run under   dnl_max_lsb,
            d_cosim and step the code from 0 to 63, 50 ns a   inl_max_lsb,
            code, through bridges with 1 ns edges; transient  monotonic, dnl_ok,
            with method=gear; the current is sampled 1 ns     inl_ok, lsb_na,
            before each clock edge; code 32 is solved again   code_settle_ns
            from its own operating point and must agree
            within 0.01 LSB
compliance  code 63, iout swept from 0.3 V to vdd - 0.3 V in  iout_dev_pct
            10 mV steps, worst deviation from the current at
            vdd/2
settle      the code runs 31, 32, 0, 63, with 1 ns edges;     settle_ns
            transient with method=gear; the last exit from
            the 1 LSB band after the steps 31 to 32 and
            0 to 63, with 1 us of observation after it; at
            the end of every held code the transient must
            agree with that code's operating point within
            0.01 LSB
==========  ================================================  ======================

The figures are computed by the benches' post scripts (python -m
roadbed.benchpost), not in ngspice. The LSB is taken from the end points,
(I(63) - I(0)) / 63. DNL of a code is its step over the LSB minus 1, and
INL its distance from the end-point line. A step counts as rising only when
it is above monotonic_step_lsb (0.1 LSB), because a dead unit still adds a
few pA. The limits come from the corner parameters of the configuration.
Every bench fails, printing no figure, when vbp or vcasc leaves 0 V to vdd
at any point or the LSB is more than 20 % off 250 nA. With the default
trapezoidal method the output rings from one time point to the next after a
large code step, so the transient benches run with gear and check a held
code against an operating point.

The static bench drives the DAC from the decoder of rtl/thermometer_decoder.v,
compiled by Verilator with a code counter (benches/code_sweep.v) into
build/cosim/code_sweep.so by ``make cosim``, which ``make layout NAME=dac6``
runs first. The counter's code and the ten lines at the DAC's pins go back
out through bridges, and at every sample the post compares the code with
the step number and each line with the numpy model of the decoder
(roadbed/decoder.py). A mismatch fails the bench with the code and line
named, and gives no DNL. The same check fails when a line sits between the
rails at a sample. Each code must leave the 0.01 LSB band around its sampled
current within the first half of its hold; the worst such time over the 64
codes is code_settle_ns, about 8 ns at tt, so the 50 ns hold is long
enough and no longer than the observation needs.

The probe of the plan had found the binary lines reaching its sum in an
unexpected order. The Verilator shim of ngspice's d_cosim hands out each
vector port from its top bit down, as its source (verilator_shim.cpp among
ngspice's scripts) loops from the top bit to the bottom one. A run with an
output port declared [7:1] gave its lines shifted by one bit, so a vector
whose low index is not 0 is read from the wrong bits. The counter's ports are therefore scalars, or vectors that end
at bit 0, listed in the deck from the top bit down. tests/test_cosim.py runs
the deck on an ideal weighted-sum DAC with the binary lines wired as the
probe wired them, and the post fails at code 1 naming line b2.

6. Figures at the corners
-------------------------

The figures below were printed by ``make bench NAME=dac6 CORNER=c VDD=1.08``
for each of the five corners, each on a clean clone of commit 4e451ae, with
the static bench under d_cosim. The corners are those of signoff/dac6.toml,
and ss_cold and ff_hot are the crossings. Every figure is of the schematic,
with no mismatch.

=========  ========  ========  =========  ===========  ===============  =========
Corner     DNL max   INL max   Monotonic  LSB (nA)     Compliance (%)   Settle
           (LSB)     (LSB)                                              (ns)
=========  ========  ========  =========  ===========  ===============  =========
tt         0.0114    0.0101    yes        246.63       0.63             3.37
ss         0.0096    0.0086    yes        247.26       0.92             3.80
ff         0.0158    0.0138    yes        245.16       0.37             2.68
ss_cold    0.0157    0.0137    yes        241.24       0.27             3.24
ff_hot     0.0103    0.0093    yes        250.25       1.25             4.79
limit      0.5       1.0       yes        250 +- 20 %  2                1000
=========  ========  ========  =========  ===========  ===============  =========

Every row of the specification is met at every corner. Compliance is worst
at ff_hot, as the sizing study found for one unit (1.28 % there). The LSB
lies between 3.5 % under 250 nA (ss_cold) and 0.1 % over it (ff_hot).

The previous release decoded the code with bench sources and swept it as
a DC sweep. Its figures, from the same command on clean clones of commit
f1086dc, are compared with the co-simulated ones below.

=========  ==================  ==================  ==================  ==================  ==============
Corner     DNL max, DC sweep   DNL max, d_cosim    INL max, DC sweep   INL max, d_cosim    code_settle_ns
           (LSB)               (LSB)               (LSB)               (LSB)
=========  ==================  ==================  ==================  ==================  ==============
tt         0.0114              0.0114              0.0099              0.0101              8.13
ss         0.0096              0.0096              0.0084              0.0086              8.95
ff         0.0157              0.0158              0.0137              0.0138              7.07
ss_cold    0.0157              0.0157              0.0137              0.0137              7.84
ff_hot     0.0102              0.0103              0.0089              0.0093              9.66
=========  ==================  ==================  ==================  ==================  ==============

No figure moves by more than 0.0004 LSB. At tt the 64 code currents of the
two benches differ by at most 0.0029 LSB (code 63). That comparison took
the tt run folder of the bench above and ran the DC-sweep deck
(tests/cases/dac6_dc_sweep.sp) on its netlist and models. tests/test_cosim.py repeats that comparison in ``make
test`` and holds every code current, DNL and INL within 0.01 LSB.

7. Mismatch
-----------

``make mc NAME=dac6 RUNS=40 SEED=7`` on a clean clone of commit 4e451ae
ran the co-simulated static bench at the five corners and over 40 samples
of the kit's mismatch models at tt, 27 C and 1.08 V (seeds 70001 to 70040),
and ended with the yield line below.

::

    yield: 40 of 40 samples meet DNL, 40 of 40 meet INL, 40 of 40 are monotonic, at vdd 1.08 V (tt, seeds 70001 to 70040)

The spread of the samples' figures is given below, as signoff printed it for
the same run.

==================  ==========  ==========  ===========
Figure              Least       Greatest    Sigma
==================  ==========  ==========  ===========
DNL max (LSB)       0.0283      0.1349      0.0292
INL max (LSB)       0.0341      0.1283      0.0232
LSB (nA)            238.97      259.47      5.35
code_settle_ns      7.96        8.34        0.08
==================  ==========  ==========  ===========

Each ``make bench`` run of section 6 also ran the static bench over 40
samples at its own corner, with signoff's seeds 1 to 40, because the static
rows carry samples. At every corner all 40 samples met DNL and INL and were
monotonic. The largest DNL among them was 0.1731 LSB and the largest INL
0.1724 LSB, both at ss_cold. One ss_cold sample took 15.5 ns to settle to
0.01 LSB, against 25 ns allowed by the hold.

The major carries (codes 8, 16, ... 56) each compare one unary segment with
the seven binary units, so their DNL has a sigma of sqrt(15) sigma_u. With
the sizing study's unit-to-unit sigma of 1.34 % for the 4/12 source this is
0.052 LSB. ``python -m roadbed.dacplot`` on the folder of the Monte Carlo
above printed a sigma of 0.0445 LSB over its 280 carries, 14 % under the
estimate, which is within what 40 samples resolve. The same command drew
the plot below, of DNL and INL over code at tt without mismatch and for the
worst sample (70037), the one whose DNL or INL comes nearest its limit. The
DNL of that sample repeats every eight codes, the pattern of the binary
segments' errors.

.. image:: dac6_linearity.png

doc/dac6_linearity.png is written by that command and committed with it:
``python -m roadbed.dacplot build/signoff/dac6.sim.static/spec/static
doc/dac6_linearity.png`` after ``make mc NAME=dac6 RUNS=40 SEED=7``, on the
clean clone of commit 4e451ae.

8. Limits of this release
-------------------------

The cells of dac6 are drawn and placed, but not wired to each other, so
build/dac6.gds is not a layout of the netlist and signoff/dac6.toml lists
none. Every row is therefore unmet on the extracted netlist and stands on
signoff/pending with its schematic figure, and a miss on the schematic ends
the sign-off in SIGNOFF FAIL. The wiring of the switch rows, the replicas and
the rings, the area row and the four planted faults of the DAC come with
its layout. The LSB's
systematic offset from 250 nA and its sigma over the samples (2.2 %) are
gain errors, which the rows do not bound beyond the bias check's 20 %.
