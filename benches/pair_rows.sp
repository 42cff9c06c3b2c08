pair input offset of the two-row pair_nr at equal drain voltages
* ============================================================================
* pair_rows.sp    Systematic input offset of pair_nr
* ============================================================================

.param itail = 4u
.param vcm   = {0.7 * vdd}
.param gain  = 1e8

* Supply, common mode and tail
vdd   vdd  0    {vdd}
vcm   cm   0    {vcm}
itail s    0    {itail}

* Pair under test, both drains held at vcm
xdut  da   db   ga   gb   s    0    pair_nr
vda   cm   da   0
vdb   cm   db   0
vgb   gb   cm   0

* Balancing loop: ga moves until both drain currents are equal
bloop ga   cm   v = {gain} * (i(vdb) - i(vda))

.control
op
let ida = i(vda)
let idb = i(vdb)
let vos_dev_uv = (v(ga) - v(gb)) * 1e6
let vos_uv = abs(vos_dev_uv)
print ida idb
print vos_dev_uv
print vos_uv
.endc
.end
