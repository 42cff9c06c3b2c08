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
gate lines run above the row, and the met2 rails and, lowest, a tap row with
a met1 strap run below it. Every cell carries its own tap row, a p-tap for
NMOS and an n-tap in the same n-well for PMOS. Matched devices are built from
units that each stand on a diffusion island of their own, with the same
dummy gates at both ends, so every matched finger sees the same diffusion
lengths. The units of the source array are single fingers on islands of
their own, set in a grid inside a ring of dummy units. Each finger is
written as one kit device line with its sa and sb, and with no nf= and no
m=.

Every cell carries a boundary (prBoundary) at which it can be abutted to any
other cell. A guard ring can be drawn around any cell. The ring rule and the
matched groups are written next to the GDS, and two own checks hold the
drawn layout to them: the ring check (``make ringcheck``) and the stress
check (``make stress``).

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
cell.write(path)               writes the GDS with its boundary and without
                               timestamps, making the folder, and the ring
                               rules (NAME.ring.json) and matched groups
                               (NAME.stress.json) beside it
cell.netlist(path)             writes the subcircuit and those it instantiates,
                               then runs the device check on the file
cell.place(child, x, y,        instantiates a child in the layout and the
mirror, nets)                  subcircuit with its boundary's lower-left
                               corner at (x, y), mirrored left to right or
                               not; nets maps its ports to nets of the parent
cell.bbox                      box of the drawn shapes in um
cell.boundary                  the boundary box in um (section 10)
cell.match(kind, model, w, l,  records a matched group for the stress check:
devices)                       device name to the gate boxes of its fingers
cell.rings, cell.stress        ring rules and matched groups of the cell and
                               of the children placed in it
=============================  ==============================================

A port is a metal shape, a pin shape and a text label, all in the top cell.
A child is copied into the parent once by name, and a second, different cell
of the same name is refused. A child with an empty subcircuit, such as a via
stack, adds geometry only. A rebuild writes the same GDS bytes, because no
timestamp is written.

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
b       met1    the tap row's met1 strap, its whole length
======  ======  ==========================================

The single transistor is not matched, so it stands on one island without
dummies. Its fingers still carry their sa and sb.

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
4 via3 cuts. The stack has no port. Its boundary lies half the widest
spacing of its layers outside the pads, so ``place_stack(cell, stack, x,
y)`` places it with the pads' lower-left corner at (x, y). It is signed off
inside mirror_p, at 0.8 by 0.4, 1.6 by 0.4 (met2 to met4) and 0.8 by 0.8 um
(li to met4), and on its own in the abutment cell.

6. mirror
---------

``mirror(device, w, l, ratio=(1, k), fingers=4, dummies=True)`` draws a
current mirror on one row. The reference has ``fingers * ratio[0]`` fingers
and output k has ``fingers * ratio[k]``. A unit is two fingers that share
their drain, so every device's count must be even, and each unit stands on a
diffusion island of its own with ``dummies`` dummy gates at each end (one
for True). The units are ordered so that every device has its centroid at
the centre of the row, and linear gradients cancel. Even unit counts are
split into two mirrored halves and a single odd count takes the middle. With
two or more odd counts an order is searched for (for example 0 1 1 2 0 0 1
for ratio (3, 3, 1) at fingers=2). A ratio for which no centred order is
found is refused, with an error that names the ratio and the fingers and
says to double the fingers, as for (1, 3) and (1, 1, 1) at fingers=2.
cell.centroids holds each device's centroid in unit pitches from the centre.

All gates lie on one gate line, which is tied to the reference drain. The
dummy gates sit on the source at both ends of every island, with their gates
on the bulk through poly pads tied to the tap row on li. Its ports are
listed below.

===============  ======  ================================================
Port             Layer   Net
===============  ======  ================================================
d_ref            met2    reference drain and the gate line, the top rail
d_out1, d_out2   met2    output drains, one per entry of ratio after the first
s                met2    sources and the dummies' diffusions, the first
                         s rail
b                met1    bulk, the tap strap and the dummies' gates
===============  ======  ================================================

The rails run from the top in the order d_ref, s, d_out1, s, d_out2, ..., s,
so the gate-tied reference rail never runs beside an output, and every
output rail has a source rail on both sides. Every source and drain strip
runs down to the lowest rail, so the wiring of each device is alike, and
joins each rail of its own net through one via.

7. pair
-------

``pair(device, w, l, fingers, pattern='ABBA', dummies=True)`` draws a
differential pair of two devices, A and B, of ``fingers`` fingers each. The
pattern gives the order of the units from the left, with rows separated by a
slash and the first row on top (``'ABBA/BAAB'``). Every letter is one unit of
``fingers`` divided by the number of A letters, and that count must be even,
so that a unit's drains lie between its own gates and its sources are
outermost. Every unit stands on a diffusion island of its own with
``dummies`` dummy gates at each end, as in the mirror, so A and B see the
same diffusion lengths. The user's call ``pair('nfet_01v8_lvt', w=4, l=1,
fingers=4, pattern='ABBA')`` gives two fingers a unit.

Each unit has its own gate head above the row: a poly bar over its fingers,
contacted up to met1, whose strip runs to the top gate rail and joins its own
rail through one via. The drain and source strips run down to the lowest
rail below the row in the same way, so A and B have the same wiring in
drains, gates and the common source. The dummy gates are on the bulk, and
both their diffusions on the common source. Rows of a two-row pattern are
copies of one drawing with A and B exchanged, abutted at their boundaries,
one above the other, and joined by met3 buses at the right end of their
rails and by a met1 bar at the left end of their tap straps, so every device
holds the same set of positions.

A pattern is refused, with an error that names it, when it is empty or has
an empty row, holds a letter other than A and B, has rows of unequal length,
gives A and B unequal unit counts, or puts the centroids of A and B apart.
The ports are listed below.

======  ======  ==================================================
Port    Layer   Net
======  ======  ==================================================
da      met2    drain of A, the top rail below the row
db      met2    drain of B, the lowest rail
ga      met2    gate of A, the lower gate rail above the row
gb      met2    gate of B, the upper gate rail
s       met2    common source, the rail between the drain rails
b       met1    bulk, the tap strap, the dummy gates and any guard ring
======  ======  ==================================================

Each drain rail has the source rail on one side and no met2 on the other, so
A and B see the same neighbours, and no drain rail runs beside a gate rail.

8. source_array
---------------

``source_array(unit, w, l, bits=(3, 3), centroid=True)`` draws the unit
current sources of a segmented current-steering DAC. For bits = (m, b) it
holds 2^m - 1 unary segments u1, u2, ... of 2^b units each and the binary
segments b(b-1) down to b0 of 2^(b-1) down to one unit. Every unit is one
finger of the device ``unit`` at w and l, on a diffusion island of its own
with its source column on the left and its drain column on the right. Every
finger of the array therefore has sa = sb = 0.29 um, whether it stands at
the edge or at the centre. The units and one spare fill an inner grid of
2^n sites for n = m + b, R = 2^floor(n/2) rows by C = 2^ceil(n/2) columns,
and one ring of dummy units surrounds it. The user's call
``source_array(unit='pfet_01v8_lvt', w=2, l=2, bits=(3, 3), centroid=True)``
gives 63 units and the spare on 8 by 8 sites, 10 by 10 with the ring, and
bits (2, 1) gives 4 by 6 sites.

With centroid=True every unary segment and every binary segment of two or
more units lies on pairs of sites that are point-symmetric about the centre,
site (i, j) with site (R-1-i, C-1-j), so its centroid is at the centre and
linear gradients cancel. b0 and the spare take the two sites of the central
pair on the anti-diagonal, so b0 lies half a site pitch from the centre in x
and in y. Every segment is spread over the rows and columns as evenly as its
unit count allows. For bits (3, 3) the unary segment of site (i, j) follows
i XOR j, so every inner row and every inner column holds one unit of each
unary segment, and the anti-diagonal holds b2, b1, b0 and the spare. The
inner grid of the user's call is shown below, top row first.

::

    u1    u2    u3    u4    u5    u6    u7    b2
    u2    u1    u4    u3    u6    u5    b2    u7
    u3    u4    u1    u2    u7    b1    u5    u6
    u4    u3    u2    u1    b0    u7    u6    u5
    u5    u6    u7    spare u1    u2    u3    u4
    u6    u5    b1    u7    u2    u1    u4    u3
    u7    b2    u5    u6    u3    u4    u1    u2
    b2    u7    u6    u5    u4    u3    u2    u1

Other bit counts use the same construction. The unary segments are the
classes of a linear map over the bits of i and j that pairs each row bit
with a column bit, and the class through the central pair is split into the
binary segments by nested symmetric sets. With centroid=False the inner
sites are filled row by row in segment order, u1 first and the spare last.
cell.sites holds the inner grid as rows of segment names, with ``spare``,
and cell.centroids each segment's centroid in site pitches from the centre,
x to the right and y up.

Each site row is a child cell, and every row has the same geometry, so the
grid has one pitch in x and one in y. Below each row run met2 rails 0.4 um
tall, from the top: s, one rail a unary segment, and as many slots as the
most binary segments that a row holds (one for bits (3, 3)). A rail whose
segment has no unit in the row, an unused slot and every rail of the two
ring rows are more s rails. Every source and drain strip runs down to the
lowest rail and joins the rail of its own net through one via, and every
rail has the same length. For bits (3, 3) every drain net thus has one rail
a unit. At the right end of the rows, the rails of each segment and of s
join a vertical met3 bus through met2 to met3 via stacks. Each row's gate
line over its active units is carried up to met3 over the left dummy column
and joined there to the g bus, so no gate-tied metal runs beside a drain
rail. The dummy units have both diffusions on s and their gates on the bulk
through poly pads tied to the tap row. The rows' tap straps are joined at
their left ends by a vertical met1 strip, which is the b port, and
guard_ring bridges it to the left side of its ring. For a PMOS unit one
n-well covers every row. The active units are recorded as one matched group
of kind array, one device a segment, for the stress check.

The ports are listed below in the order of the subcircuit.

==================  ======  ==================================================
Port                Layer   Net
==================  ======  ==================================================
u1 to u(2^m - 1)    met3    drain of each unary segment, a bus at the right
b(b-1) to b0        met3    drain of each binary segment, a bus at the right
g                   met3    gates of all active units, a bus over the left
                            dummy column
s                   met3    sources and the dummies' diffusions, the last
                            bus at the right
b                   met1    bulk, the strip at the tap straps' left ends, the
                            dummy gates and any guard ring
==================  ======  ==================================================

A call is refused, with an error that names the value, when bits is not a
pair of counts, when a count is negative, not an integer or a bool, when
both counts are 0, when they add up to more than 8, when the unit is not an
allowed device or its L is under the device's floor, and when centroid=True
is asked for bits (m, 0) with m of 2 or more. The single-unit unary segments
of such a call cannot all be centred, so no order is made, and the error
points to bits (m - 1, 1), which holds the same number of units.

9. guard_ring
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
met1 port of that name, a straight met1 bridge runs from the port's edge to
the nearest side of the ring that it can reach without coming within 0.14 um
of other met1, and the call is refused if there is none. For the primitives
that is the tap strap, bridged down to the bottom side over its whole
length. Otherwise the ring's lower-left corner becomes the port. The cell's
boundary then includes the ring.

The call records the ring's rule: the cell, the kind, the net, the layers
tap, li and met1 with their GDS numbers, the enclosed box (the box of the
cell's drawn shapes before the ring) and the minimum width (the band width).
``cell.write()`` writes every rule of the cell and of its children to
NAME.ring.json beside the GDS. A rule keeps the coordinates and the name of
the cell that carries the ring, so it stays valid when that cell is placed
in another.

10. Layout rules
----------------

The primitives keep the layout rules of roadbed architecture, section 2.5.
How each is kept is listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - How the primitives keep it
   * - Equal diffusion stress
     - Every matched unit stands on a diffusion island of its own with the
       same dummy gates at both ends, so every finger of a matched device has
       the same pair of sa and sb whatever its place in the row. Each finger's
       sa and sb, from its gate edges to the ends of its island, are written
       on its device line. The source array's units are one finger an island
       with no dummy gate on it, so every unit has sa = sb = 0.29 um. The
       stress check (section 11) holds every matched group to its limit.
   * - Centred orders only
     - mirror() refuses a ratio for which no centred order is found,
       pair() a pattern whose A and B centroids differ, and source_array()
       bit counts whose segments of two or more units it cannot centre
       (sections 6, 7 and 8). b0 and the spare are exempt.
   * - Tap strap
     - The tap row lies lowest in the cell, under a met1 strap over the
       whole length of its li, with mcon at a fixed pitch of 0.36 um (ct.1
       plus ct.2) between 0.06 um end margins. The b port is the whole
       strap, or in the rows of a source array the met1 strip that joins
       the straps' left ends. Dummy gate pads reach the tap on li.
   * - Boundary
     - Every cell written or placed carries a prBoundary box (GDS 235/4).
       Each drawn layer lies at least half its governing spacing inside it,
       as listed below, so cells abutted at their boundaries keep the full
       spacing. place() puts the boundary's lower-left corner at (x, y),
       mirrored or not.
   * - Rail order
     - In a mirror, the source rail lies between the gate-tied reference
       rail and the outputs, and every output rail has a source rail on both
       sides. In a pair, each drain rail has the source rail on one side.
       The source array has no gate rail, because its gate lines reach the
       g bus in met3 over the left dummy column.
   * - Same bytes
     - GDS is written without timestamps.

The half spacings of the boundary are listed below. The n-well's half
spacing covers the n-well to diffusion rules as well (difftap.9, 0.34 um, and
difftap.11, 0.13 um), because the implants lie inside their own half
spacing.

==============================  ==============  ============
Layers                          Half spacing    Rule
==============================  ==============  ============
nwell                           0.635 um        nwell.2a
nsdm, psdm, lvtn                0.19 um         nsd.2, psd.2, lvtn.2
diff, tap                       0.135 um        difftap.3
npc                             0.135 um        npc.2
poly                            0.105 um        poly.2
via2, via3                      0.10 um         via2.2, via3.2
mcon                            0.095 um        ct.2
licon, li, via                  0.085 um        licon.2, li.3, via.2
met1, met2                      0.07 um         m1.2, m2.2
met3, met4                      0.15 um         m3.2, m4.2
==============================  ==============  ============

The cell abut of prims holds the abutments that the rule promises. One small
cell of each of nine kinds (an nfet and a pfet mirror, a one-row nfet and a
two-row pfet pair, an nfet and a pfet transistor, the same transistors in a
psub_tap and an nwell_tap ring, and a via stack from li to met4) is placed
along a walk through every ordered pair of kinds, each kind also followed by
itself. The walk is laid once in lines, each cell beside the next, and once
in columns, each cell above the next, and every kind stands once beside its
own mirror image. The n-type cells share the substrate net vsub. The cell
holds 192 placements and is clean in drc and lvs (section 13).

11. Stress check
----------------

A layout whose matched fingers see unequal diffusion stress passes DRC, LVS
and every extracted bench, because Magic's extraction writes no sa and sb.
``make stress NAME=...`` runs ``python -m roadbed.checks.stress`` on every GDS
listed in build/NAME.stress, each with its NAME.stress.json beside it, which
cell.match() filled with every matched group: the reference and outputs of
a mirror, A and B of a pair, the segments of a source array. For every
finger the check finds the gate of poly over diffusion at the recorded box,
in the named cell flattened, and measures sa and sb along the channel to the
ends of that diffusion. It reads
the kit's length-of-diffusion coefficients from the model card that ngspice
selects for the finger's w and l (models_fet.spice of the combined library)
and applies the BSIM4 4.5 stress equations: the mobility factor from ku0 and
the threshold shift from kvth0, each against the card's reference saref and
sbref. A finger's current change is the mobility change minus gm/Id times the
change of the threshold's magnitude, and a device's is the mean over its
fingers.

gm/Id is not known from the layout, so the check takes the worse of 5 and
25 1/V, the ends of the range from strong to weak inversion. The limits are
listed below.

==========  ==============================================  ===============
Kind        Figure                                          Limit
==========  ==============================================  ===============
mirror      largest minus smallest current change of its    0.1 %
            devices
array       the same, over the units                        0.1 %
pair        current change of A minus that of B, over       20 uV
            gm/Id, as input offset
==========  ==============================================  ===============

The check prints one line a group, with the figure, the gm/Id it came from,
and every device's change with its fingers' sa and sb, and exits with 0 when
every group passes, 1 when one fails and 2 when it cannot run. It cannot run
on a missing GDS, rule file or kit card, a rule file that is not JSON or
lacks a field, a box with no gate under it, a device name outside the
allowed list, a cell that is not in the GDS, and a list file that is missing
or empty.

ngspice 45 carries only the threshold part of the effect for these cards: its
model code for BSIM4 version 4.5 sets the mobility again from mulu0 after the
stress block, so the mobility factor is lost in every simulation. The check
keeps it, and in all three devices it has the same sign as the threshold
term, so the check's figure is the larger one. The threshold part alone is
compared with the benches below.

The threshold part is compared with two benches run in ngspice on
schematic netlists with sa and sb (tests/test_stress_layouts.py, at tt,
27 C, 1.08 V). Each uses a layout of the layout review: mirror_n as first
drawn (one shared diffusion with a dummy at each end) and the one-row
D A B B A D pair of nfet_01v8_lvt 4/1 on a shared diffusion. The check's
threshold part is taken at the gm/Id of one finger at the bench's operating
point. The figures are listed below.

================================  ==========  ===========  =============  ==========
Layout                            Bench       gm/Id (1/V)  Threshold      Whole
                                                           part           check
================================  ==========  ===========  =============  ==========
first mirror_n, copy error        +1.487 %    17.09        +1.438 %       2.44 %
shared D A B B A D pair, offset   +1209 uV    23.74        +1217 uV       2127 uV
================================  ==========  ===========  =============  ==========

The whole check takes the worse end of the gm/Id range with the mobility
factor, and both layouts fail it. The same benches with the sa and sb of the
repaired cells (tests/test_stress_bench.py) move the copy error of mirror_n,
mirror_p and mirror_pr by under 1e-9 % and the offset of pair_n and pair_nr
by under 1 uV, against the same netlists with sa and sb taken out.

``make stress NAME=prims`` on the build of section 13 passed every matched
group with a spread of 0 % and an offset of 0 uV. The stress shift of each
group's devices, common to all of them, is listed below at gm/Id 5 1/V.

============  ========  ==========================  ============
Cell          Kind      Device (w / l, um)          Shift
============  ========  ==========================  ============
mirror_n      mirror    nfet_01v8 2 / 2             +0.36 %
mirror_p      mirror    pfet_01v8_lvt 1 / 4         -1.69 %
mirror_multi  mirror    nfet_01v8_lvt 0.42 / 0.35   -1.55 %
mirror_pr     mirror    pfet_01v8_lvt 1 / 1         +1.73 %
pair_n        pair      nfet_01v8_lvt 4 / 1         -1.03 %
pair_nr       pair      nfet_01v8_lvt 2 / 0.5       -1.36 %
array_p       array     pfet_01v8_lvt 4 / 12        +1.27 %
array_s       array     pfet_01v8_lvt 0.84 / 1      +19.91 %
============  ========  ==========================  ============

The four tiles of the abutment cell with matched groups pass as well.
array_p and array_s were checked on the build of the later run of
section 13, with a spread of 0 %. Their units sit on islands only 0.29 um
long on each side of the gate, so their common shift is larger, and at
gm/Id 25 1/V it is +4.12 % for array_p and +55.96 % for array_s.

12. Ring check
--------------

A ring that is opened or removed changes neither the netlist nor the
extraction, so DRC, LVS and PEX all pass on it. ``make ringcheck NAME=...``
runs ``python -m roadbed.checks.rings`` on every GDS listed in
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

13. Signed-off cells
--------------------

The cells of signoff/prims.toml are listed below. Each is drawn by
blocks/prims.py.

============  ===============  ============  ===========  =====================================
Cell          Device           W/L (um)      Fingers      Shape
============  ===============  ============  ===========  =====================================
mirror_n      nfet_01v8        2 / 2         4 + 4        1:1, the tail mirror's shape
mirror_p      pfet_01v8_lvt    1 / 4         2 + 4        1:2, ports on met4
mirror_multi  nfet_01v8_lvt    0.42 / 0.35   8 + 4 + 12   2:1:3, two dummies an island end
mirror_pr     pfet_01v8_lvt    1 / 1         4 + 4        1:1, inside an nwell_tap ring
pair_n        nfet_01v8_lvt    4 / 1         4 + 4        ABBA, inside a psub_tap ring
pair_nr       nfet_01v8_lvt    2 / 0.5       8 + 8        ABBA over BAAB
array_p       pfet_01v8_lvt    4 / 12        63 + 37      bits (3, 3), inside an nwell_tap ring
array_s       pfet_01v8_lvt    0.84 / 1      7 + 17       bits (2, 1), inside an nwell_tap ring
mos_nlvt      nfet_01v8_lvt    4 / 1         2            one transistor
mos_plvt      pfet_01v8_lvt    1 / 0.35      3            one transistor
mos_n         nfet_01v8        0.42 / 0.15   1            one transistor
abut          all three        small         various      the abutment cell of section 10
============  ===============  ============  ===========  =====================================

pair_n is the transconductor's input pair as the user types it. The run that
gave every figure below is ``signoff run signoff/prims.toml`` (signoff 1.6c)
on the tree of commit 9d97d5b, with parasitics = "rc". It ended SIGNOFF
PASS, with every cell clean in drc, lvs and pex, every row met at the five
corners and the three planted faults caught. ``make ringcheck NAME=prims``
and ``make stress NAME=prims`` passed on the same build. The area and wiring
capacitance of each cell are listed below. The units on islands of their own
with dummies at both ends make the rows longer than in the first release
(mirror_n was 121.72 um2).

array_p and array_s were added later. array_p is the DAC's unit source
array at the unit size of the sizing study (4 / 12), and array_s a small
array at the smallest unit width of the DAC. The fingers in the table are the
active units and the dummy units, ring and spare. Their figures come from
``signoff run signoff/prims.toml`` (signoff 1.6c) inside ``bash .ci/run`` on
a clean clone of commit f1086dc, which ended SIGNOFF PASS with both cells
clean in drc, lvs and pex. For every other cell it gave the areas and wiring
capacitances listed here, the same worst value and range of the mirror and
pair rows of sections 14 and 15, and the 40-sample figures of the mirrors
and pairs in section 16. ``make ringcheck
NAME=prims`` and ``make stress NAME=prims`` passed on the same build.

============  ===========  =================
Cell          Area (um2)   Wiring (fF)
============  ===========  =================
mirror_n      236.98       40.76
mirror_p      341.90       86.72
mirror_multi  280.50       89.41
mirror_pr     217.09       51.78
pair_n        269.63       31.47
pair_nr       274.23       52.49
array_p       16770        4014
array_s       533.25       118.94
mos_nlvt      32.81        4.13
mos_plvt      22.68        4.55
mos_n         8.70         1.08
abut          33295        2135
============  ===========  =================

14. Copy error
--------------

The mirror benches (benches/mirror.sp, mirror_p.sp and mirror_pr.sp) feed
the reference from an ideal current source and hold the output drain at the
reference drain's voltage, so the copy error is measured at equal drain
voltages. mirror_n runs at 4 uA, mirror_p at 1 uA into a 2 uA output and
mirror_pr at 1 uA. The copy error is the absolute deviation of the output
current from its ideal value, as a share of that value. The figures of the
same run are listed below, at the three locked corners and at the two
crossings, all at 1.08 V.

==============  =========  =========  =========  =========  =========  =============
Row             tt 27 C    ss 85 C    ff -40 C   ss -40 C   ff 85 C    Limit
==============  =========  =========  =========  =========  =========  =============
mirror_copy     0.0088 %   0.0078 %   0.0103 %   0.0101 %   0.0079 %   at most 0.5 %
mirror_p_copy   0.0011 %   0.0010 %   0.0012 %   0.0013 %   0.0010 %   at most 0.5 %
mirror_pr_copy  0.0010 %   0.0010 %   0.0012 %   0.0012 %   0.0010 %   at most 0.5 %
==============  =========  =========  =========  =========  =========  =============

In the first release the same rows gave 0.034 to 0.060 %. The source rails
now lie on both sides of every output rail, so the reference rail couples
to no output, and the extracted wiring of the two devices is closer to
alike. On the schematic netlists the benches give under 1e-9 % at tt, with
or without sa and sb, so the figures above come from the extracted wiring.

The array bench (benches/array.sp) holds the ten drains of array_p at vdd/2,
each through its own 0 V source, and a behavioural loop on the common gate
sets the total to 63 units of 250 nA, with a gain of 1e7 V/A. A segment's
error is its current over its share of the total (units times the mean unit
current) minus 1, and seg_err_pct is the largest magnitude over the ten
segments. ``signoff sim signoff/prims.toml array`` on a clean clone of
commit 7616f53 gave the figures below, at 1.08 V.

==============  =========  =========  =========  =========  =========  =============
Row             tt 27 C    ss 85 C    ff -40 C   ss -40 C   ff 85 C    Limit
==============  =========  =========  =========  =========  =========  =============
array_seg_copy  0.0051 %   0.0048 %   0.0058 %   0.0064 %   0.0044 %   at most 0.1 %
==============  =========  =========  =========  =========  =========  =============

The limit is the stress check's limit for arrays. On the schematic netlist
the bench gives 1.2e-9 % at tt, so these figures come from the extracted
wiring, the IR drop on the source rails and buses among it. The mean unit
current lies between 249.49 nA (ss -40 C) and 250.04 nA (ff 85 C), the
loop's residue.

15. Input offset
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
pair_offset       2.83 uV   5.53 uV   2.83 uV   2.84 uV   6.92 uV   at most 100 uV
pair_rows_offset  1.13 uV   1.33 uV   1.16 uV   1.22 uV   1.20 uV   at most 100 uV
================  ========  ========  ========  ========  ========  =============

On the schematic netlists the benches give under 1 uV at tt, with or
without sa and sb, so the figures above come from the extracted wiring.

The bench is compared with a known offset in tests/test_pair_bench.py, which
runs it in ngspice on the schematic of pair_n at tt with a 250 uV source in
series with one gate inside the pair. It reads +250 uV with the source on
ga and -250 uV with it on gb, within 1 uV.

16. Mismatch
------------

The mirror benches also print the signed copy deviation, the pair benches
the signed offset and the array bench the signed error of segment u1. Six
stretch rows of signoff/prims.toml take their
standard deviation over 40 mismatch samples at tt, 1.08 V, with signoff's
fixed seeds. ``make mc-long RUNS=400`` takes the same figures over 400
samples with seed 11, which the sign-off does not use. Both runs are
listed below, beside a hand estimate. The estimate takes the kit's
threshold mismatch coefficient alone (sw_mm_vth0: 3.356 mV um for
nfet_01v8, 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for
pfet_01v8_lvt, over the root of each finger's area) and combines the
fingers of each device. For the mirrors it multiplies the threshold
difference by gm/Id of one device, which comes from an operating point of
the schematic devices (``ngspice -b mirror_gmid.sp`` in studies/). For the
pairs the threshold difference is the offset itself.

======================  ==========  ===========  ===========  ================  ==========
Row                     Sigma, 40   Sigma, 400   gm/Id (1/V)  Sigma of VT       Hand
                        samples     samples                   difference (mV)   estimate
======================  ==========  ===========  ===========  ================  ==========
mirror_copy_sigma       2.18 %      2.21 %       17.1         1.19              2.03 %
mirror_p_copy_sigma     1.94 %      2.44 %       6.49         4.71              3.06 %
mirror_pr_copy_sigma    7.59 %      8.51 %       12.8         7.70              9.88 %
pair_offset_sigma       1675 uV     1870 uV      not used     1.93              1929 uV
pair_rows_offset_sigma  2615 uV     2695 uV      not used     2.73              2728 uV
array_u1_sigma          0.417 %     not run      9.35         1.57, one unit    0.49 %
======================  ==========  ===========  ===========  ================  ==========

The 40-sample column comes from ``signoff run signoff/prims.toml`` in
.ci/run on a clean clone of commit ed052a2, and the 400-sample column from
``make mc-long RUNS=400`` on another clean clone of the same commit. The
estimate leaves out the kit's other mismatch terms, and a standard
deviation from 40 samples has a spread of about 11 % (about 3.5 % from
400), so agreement within about 20 % is all that is expected. The two
pfet_01v8_lvt mirrors lie under their estimates in both runs, mirror_p by
20 % and mirror_pr by 14 % over 400 samples. Over 400 samples mirror_n
lies 9 % over its estimate and the two pairs within 3 % of theirs.
mirror_pr and pair_nr use fingers of 1 um2, against 4 um2 in mirror_p and
pair_n, so their stretch bounds (12 % and 3500 uV) are set about 1.2 times
over their estimates. The bounds of the other rows are 3 % and 3000 uV.

Segment u1 of array_p holds eight of the 63 units, so its error from the
mean has a sigma of sqrt(1/8 - 1/63) = 0.330 times the unit's. The unit's
threshold sigma is 1.57 mV, and its gm/Id of 9.35 1/V at 250 nA comes from
the sizing study's tables (Sizing study, section 2), which gives 1.47 % for
the unit and 0.49 % for u1. The 40-sample figure comes from the run of
section 14 and lies 14 % under the estimate, as the other pfet_01v8_lvt
rows do. Its stretch bound, 0.58 %, is set 1.2 times over the estimate.
Every figure lies under its bound, which gates nothing.

17. Planted faults
------------------

The faults below are planted by signoff in a copy of the project and must
make a check fail. All three were caught in the same run.

===============  ===================================  ============================  ================
Fault            Change                               Caught by                     Says
===============  ===================================  ============================  ================
ring_opened      tests/faults/ring_opened.patch       make ringcheck NAME=prims     ring open
                 erases the left side of pair_n's
                 ring from the layout only
dummy_dropped    tests/faults/dummy_dropped.patch     make stress NAME=prims        FAIL, spread
                 drops the right-hand dummy gate of
                 the last island of every row
boundary_shrunk  tests/faults/boundary_shrunk.patch   drc of the cell abut          nwell.2a
                 keeps n-well 0.40 um inside every
                 boundary instead of 0.635 um
===============  ===================================  ============================  ================

DRC, LVS and PEX of the copy with an open ring all pass, because the open
ring still reaches the substrate on three sides. A dropped dummy leaves a
correct drawing and netlist. A boundary too close to the n-well is clean in
every cell alone and fails only where two cells with n-well abut.

18. Limits of this release
--------------------------

The stress check holds only what the kit's models describe through sa and
sb. Effects of the distance to the neighbouring diffusion (the shallow
trench width) and of the well edge are not in the cards, so the end islands
of a row, which have no neighbour on their outer side, are not judged
against the inner ones. The check takes a fixed gm/Id range rather than each
device's bias, and leaves out the saturation velocity term (kvsat), which is
about 2e-4 of current here.

The benches cannot show the mobility part of the stress effect, because
ngspice 45 drops it for these cards (section 11), so the stress check alone
stands for it.

Units on islands of their own with dummies at both ends make a mirror about
twice as long as on one shared diffusion (mirror_n: 236.98 against
121.72 um2). The dummy gates keep the device's L, so that the poly pitch
beside every active gate is the same.

The source array spends most of its height on wiring. In array_p a site
row is 11.565 um high for a 4 um finger, because each row carries nine
rails of 0.4 um below it, and the 100 sites cover 16770 um2 with the ring.
Every rail runs the full width of the array, so array_p holds 4014 fF of
wiring. The units' short islands give them a common stress shift (section
11), which a replica or reference drawn with other diffusion lengths would
not share.
