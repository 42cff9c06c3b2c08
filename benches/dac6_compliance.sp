dac6 output compliance at full code
* ============================================================================
* dac6_compliance.sp    Full-code current over the output window
* ============================================================================

.param iref = 1u
.csparam high = {vdd - 0.3}

* Supply, reference and swept output
vdd    vdd   0     {vdd}
iiref  vdd   iref  {iref}
vhold  hold  0     {vdd / 2}
vsense iout  hold  0

* Every line on: code 63
vt1    t1    0     {vdd}
vt2    t2    0     {vdd}
vt3    t3    0     {vdd}
vt4    t4    0     {vdd}
vt5    t5    0     {vdd}
vt6    t6    0     {vdd}
vt7    t7    0     {vdd}
vb2    b2    0     {vdd}
vb1    b1    0     {vdd}
vb0    b0    0     {vdd}

xdut   vdd 0 iref t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 iout dac6

.option reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
dc vhold 0.3 $&high 0.01
let iout  = i(vsense)
let vbp   = v(xdut.vbp)
let vcasc = v(xdut.vcasc)
wrdata compliance.dat iout vbp vcasc
.endc
.end
