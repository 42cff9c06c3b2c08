.. ============================================================================
.. prims.rst    Datasheet of the roadbed layout primitives
.. ============================================================================

roadbed primitives
==================

1. Description
--------------

The primitives draw SKY130 transistors and their wiring with klayout.db and
write the SPICE subcircuit of the same circuit from the same calls. Every
call returns a Cell. Transistors lie in rows of vertical fingers. Each source
and drain region carries a contact column from licon to a met1 strip, the
gate lines run above the row, and a tap row and the met2 rails run below it.
Every cell carries its own tap row, a p-tap for NMOS and an n-tap in the same
n-well for PMOS. A row may break its diffusion between two fingers, so that
dummies can stand on islands of their own. Each finger is written as one kit
device line, with no nf= and no m=.

A guard ring can be drawn around any cell. Its ring rule is written next to
the GDS, and the ring check (``make ringcheck``) holds the drawn ring to it.

Every coordinate lies on the 5 nm grid. The rule values that the drawing
uses are kept in roadbed/tech.py, each beside the name of its kit rule.

2. Devices
----------

Only the kit devices below are drawn, and the device check refuses any other
name and any size outside these limits. W is the width of one finger.

=================  ===========  ===========  =================================
Device             W (um)       L (um)       Use
=================  ===========  ===========  =================================
nfet_01v8_lvt      0.42 to 100  0.35 to 20   input pairs, replicas
pfet_01v8_lvt      0.42 to 100  0.35 to 20   loads, DAC unit sources
nfet_01v8          0.42 to 100  0.15 to 20   tail sources
=================  ===========  ===========  =================================

The 0.42 um floor is the smallest width binned in the kit's models. The
0.35 um floor of the lvt devices is the project's, for matching.

3. The cell
-----------

A Cell holds one layout and its subcircuit. Its members are listed below.

=============================  ==============================================
Member                         Meaning
=============================  ==============================================
cell.layout, cell.top          the klayout.db.Layout and its top cell
cell.ports                     port name to (layer, box), on met1 to met4
cell.subckt                    name, port order, device lines and instances
cell.write(path)               writes the GDS, making the folder, and the
                               ring rules beside it (NAME.ring.json)
cell.netlist(path)             writes the subcircuit and those it instantiates,
                               then runs the device check on the file
cell.place(child, x, y,        instantiates a child in the layout and the
mirror, nets)                  subcircuit; mirror flips it left to right, and
                               nets maps its ports to nets of the parent
cell.bbox                      bounding box in um
cell.rings                     ring rules of the cell and of the children
                               placed in it
=============================  ==============================================

A port is a metal shape, a pin shape and a text label, all in the top cell.
A child is copied into the parent once by name, and a second, different cell
of the same name is refused. A child with an empty subcircuit, such as a via
stack, adds geometry only.

4. mos
------

``mos(device, w, l, fingers=1, name=None)`` draws one transistor of
``fingers`` fingers in parallel, with the regions alternating source and
drain from the left. Its ports are listed below.

======  ======  ==========================================
Port    Layer   Net
======  ======  ==========================================
d       met2    drain rail
g       met1    gate line above the row
s       met2    source rail
b       met1    pad at the left end of the tap row
======  ======  ==========================================

5. via_stack
------------

``via_stack(bottom, top, w, h)`` draws a w by h pad on every layer from
``bottom`` to ``top`` (li, met1, met2, met3, met4) and fills each cut layer
between them with the largest centred array that fits. The margin from the
pad edge to the array is the larger end enclosure of the two layers around
the cut, taken on all sides. The margins and the smallest pad that holds one
cut are listed below.

=====  ============  ============  ==============  =================
Cut    Size (um)     Space (um)    Margin (um)     Smallest pad (um)
=====  ============  ============  ==============  =================
mcon   0.17          0.19          0.06            0.29
via    0.15          0.17          0.085           0.32
via2   0.20          0.20          0.085           0.37
via3   0.20          0.20          0.09            0.38
=====  ============  ============  ==============  =================

A 1.0 by 1.0 um stack from li to met4 holds 4 mcon, 9 via, 4 via2 and
4 via3 cuts. The stack has no port. It is signed off inside mirror_p, at
0.8 by 0.4, 1.6 by 0.4 (met2 to met4) and 0.8 by 0.8 um (li to met4).

6. mirror
---------

``mirror(device, w, l, ratio=(1, k), fingers, dummies=True)`` draws a
current mirror on one row. The reference has ``fingers * ratio[0]`` fingers
and output k has ``fingers * ratio[k]``. Fingers come in pairs that share
their drain, so every device's count must be even. The pairs are
interleaved symmetrically about the row's centre where the counts allow, so
that the reference and each output share one centroid, and linear gradients
cancel. All gates lie on one gate line, which is tied to the reference
drain. The dummy fingers at both ends have their gates on the bulk and both
diffusions on the source. Its ports are listed below.

===============  ======  ================================================
Port             Layer   Net
===============  ======  ================================================
d_ref            met2    reference drain and the gate line
d_out1, d_out2   met2    output drains, one per entry of ratio after the first
s                met2    sources and the dummies' diffusions
b                met1    bulk, the tap row and the dummies' gates
===============  ======  ================================================

Every source and drain strip runs down to the lowest rail, so the wiring of
each device is alike, and joins its own rail through one via.

7. pair
-------

``pair(device, w, l, fingers, pattern='ABBA', dummies=True)`` draws a
differential pair of two devices, A and B, of ``fingers`` fingers each. The
pattern gives the order of the units from the left, with rows separated by a
slash and the first row on top (``'ABBA/BAAB'``). Every letter is one unit of
``fingers`` divided by the number of A letters, and that count must be even,
so that a unit's drains lie between its own gates and its sources are
outermost. Neighbouring units then share only source regions. The user's
call ``pair('nfet_01v8_lvt', w=4, l=1, fingers=4, pattern='ABBA')`` gives
two fingers a unit.

Each unit has its own gate head above the row: a poly bar over its fingers,
contacted up to met1, whose strip runs to the top gate rail and joins its own
rail through one via. The drain and source strips run down to the lowest
rail below the row in the same way, so A and B have the same wiring in
drains, gates and the common source. The dummies stand on their own
diffusion islands at both row ends, one diffusion space from the active
island, with gate, source and drain tied to the bulk on the tap row. Rows of
a two-row pattern are copies of one drawing with A and B exchanged, placed
one above the other and joined by met3 buses at the right end of their
rails, so every device holds the same set of positions.

A pattern is refused, with an error that names it, when it is empty or has
an empty row, holds a letter other than A and B, has rows of unequal length,
gives A and B unequal unit counts, or puts the centroids of A and B apart.
The ports are listed below.

======  ======  ==================================================
Port    Layer   Net
======  ======  ==================================================
da      met2    drain of A, the top drain rail
db      met2    drain of B
ga      met2    gate of A, the lower gate rail above the row
gb      met2    gate of B, the upper gate rail
s       met2    common source, the lowest rail
b       met1    bulk, the tap row, the dummies and any guard ring
======  ======  ==================================================

The source rail lies between the drain rails and the gate rails of the row
below, so in a two-row pair no drain rail runs beside a gate rail.

8. guard_ring
-------------

``guard_ring(cell, kind, net='b')`` draws a closed ring around everything in
the cell and returns the same cell. The ring is a band of tap, li and met1,
with licon and mcon rows along every side, and its implant band. Kind
``psub_tap`` is a p-tap to the substrate, for NMOS. Kind ``nwell_tap`` is an
n-tap in an n-well that covers the whole cell, for PMOS, and is refused
around a cell with any diffusion outside n-well. The dimensions are listed
below.

===========================  ========  ====================================
Quantity                     Value     Origin
===========================  ========  ====================================
band width (default)         0.33 um   licon.1 + 2 li.5, as the tap rows
cell box to band             0.51 um   nsd.2 and psd.2 (0.38 um) beyond
                                       the ring's own 0.125 um implant
licon past a corner          0.12 um   licon.7, on both sides of one axis
n-well past the band         0.18 um   difftap.10 (nwell_tap only)
===========================  ========  ====================================

The ring is on ``net``, which becomes a port. When the cell already has a
met1 port of that name, a straight met1 bridge joins the port to the nearest
side of the ring that it can reach without coming within 0.14 um of other
met1, and the call is refused if there is none. Otherwise the ring's
lower-left corner becomes the port.

The call records the ring's rule: the cell, the kind, the net, the layers
tap, li and met1 with their GDS numbers, the enclosed box (the cell's
bounding box before the ring) and the minimum width (the band width).
``cell.write()`` writes every rule of the cell and of its children to
NAME.ring.json beside the GDS. A rule keeps the coordinates and the name of
the cell that carries the ring, so it stays valid when that cell is placed
in another.

9. Ring check
-------------

A ring that is opened or removed changes neither the netlist nor the
extraction, so DRC, LVS and PEX all pass on it. ``make ringcheck NAME=...``
runs ``python -m roadbed.ringcheck`` on every GDS listed in
build/NAME.rings, each with the rule file beside it. For every rule and every
layer of it, the layer's shapes in the named cell are flattened, merged, and
cut by the enclosed box. The ring is closed when one polygon of what is left
has a hole that holds the whole enclosed box. Shapes that touch only at a
corner are kept apart, so a ring with its corner removed stays open. The
width is checked on the ring's opening by half the minimum width, which
drops spurs such as the met1 bridge. A ring that is closed but whose opening
is not, or whose opening has a width error, is too narrow.

The check prints one line a ring, and the exit status is 0 when every ring
passes, 1 when one is open or too narrow, and 2 when the check cannot run.
The cases below cannot run: a missing GDS or rule file, a rule file that is
not JSON or lacks a field, a rule naming a cell that is not in the GDS, and
a list file that is missing or empty. The lines look as below.

::

    ring pair_n.ring1 (psub_tap, cell pair_n): closed on tap, li, met1, at least 0.330 um wide
    ring pair_n.ring1 (psub_tap, cell pair_n): ring open on tap, li at (-0.725, 1.510), left side and ...

A failing line names every failing layer and the place of each break, as the
side or corner of the enclosed box and a point in the cell's um. The place
is found from the pieces beside each side and in each corner and is only a
guide. The verdict does not depend on it.

10. Signed-off cells
--------------------

The cells of signoff/prims.toml are listed below. Each is drawn by
blocks/prims.py.

============  ===============  ============  =========  ===================================
Cell          Device           W/L (um)      Fingers    Shape
============  ===============  ============  =========  ===================================
mirror_n      nfet_01v8        2 / 2         4 + 4      1:1, the tail mirror's shape
mirror_p      pfet_01v8_lvt    1 / 4         2 + 4      1:2, ports on met4
mirror_multi  nfet_01v8_lvt    0.42 / 0.35   4 + 2 + 6  2:1:3, two dummies an end
mirror_pr     pfet_01v8_lvt    1 / 1         4 + 4      1:1, inside an nwell_tap ring
pair_n        nfet_01v8_lvt    4 / 1         4 + 4      ABBA, inside a psub_tap ring
pair_nr       nfet_01v8_lvt    2 / 0.5       8 + 8      ABBA over BAAB
mos_nlvt      nfet_01v8_lvt    4 / 1         2          one transistor
mos_plvt      pfet_01v8_lvt    1 / 0.35      3          one transistor
mos_n         nfet_01v8        0.42 / 0.15   1          one transistor
============  ===============  ============  =========  ===================================

pair_n is the transconductor's input pair as the user types it. The run that
gave every figure below is ``signoff run signoff/prims.toml`` (signoff 1.6c)
on commit 09a2376, with parasitics = "rc". It ended SIGNOFF PASS, with every
cell clean in drc, lvs and pex, every row met at the five corners and the
planted fault caught. ``make ringcheck NAME=prims`` passed on the same build
for the rings of mirror_pr and pair_n. The area and wiring capacitance of
each cell are listed below.

============  ===========  =================
Cell          Area (um2)   Wiring (fF)
============  ===========  =================
mirror_n      121.72       19.75
mirror_p      172.56       39.97
mirror_multi  45.52        14.63
mirror_pr     100.40       28.48
pair_n        171.42       21.37
pair_nr       190.68       38.85
mos_nlvt      28.08        4.15
mos_plvt      13.20        4.23
mos_n         6.37         1.18
============  ===========  =================

11. Copy error
--------------

The mirror benches (benches/mirror.sp, mirror_p.sp and mirror_pr.sp) feed
the reference from an ideal current source and hold the output drain at the
reference drain's voltage, so the copy error is measured at equal drain
voltages. mirror_n runs at 4 uA, mirror_p at 1 uA into a 2 uA output and
mirror_pr at 1 uA. The copy error is the absolute deviation of the output
current from its ideal value, as a share of that value. The figures of the
same run are listed below, at the three locked corners and at the two
crossings, all at 1.08 V.

==============  ========  ========  ========  ========  ========  =============
Row             tt 27 C   ss 85 C   ff -40 C  ss -40 C  ff 85 C   Limit
==============  ========  ========  ========  ========  ========  =============
mirror_copy     0.038 %   0.034 %   0.045 %   0.044 %   0.034 %   at most 0.5 %
mirror_p_copy   0.050 %   0.047 %   0.056 %   0.060 %   0.044 %   at most 0.5 %
mirror_pr_copy  0.050 %   0.046 %   0.058 %   0.060 %   0.045 %   at most 0.5 %
==============  ========  ========  ========  ========  ========  =============

On the schematic netlists the benches give 1.9e-10 %, 3.5e-11 % and
7.3e-11 % at tt (``signoff sim signoff/prims.toml mirror --corner tt
--schematic``, and the same for the others), so the error above comes from
the extracted wiring.

12. Input offset
----------------

The pair benches (benches/pair.sp for pair_n, pair_rows.sp for pair_nr) hold
both drains and gb at vcm = 0.7 vdd and draw a 4 uA tail from s with an
ideal source. A behavioural loop moves ga until the two drain currents are
equal, with a gain of 1e8 V/A, which leaves under 0.03 % of the offset
unbalanced. The offset is ga minus gb, and vos_uv is its magnitude. The
figures of the same run are listed below, all at 1.08 V.

================  ========  ========  ========  ========  ========  =============
Row               tt 27 C   ss 85 C   ff -40 C  ss -40 C  ff 85 C   Limit
================  ========  ========  ========  ========  ========  =============
pair_offset       5.29 uV   4.64 uV   5.75 uV   5.86 uV   4.13 uV   at most 100 uV
pair_rows_offset  0.14 uV   0.53 uV   0.14 uV   0.13 uV   0.53 uV   at most 100 uV
================  ========  ========  ========  ========  ========  =============

On the schematic netlists the benches give 8e-7 uV and 5e-7 uV at tt, so the
figures above come from the extracted wiring. The signed offset of pair_n is
-5.29 uV at tt (A needs less gate voltage than B).

The bench is compared with a known offset in tests/test_pair_bench.py, which
runs it in ngspice on the schematic of pair_n at tt with a 250 uV source in
series with one gate inside the pair. It reads +250 uV with the source on
ga and -250 uV with it on gb, within 1 uV.

13. Mismatch
------------

The mirror benches also print the signed copy deviation, and the pair bench
the signed offset. Three stretch rows of signoff/prims.toml take their
standard deviation over 40 mismatch samples at tt, 1.08 V, with signoff's
fixed seeds. The figures of the same run are listed below, beside a hand
estimate. The estimate takes the kit's threshold mismatch coefficient alone
(sw_mm_vth0: 3.356 mV um for nfet_01v8, 5.456 mV um for nfet_01v8_lvt and
10.89 mV um for pfet_01v8_lvt, over the root of each finger's area) and
combines the fingers of each device. For the mirrors it multiplies the
threshold difference by gm/Id of one device, which comes from an operating
point of the schematic devices (``ngspice -b mirror_gmid.sp`` in studies/).
For the pair the threshold difference is the offset itself.

===================  ============  ===========  ================  ============
Row                  Sigma, 40     gm/Id (1/V)  Sigma of VT       Hand
                     samples                    difference (mV)   estimate
===================  ============  ===========  ================  ============
mirror_copy_sigma    2.21 %        17.1         1.19              2.03 %
mirror_p_copy_sigma  2.56 %        6.49         4.71              3.06 %
pair_offset_sigma    1820 uV       not used     1.93              1929 uV
===================  ============  ===========  ================  ============

The estimate leaves out the kit's other mismatch terms, and a standard
deviation from 40 samples has a spread of about 11 %, so agreement within
about 20 % is all that is expected. Every figure lies under its stretch
bound (3 % and 3000 uV), which gates nothing.

14. Planted fault
-----------------

The fault below is planted by signoff in a copy of the project and must make
its command fail with the words given. It was caught in the same run.

===========  ===================================  ============================  ==========
Fault        Change                               Command                       Says
===========  ===================================  ============================  ==========
ring_opened  tests/faults/ring_opened.patch       make ringcheck NAME=prims     ring open
             erases the left side of pair_n's
             ring from the layout only
===========  ===================================  ============================  ==========

DRC, LVS and PEX of the patched copy all pass, because the open ring still
reaches the substrate on three sides, so only the ring check fails it.

15. Limits of this release
--------------------------

The one-row pair has its A and B fingers at different distances from the
ends of the active island, so their diffusion stress differs. The kit's
models carry that effect only through each finger's sa and sb, which the
written netlist and Magic's extraction leave at 0, so no bench above shows
it (design review, "Layout review of the first primitives", case L1, and
"Review of the changed plan", case R4, which put it at -2.3 % of current for
a one-row 4/1 pair). The two-row pattern gives every device the same set of
positions. Identical sa and sb for every matched finger, the stress check and
the other layout rules of roadbed architecture, section 2.5, come with the
primitive repairs that follow this release.
