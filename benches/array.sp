array segment currents of array_p at equal drain voltages
* ============================================================================
* array.sp    Segment copy error of the source array array_p
* ============================================================================
* A loop on the common gate sets 63 units to 250 nA each. Every segment's
* drain is held at vdd/2 through its own 0 V source, so each segment's
* current can be compared with its share of the total.

.param unit = 250n
.param gain = 1e7

* Supply and held drains
vdd    vdd   0     {vdd}
vhold  dr    0     {vdd / 2}
vu1    u1    dr    0
vu2    u2    dr    0
vu3    u3    dr    0
vu4    u4    dr    0
vu5    u5    dr    0
vu6    u6    dr    0
vu7    u7    dr    0
vb2    b2    dr    0
vb1    b1    dr    0
vb0    b0    dr    0

* Gate loop: the gate falls while the total is short of 63 units
bloop  g     0     v = {vdd} - 0.5 - {gain} * ({63 * unit} - i(vhold))

xdut   u1 u2 u3 u4 u5 u6 u7 b2 b1 b0 g vdd vdd array_p

.option reltol=1e-6

.control
op
let each = i(vhold) / 63
let devs = unitvec(10)
let devs[0] = (i(vu1) / (8 * each) - 1) * 100
let devs[1] = (i(vu2) / (8 * each) - 1) * 100
let devs[2] = (i(vu3) / (8 * each) - 1) * 100
let devs[3] = (i(vu4) / (8 * each) - 1) * 100
let devs[4] = (i(vu5) / (8 * each) - 1) * 100
let devs[5] = (i(vu6) / (8 * each) - 1) * 100
let devs[6] = (i(vu7) / (8 * each) - 1) * 100
let devs[7] = (i(vb2) / (4 * each) - 1) * 100
let devs[8] = (i(vb1) / (2 * each) - 1) * 100
let devs[9] = (i(vb0) / each - 1) * 100
let unit_na = each * 1e9
let u1_dev_pct = devs[0]
let seg_err_pct = vecmax(abs(devs))
print unit_na
print u1_dev_pct
print seg_err_pct
.endc
.end
