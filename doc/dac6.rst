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
generator blocks/dac6.py draws the whole block, wired and pinned, and writes
the netlist build/dac6.spice from the same calls. The block is signed off
by ``signoff run signoff/dac6.toml`` on its C-extracted netlist at five
corners and over 40 mismatch samples (sections 9 and 10).

2. Pins
-------

The pins are listed below in the order of the subcircuit. Each is a pin
shape with its label on metal in the top cell, at the block edge given.

==========  ==========  =====  ======  ================================================
Pin         Direction   Layer  Edge    Meaning
==========  ==========  =====  ======  ================================================
vdd         supply      met4   bottom  1.08 V to 1.32 V; every figure here is at 1.08 V
vss         supply      met4   bottom  ground, and the dump node of the switches
iref        input       met3   top     reference current sunk into the nfet_01v8
                                       diode, 1 uA
t1 to t7    input       met3   bottom  thermometer lines of the three MSBs, high for on
b0 to b2    input       met3   bottom  binary lines of the three LSBs, high for on
iout        output      met2   right   DAC current, for iout between 0.3 V and
                                       vdd - 0.3 V
==========  ==========  =====  ======  ================================================

The vdd and vss pins sit at the foot of their met4 spines, at the left of
the block; the ten line pins sit under their segment columns (section 5).

3. Operating conditions
-----------------------

The block is specified and signed off at the conditions below. Every
figure of this datasheet was taken at them.

=====================  ===========================================================
Condition              Value
=====================  ===========================================================
vdd                    1.08 V, the low end of the 1.08 V to 1.32 V supply range
temperature            -40 C to 85 C
process corners        tt 27 C, ss 85 C, ff -40 C, ss -40 C (ss_cold),
                       ff 85 C (ff_hot)
iref                   1 uA sunk into the iref pin from an ideal source
iout                   held at vdd/2, and from 0.3 V to vdd - 0.3 V for compliance
t1 to t7, b0 to b2     0 V or vdd, 1 ns edges, thermometer-coded by the decoder
=====================  ===========================================================

No figure was taken above 1.08 V, because the specification's corners all
sit there and its headroom is least there.

4. Devices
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

5. Layout
---------

The picture below is of build/dac6.gds, drawn by ``make picture NAME=dac6``
(roadbed/picture.py) after ``make layout NAME=dac6`` at commit 3818372; the
file doc/dac6_layout.png is written by that command and committed with it.

.. image:: dac6_layout.png

The floorplan is packed around the source array, in three bands:

* **Array.** One source_array of the sized unit at bits (3, 3), 10 by 10
  sites with its ring of dummy units, inside an nwell_tap guard ring. Its
  ten drain buses and its source bus run on met3 at its right; its gate
  bus runs over the dummy column at its left.
* **Segment columns, below the array.** One column a segment, from the
  left b0, b1, b2, u1 to u7, each no wider than its share of the array's
  width: from the top its cascode, the output switch, the dump switch and
  the inverter's PMOS, all in one n-well; under all ten columns the ten
  inverter NMOS devices share one row inside a psub_tap ring. Three met3
  tracks a column carry the segment's drain, the cascode's drain and the
  complement line. u7 lies under the drain buses and takes the lowest
  track of the drain channel between the array and the columns, so that
  every segment's drain wire runs over one met4 track of equal length in
  that channel.
* **Bias, above the array.** The vcasc diode, the replica's four units in
  two rows of two with its cascode and switch pair of four, and beside
  them the iref mirror with the vcasc copy over its left end, inside a
  psub_tap ring. Three met4 lines run over these rows, vss at the bottom,
  vcasc and vbp at the top, so that vbp runs along the top edge of the
  block, away from the ten input lines at the bottom.

Three met4 spines at the left, vcasc outermost, then vss, then vdd, join
the bands. The met4 lines vbp and vcasc carry text labels without pins, so
that the extraction names the two bias nets, which every bench reads, even
where LVS cannot match the block's nets (section 11). The picture shows no
text, and the labels change nothing else. The block is 146.98 by 172.30 um, 25,324 um2, as
``signoff run signoff/dac6.toml`` printed it (dac6.area_um2) inside
``bash .ci/run`` on a clean clone of commit 3818372. The stretch row of
20,000 um2 is missed by 27 %. ``python studies/dac6_area.py`` at commit
3818372 printed what takes the area, given below.

===================================================================  =======  ======
Part                                                                 um2      Share
===================================================================  =======  ======
unit sites, 64 of the 10 by 10 grid                                  9,616    38.0 %
dummy sites, 36 of the grid                                          5,409    21.4 %
drain and source buses of the array                                  1,152    4.5 %
nwell_tap ring of the array                                          592      2.3 %
segment columns below the array, with the inverter NMOS row, its     5,828    23.0 %
ring and the drain channel
bias above the array: replica, vcasc diode, iref mirror in its       2,211    8.7 %
ring, bias lines
spines at the left and the margin at the right of the array          514      2.0 %
===================================================================  =======  ======

The unit sites alone take 38 %, and the array with its dummies, buses and
ring 66 %. The ring of dummy units, which the matching rules of roadbed
architecture, section 2.5, ask for, costs more than the whole bias band.

The same study built the block again with each source unit of the sizing
datasheet's table of attempts (Sizing study, section 2), every other size
kept. The areas it printed are given below, beside each unit's worst
compliance over the five corners from that table and its margin to the
specification's 2 % limit and to the study's 1.5 % design goal.

=======  =============  ====================  ==========  ==========  =============================
Unit     Block (um2)    Compliance (ff_hot)   Margin to   Margin to   Note
                                              2 %         1.5 %
=======  =============  ====================  ==========  ==========  =============================
4/8      not placed     0.92 %                1.08 %      0.58 %      the columns need 126.17 um,
                                                                      24.77 um more than the array
3/12     23,560         1.81 %                0.19 %      -0.31 %
4/12     25,324         1.28 %                0.72 %      0.22 %      chosen
3/16     29,728         2.48 %                -0.48 %     -0.98 %
5/10     not placed     0.85 %                1.15 %      0.65 %      the columns need 126.17 um,
                                                                      4.77 um more than the array
4/16     31,953         1.71 %                0.29 %      -0.21 %
6/12     28,851         0.72 %                1.28 %      0.78 %
5/16     34,178         1.29 %                0.71 %      0.21 %
7/14     34,463         0.63 %                1.37 %      0.87 %
8/16     40,855         0.63 %                1.37 %      0.87 %
=======  =============  ====================  ==========  ==========  =============================

No unit brings the block under 20,000 um2. The only smaller one, 3/12, gives
23,560 um2 and misses the 1.5 % compliance goal. The two short units give an
array narrower than the ten segment columns, which this floorplan does not
allow; they would need the columns in two tiers. The 6/12 block passed DRC
and LVS in a scratch run (``signoff run --only drc,lvs`` on a copy of the
configuration pointing at the 6/12 GDS), the only other unit whose layout
was checked.

6. Source array
---------------

The site of row i and column j of the 8 by 8 inner grid belongs to the
unary segment given by i XOR j, so every inner row and column holds one
unit of each unary segment, and the anti-diagonal holds b2, b1, b0 and the
spare. Every segment of two or more units has its centroid at the array
centre, and b0 lies half a site pitch from it in x and in y. Every unit has
sa = sb = 0.29 um. The same array is drawn as array_p in the primitives'
sign-off, whose unit is now read from blocks/sizing.toml as dac6 reads it;
on its RC-extracted netlist, with its drains held equal, no segment's
current differs from its share of the total by more than 0.0064 % at any
corner (roadbed primitives, section 14).

The stress check (``make stress NAME=dac6``) holds three matched groups:
the array's own, the units of the array together with the four units of the
vbp replica (dac6.match1), and the iref mirror. It found a spread of 0 in
each inside ``bash .ci/run`` on a clean clone of commit 3818372. The
cascodes and switches set no current, so they form no matched group; their
finger counts of 1 to 8 give them unequal sa and sb (section 8). The ring
check (``make ringcheck NAME=dac6``) found the array's nwell_tap ring and
the two psub_tap rings closed in the same run.

7. Benches
----------

Each bench holds iout at vdd/2 through a 0 V source, except where it sweeps
it, and feeds iref from an ideal 1 uA source. The benches are listed below
with the figures that they print.

==========  ================================================  ======================
Bench       Method                                            Figures
==========  ================================================  ======================
static      a counter and the thermometer decoder run under   dnl_max_lsb,
            d_cosim and step the code from 0 to 63, 150       inl_max_lsb,
            ns a code, through bridges with 1 ns edges;       monotonic, dnl_ok,
            transient with method=gear; the current is        inl_ok, lsb_na,
            sampled 1 ns before each clock edge; code 32 is   code_settle_ns
            solved again from its own operating point and
            must agree within 0.01 LSB
compliance  code 63, iout swept from 0.3 V to vdd - 0.3 V in  iout_dev_pct
            10 mV steps, worst deviation from the current at
            vdd/2
settle      the code runs 31, 32, 0, 63, held 2, 3, 3 and     settle_ns
            12 us, with 1 ns edges; transient with
            method=gear; the last exit from the 1 LSB band
            after the steps 31 to 32 and 0 to 63, with 1 us
            of observation after it; at the end of every
            held code the transient must agree with that
            code's operating point within 0.01 LSB
==========  ================================================  ======================

The figures are computed by the benches' post scripts (python -m
roadbed.measure.posts), not in ngspice. The LSB is taken from the end points,
(I(63) - I(0)) / 63. DNL of a code is its step over the LSB minus 1, and
INL its distance from the end-point line. A step counts as rising only when
it is above monotonic_step_lsb (0.1 LSB), because a dead unit still adds a
few pA. Every bench fails, printing no figure, when vbp or vcasc leaves 0 V
to vdd at any point or the LSB is more than 20 % off 250 nA. With the
default trapezoidal method the output rings from one time point to the next
after a large code step, so the transient benches run with gear and check a
held code against an operating point.

The static bench drives the DAC from the decoder of rtl/thermometer_decoder.v,
compiled by Verilator with a code counter (benches/code_sweep.v) into
build/cosim/code_sweep.so by ``make cosim``, which ``make layout NAME=dac6``
runs first. The counter's code and the ten lines at the DAC's pins go back
out through bridges, and at every sample the post compares the code with
the step number and each line with the numpy model of the decoder
(roadbed/measure/decoder.py). A mismatch fails the bench with the code
and line named, and gives no DNL. Each code must settle into the 0.01 LSB
band around its sampled current within the first half of its hold; the
worst such time over the 64 codes is code_settle_ns.

The Verilator shim of ngspice's d_cosim hands out each vector port from its
top bit down, so a vector whose low index is not 0 is read from the wrong
bits. The counter's ports are therefore scalars, or vectors that end at bit
0, listed in the deck from the top bit down. tests/test_cosim.py runs the
deck on an ideal weighted-sum DAC with the binary lines in the wrong order,
and the post fails at code 1 naming line b2.

**Hold of the static bench.** On the C-extracted block the 45
drain-to-drain capacitances of the array slow the last 0.01 LSB of a code
step. With the earlier 50 ns hold the static bench failed its own settling
check at tt and, at ff_hot, held code 32 lay 0.0152 LSB from its operating
point. The hold is therefore 150 ns. The slowest code settles in 56.5 ns
(ff_hot, table of section 9), under the 75 ns that the first half of the
hold allows, and the 0.01 LSB check is unchanged.

**Length of the settle run.** After the 0 to 63 step the array's gate
capacitance, about 30 pF on the replica's diode, leaves a tail on vbp. On
the extracted block at ff_hot, code 63 lay +0.0109 LSB from its operating
point 3 us after the step, against the 0.01 LSB check, and a run to 20 us
showed it dying away. Code 63 is therefore held 12 us.

8. Extraction
-------------

The block signs off with parasitics = "c", which keeps the capacitance of
every wire. The sign-off's resistance extraction keeps a resistor at every
contact: the RC netlist of dac6 holds 62,761 resistors and 1,294
capacitors, against 344 capacitors in the C netlist. The array's wiring resistance is held by the array rows of the
primitives' sign-off on the RC-extracted array_p, drawn from the same unit.

One run outside CI compared the two extractions at tt. A scratch copy of
signoff/dac6.toml set to parasitics = "rc" was extracted by ``signoff run
--only pex`` (17 s), and the DC-sweep deck of every code
(tests/cases/dac6_dc_sweep.sp) ran on each extracted netlist with the tt
models at 27 C and 1.08 V, one thread a run, on a clean clone of commit
3818372. The figures are given below.

============  ===========  ===========  ===========  ============
Extraction    DNL max      INL max      LSB (nA)     Run time
              (LSB)        (LSB)                     (one core)
============  ===========  ===========  ===========  ============
C             0.0000002    0.0000002    246.789      3.8 s
RC            0.0003       0.0004       245.628      305 s
============  ===========  ===========  ===========  ============

DNL and INL differ by less than 0.001 LSB, well under the 0.02 LSB that
would need an explanation. The RC netlist's LSB is 0.47 % lower, a gain
error from the IR drop on the source and supply wiring; vbp lies 0.21 mV
lower at code 31. The gain is not a row of the specification, and the
bias check's 20 % bound holds it.

**Diffusion lengths.** The extracted netlist carries no sa and sb, so
every finger is simulated as if it had no diffusion stress. The schematic
carries them, and the cascodes and switches of 1 to 8 fingers have unequal
ones. This is the whole difference between the schematic's DNL (0.011 LSB
at tt, section 9) and the extracted block's: the schematic static bench at
tt with every sa and sb removed from its netlist gave a DNL of 0.00001 LSB,
an INL of 0.00007 LSB and an LSB of 246.787 nA (one run, ``ngspice -b`` on
the tt folder of the schematic run of section 8 with sa and sb deleted,
then ``python -m roadbed.benchpost static``, the static post that is now
``python -m roadbed.measure.posts static``), against 246.789 nA from the
DC sweep of the C extraction. The extracted figures are therefore about
0.01 LSB more optimistic than the drawn layout; the schematic figures,
which keep the stress, stand beside them in section 8.

9. Figures at the corners
-------------------------

The extracted figures below were printed by ``signoff run
signoff/dac6.toml`` inside ``bash .ci/run`` on a clean clone of commit
3818372, and the same figures again in the same way at commits 685e203,
whose dac6 netlist and GDS are unchanged, and b79f602, whose GDS adds the
labels of vbp and vcasc. The schematic figures beside them were printed by ``signoff sim
signoff/dac6.toml static compliance settle --schematic --corner
tt,ss,ff,ss_cold,ff_hot --samples 0`` on a clean clone of the same commit,
with the same decks. Both are without mismatch, at 1.08 V.

=========  ================  ================  ===============  ================  ================  ================
Corner     DNL max (LSB)     INL max (LSB)     LSB (nA)         Compliance (%)    settle_ns         code_settle_ns
           extr. / schem.    extr. / schem.    extr. / schem.   extr. / schem.    extr. / schem.    extr. / schem.
=========  ================  ================  ===============  ================  ================  ================
tt         0.0010 / 0.0114   0.0010 / 0.0099   246.79 / 246.64  0.65 / 0.63       4.78 / 3.37       45.5 / 8.4
ss         0.0010 / 0.0096   0.0009 / 0.0084   247.39 / 247.27  0.95 / 0.92       6.22 / 3.80       49.4 / 9.2
ff         0.0010 / 0.0157   0.0010 / 0.0137   245.38 / 245.17  0.37 / 0.37       3.78 / 2.68       39.0 / 7.3
ss_cold    0.0005 / 0.0157   0.0005 / 0.0137   241.43 / 241.24  0.27 / 0.27       4.27 / 3.24       31.4 / 7.9
ff_hot     0.0015 / 0.0103   0.0015 / 0.0089   250.41 / 250.27  1.28 / 1.25       7.04 / 4.79       56.5 / 9.9
limit      0.5               1.0               250 +- 20 %      2                 1000              75
=========  ================  ================  ===============  ================  ================  ================

Every block was monotonic. Every row of the specification is met at every
corner on the extracted block. Each row's extracted figure and its margin
to the limit at each corner are given below, from the values.csv of the
run at commit 685e203, which the run at b79f602 repeated exactly.

==================  ==========  ================  ================  ================  ================  ================
Row                 Limit       tt                ss                ff                ss_cold           ff_hot
                                figure / margin   figure / margin   figure / margin   figure / margin   figure / margin
==================  ==========  ================  ================  ================  ================  ================
dnl_corners (LSB)   0.5         0.0010 / 0.4990   0.0010 / 0.4990   0.0010 / 0.4990   0.0005 / 0.4995   0.0015 / 0.4985
inl_corners (LSB)   1.0         0.0010 / 0.9990   0.0009 / 0.9991   0.0010 / 0.9990   0.0005 / 0.9995   0.0015 / 0.9985
monotonic_corners   monotonic   met               met               met               met               met
compliance (%)      2           0.65 / 1.35       0.95 / 1.05       0.37 / 1.63       0.27 / 1.73       1.28 / 0.72
settling (ns),      1000        4.78 / 995.2      6.22 / 993.8      3.78 / 996.2      4.27 / 995.7      7.04 / 993.0
stretch
==================  ==========  ================  ================  ================  ================  ================

The worst of each row, and the area, are given below.

==================  =======================  ===========  =============  ==========
Row                 Worst (extracted)        Where        Limit          Margin
==================  =======================  ===========  =============  ==========
dnl_corners         0.0015 LSB               ff_hot       0.5 LSB        0.498 LSB
inl_corners         0.0015 LSB               ff_hot       1.0 LSB        0.999 LSB
monotonic_corners   monotonic                all five     monotonic      met
compliance          1.28 %                   ff_hot       2 %            0.72 %
settling (stretch)  7.04 ns                  ff_hot       1000 ns        993 ns
area (stretch)      25,324 um2               block        20,000 um2     missed by 5,324 um2
==================  =======================  ===========  =============  ==========

Compliance is worst at ff_hot, as the sizing study found for one unit.
Extraction moves it by at most 0.03 %. The static DNL of the extracted
block is a residue of settling within the 150 ns hold (the DC sweep of the
same netlist gives 0.0000002 LSB, section 8), and its code_settle_ns is
five to six times the schematic's, because of the drain-to-drain
capacitance of the array. settle_ns, to 1 LSB, grows by about half.

10. Mismatch
------------

The same ``signoff run`` ran the static bench on the C-extracted block over
40 samples of the kit's mismatch models at tt, 27 C and 1.08 V (seeds 1 to
40). ``python -m roadbed.yieldsum build/signoff/dac6/spec/static --samples
40`` (the module is now roadbed.measure.yieldsum) on the static folder of
the run inside ``bash .ci/run`` on a clean clone of commit 685e203, whose
dac6 netlist and GDS are those of 3818372, printed the line below, and on
that of the run at b79f602 the same line.

::

    yield: 40 of 40 samples meet DNL, 40 of 40 meet INL, 40 of 40 are monotonic, at vdd 1.08 V (tt, seeds 1 to 40)

The long Monte Carlo, ``make mc-long RUNS=400`` on a clean clone of commit
a98c904, whose dac6 netlist is that of 3818372, ran the same static bench
on the C-extracted block over 400 samples at tt, 27 C and 1.08 V, with the
long run's own seed 11 (sample seeds 110001 to 110400, none shared with the
sign-off). It took 37 minutes on six cores, and its yield summary printed
the line below.

::

    yield: 400 of 400 samples meet DNL, 400 of 400 meet INL, 400 of 400 are monotonic, at vdd 1.08 V (tt, seeds 110001 to 110400)

The yield rows ask for 95 % of the samples within the DNL and INL limits and
every sample monotonic, so both runs meet them with every sample. The
spread of the samples' figures, read from the post logs of the 40-sample
runs (both gave the same figures) and of the 400-sample run, is given
below.

==================  ===============  ===============  ===============  ===============
Figure              Least            Greatest         Median           Sigma
                    40 / 400         40 / 400         40 / 400         40 / 400
==================  ===============  ===============  ===============  ===============
DNL max (LSB)       0.0372 / 0.0245  0.1947 / 0.1762  0.0796 / 0.0761  0.0295 / 0.0268
INL max (LSB)       0.0385 / 0.0277  0.1716 / 0.1572  0.0822 / 0.0797  0.0254 / 0.0277
LSB (nA)            229.55 / 226.62  255.24 / 267.09  244.06 / 246.16  6.48 / 6.01
code_settle_ns      43.99 / 42.23    48.29 / 49.54    45.76 / 45.63    1.10 / 1.08
==================  ===============  ===============  ===============  ===============

The worst of 400 samples keeps the DNL 0.32 LSB and the INL 0.84 LSB inside
their limits.

The major carries (codes 8, 16, ... 56) each compare one unary segment with
the seven binary units, so their DNL has a sigma of sqrt(15) sigma_u. With
the sizing study's unit-to-unit sigma of 1.34 % for the 4/12 source this is
0.052 LSB. ``python -m roadbed.dacplot`` (now roadbed.measure.dacplot) on
the static folder of the 40-sample run printed a sigma of 0.0512 LSB over
its 280 carries, 2 % under the estimate, and on that of the 400-sample run
0.0493 LSB over 2,800 carries, 5 % under it. The same command on the
40-sample run drew the plot below, of DNL and INL over code at tt without
mismatch and for the worst sample (25), the one whose DNL or INL comes
nearest its limit. Its DNL repeats every eight codes, the pattern of the
binary segments' errors.

.. image:: dac6_linearity.png

doc/dac6_linearity.png was written by that command after that run and
committed with it. Under the module's present name the command is
``python -m roadbed.measure.dacplot build/signoff/dac6/spec/static
doc/dac6_linearity.png --title "dac6 C-extracted, 1.08 V, end-point LSB"``.

11. Planted faults
------------------

The faults below are patches under tests/faults/ that ``signoff run``
applies to a copy of the project, rebuilds and judges. A fault is caught
when the item it names goes from pass to fail. The two faults that edit
the layout alone are entered twice, once for the check that sees the open
or the short and once for the static bench on the extracted block. The
verdicts below are those of the faults check of ``signoff run
signoff/dac6.toml`` inside ``bash .ci/run`` on a clean clone of commit
b79f602, which caught five of the six entries in 337 s on two cores.

====================  ==================================================  ==============================  ================
Entry                 Change                                              Must fail                       Verdict
====================  ==================================================  ==============================  ================
unary_w_halved        every finger of segment u4 drawn and netlisted at   spec:dnl_corners                caught
                      half W, both views
ring_opened           the left side of the array's nwell_tap ring erased  ``make ringcheck NAME=dac6``,   caught
                      in the layout only                                  "ring open"
binary_drain_via_     the via stack that joins the b2 drain rail of the   spec:monotonic_corners          caught
removed               array's top inner row, one of b2's four units, to
                      b2's drain bus, erased in the layout only
binary_drain_via_     the same patch                                      spec:dnl_corners                caught
removed_dnl
unary_gate_short      a met3 bar from t4 to t4_n in u4's column, in the   lvs                             caught
                      layout only
unary_gate_short_dnl  the same patch                                      spec:dnl_corners                not caught
====================  ==================================================  ==============================  ================

The ring_opened patch applied to a clean clone of commit 3818372 gave a
block that passed DRC and LVS (``signoff run --only drc,lvs``) while the ring
check named the open left side, so only the ring check sees it. The
binary_drain_via_removed and unary_gate_short patches each gave a block
that passed DRC and failed LVS in the same way.

The open unit leaves b2 three units, so code 4 gives no more current than
code 3. In the faults run the patched block was not monotonic at any of
the five corners, and its DNL was 1.026 to 1.028 LSB. Its INL, 0.945 LSB at
tt and ss_cold (``signoff sim signoff/dac6.toml static --samples 0`` on the
patched block), stays inside its limit.

An earlier form of the patch erased the via between b0's drain bus and its
met4 channel track. That left the b0 cascode's source on a floating net,
which the cascode drained slowly, and at ss_cold the static bench found
code 63 still moving at the end of its hold and printed no figure. A bench
that gives no figure is no catch, so the open was moved into the array,
where the segment's other units keep the cascode's source driven.

**unary_gate_short_dnl is not caught.** With t4 tied to t4_n both switches
of u4 take the same gate. Below code 32 both conduct, so iout feeds the
dump node through them and code 0 sinks current; from code 32 both are off
and the cascode's drain floats. The static bench therefore gives no DNL at
any corner: its bias check finds the end-point LSB at 309.9, 317.5 and
652.2 nA at tt, ff and ff_hot, more than 20 % off 250 nA, and its held
code 32 lies 0.22 and 0.49 LSB from its operating point at ss and ss_cold
(``signoff sim signoff/dac6.toml static --samples 0`` on the patched block
at the five corners). Every unary segment has the same switches, so the
same holds for a short in any unary column. The short is caught by LVS,
and the DNL entry stays on the pending list with this reason.

12. Not run, and limits of this release
---------------------------------------

* unary_gate_short_dnl is not caught (section 11).
* The RC extraction was run once at tt, outside CI, with the DC sweep and
  no other bench.
* Only the 4/12 and 6/12 layouts were checked in DRC and LVS.
* The extracted netlist has no sa and sb (section 8).
* No figure was taken above 1.08 V.
* The LSB's systematic offset from 250 nA and its sigma over the samples
  (2.6 % over 40, 2.4 % over 400) are gain errors, which the rows do not
  bound beyond the bias check's 20 %.
