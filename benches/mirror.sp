mirror copy error of the 1:1 tail mirror at equal drain voltages
* ============================================================================
* mirror.sp    Copy error of mirror_n, drains held equal
* ============================================================================

.param iref = 4u

* Supply and reference
vdd   vdd  0     {vdd}
iin   vdd  dref  {iref}

* Mirror under test; the output drain follows the reference drain
xdut  dref dout 0 0 mirror_n
eout  dx   0     dref 0 1
vout  dx   dout  0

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
