.. ============================================================================
.. prims.rst    Datasheet of the roadbed layout primitives
.. ============================================================================

roadbed primitives
==================

1. Description
--------------

The primitives draw SKY130 transistors and their wiring with klayout.db and
write the SPICE subcircuit of the same circuit from the same calls. Every
call returns a Cell. Transistors lie in rows of vertical fingers on one
diffusion. Each source and drain region carries a contact column from licon
to a met1 strip, the shared gate line runs above the row, and a tap row and
the met2 rails run below it. Every cell carries its own tap row, a p-tap for
NMOS and an n-tap in the same n-well for PMOS. Each finger is written as one
kit device line, with no nf= and no m=.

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
cell.write(path)               writes the GDS, making the folder
cell.netlist(path)             writes the subcircuit and those it instantiates,
                               then runs the device check on the file
cell.place(child, x, y,        instantiates a child in the layout and the
mirror, nets)                  subcircuit; mirror flips it left to right, and
                               nets maps its ports to nets of the parent
cell.bbox                      bounding box in um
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

7. Signed-off cells
-------------------

The cells of signoff/prims.toml are listed below. Each is drawn by
blocks/prims.py.

============  ===============  ============  =========  ============================
Cell          Device           W/L (um)      Fingers    Shape
============  ===============  ============  =========  ============================
mirror_n      nfet_01v8        2 / 2         4 + 4      1:1, the tail mirror's shape
mirror_p      pfet_01v8_lvt    1 / 4         2 + 4      1:2, ports on met4
mirror_multi  nfet_01v8_lvt    0.42 / 0.35   4 + 2 + 6  2:1:3, two dummies an end
mos_nlvt      nfet_01v8_lvt    4 / 1         2          one transistor
mos_plvt      pfet_01v8_lvt    1 / 0.35      3          one transistor
mos_n         nfet_01v8        0.42 / 0.15   1          one transistor
============  ===============  ============  =========  ============================

The run that gave the figures below is ``signoff run signoff/prims.toml``
(signoff 1.6c) on commit 8fa24e0, with parasitics = "rc". It ended SIGNOFF
OPEN, with every cell clean in drc, lvs and pex and the pair_offset row the
only open item. The area and wiring capacitance of each cell are listed
below.

============  ===========  =================
Cell          Area (um2)   Wiring (fF)
============  ===========  =================
mirror_n      121.72       19.75
mirror_p      172.56       39.97
mirror_multi  45.52        14.63
mos_nlvt      28.08        4.15
mos_plvt      13.20        4.23
mos_n         6.37         1.18
============  ===========  =================

8. Copy error
-------------

The mirror benches (benches/mirror.sp and benches/mirror_p.sp) feed the
reference from an ideal current source and hold the output drain at the
reference drain's voltage, so the copy error is measured at equal drain
voltages. mirror_n runs at 4 uA and mirror_p at 1 uA into a 2 uA output.
The copy error is the absolute deviation of the output current from its
ideal value, as a share of that value. The figures of the same run are
listed below, at the three locked corners and at the two crossings, all at
1.08 V.

=============  ========  ========  ========  ========  ========  =============
Row            tt 27 C   ss 85 C   ff -40 C  ss -40 C  ff 85 C   Limit
=============  ========  ========  ========  ========  ========  =============
mirror_copy    0.038 %   0.034 %   0.045 %   0.044 %   0.034 %   at most 0.5 %
mirror_p_copy  0.050 %   0.047 %   0.056 %   0.060 %   0.044 %   at most 0.5 %
=============  ========  ========  ========  ========  ========  =============

On the schematic netlists the same benches give 1.9e-10 % and 3.5e-11 %
at tt (``signoff sim signoff/prims.toml mirror --corner tt --schematic``),
so the error above comes from the extracted wiring.

9. Mismatch
-----------

The mirror benches also print the signed copy deviation, and two stretch
rows of signoff/prims.toml take its standard deviation over 40 mismatch
samples at tt, 1.08 V, with signoff's fixed seeds. The figures of the same
run are listed below, beside a hand estimate. The estimate takes the kit's
threshold mismatch coefficient alone (sw_mm_vth0, 3.356 mV um for nfet_01v8
and 10.89 mV um for pfet_01v8_lvt, over the root of each finger's area),
combines the fingers of each device, and multiplies the threshold difference
by gm/Id of one device. gm/Id comes from an operating point of the schematic
devices (``ngspice -b mirror_gmid.sp`` in studies/).

===================  ============  ===========  ================  ============
Row                  Sigma, 40     gm/Id (1/V)  Sigma of VT       Hand
                     samples                    difference (mV)   estimate
===================  ============  ===========  ================  ============
mirror_copy_sigma    2.21 %        17.1         1.19              2.03 %
mirror_p_copy_sigma  2.56 %        6.49         4.71              3.06 %
===================  ============  ===========  ================  ============

The estimate leaves out the kit's other mismatch terms, and a standard
deviation from 40 samples has a spread of about 11 %, so agreement within
about 20 % is all that is expected. Both figures lie under the 3 % stretch
bound, which gates nothing.
