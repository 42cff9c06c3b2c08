dac6 static linearity from bench sources, a dc sweep of the code
* ============================================================================
* dac6_dc_sweep.sp    dac6 at all 64 codes from bench sources
* ============================================================================
* The bench sources below decode the code into t1 to t7 and b0 to b2. A code
* is a whole number, and every decoded line switches a quarter code away
* from it, so each point of the sweep sits on a flat part of the lines.

.param iref  = 1u
.param guard = 0.25

* Supply, reference and held output
vdd    vdd   0     {vdd}
iiref  vdd   iref  {iref}
vhold  hold  0     {vdd / 2}
vsense iout  hold  0

* Code and its decoded lines
vcode  code  0     0
bt1    t1    0     v = {vdd} * u(v(code) + {guard} - 8)
bt2    t2    0     v = {vdd} * u(v(code) + {guard} - 16)
bt3    t3    0     v = {vdd} * u(v(code) + {guard} - 24)
bt4    t4    0     v = {vdd} * u(v(code) + {guard} - 32)
bt5    t5    0     v = {vdd} * u(v(code) + {guard} - 40)
bt6    t6    0     v = {vdd} * u(v(code) + {guard} - 48)
bt7    t7    0     v = {vdd} * u(v(code) + {guard} - 56)
bb2    b2    0     v = {vdd} * u(v(code) + {guard} - 8 * floor((v(code) + {guard}) / 8) - 4)
bb1    b1    0     v = {vdd} * u(v(code) + {guard} - 4 * floor((v(code) + {guard}) / 4) - 2)
bb0    b0    0     v = {vdd} * u(v(code) + {guard} - 2 * floor((v(code) + {guard}) / 2) - 1)

xdut   vdd 0 iref t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 iout dac6

.option reltol=1e-6

.control
set wr_singlescale
set wr_vecnames

* Every code, each point started from the one before
dc vcode 0 63 1
let iout  = i(vsense)
let vbp   = v(xdut.vbp)
let vcasc = v(xdut.vcasc)
wrdata static.dat iout vbp vcasc

* One code again from its own operating point, for the post's comparison
alter vcode dc = 31
op
let iout  = i(vsense)
let vbp   = v(xdut.vbp)
let vcasc = v(xdut.vcasc)
echo "code 31 iout $&iout vbp $&vbp vcasc $&vcasc" > held.txt
.endc
.end
