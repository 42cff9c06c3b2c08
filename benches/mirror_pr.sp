mirror copy error of the ringed 1:1 pfet_01v8_lvt mirror at equal drain voltages
* ============================================================================
* mirror_pr.sp    Copy error of mirror_pr, drains held equal
* ============================================================================

.param iref = 1u

* Supply and reference
vdd   vdd  0     {vdd}
iin   dref 0     {iref}

* Mirror under test; the output drain follows the reference drain
xdut  dref dout vdd vdd mirror_pr
eout  dx   0     dref 0 1
vout  dout dx    0

.control
op
let iout = i(vout)
let copy_dev_pct = (iout / @iin[dc] - 1) * 100
let copy_err_pct = abs(copy_dev_pct)
print iout
print copy_dev_pct
print copy_err_pct
.endc
.end
