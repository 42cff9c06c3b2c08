dac6 static linearity, the decoder stepping all 64 codes under d_cosim
* ============================================================================
* dac6_static.sp    Output current of dac6 at all 64 codes
* ============================================================================
* A counter and the thermometer decoder, compiled by Verilator into
* build/cosim/code_sweep.so, step the code once a hold from 0 to 63. The
* code and every line go back out through bridges so the post can compare
* them with the decoder model at each step. The post samples 1 ns before
* each clock edge and fails any code that has not settled to 0.01 LSB in
* the first half of its hold. On the extracted block the slowest code
* (56, at ff_hot) settles in 57 ns, so each code is held 150 ns.

.param iref   = 1u
.param hold   = 150n
.param edge   = 1n
.param opcode = 32

* Supply, reference and held output
vdd    vdd   0     {vdd}
iiref  vdd   iref  {iref}
vhold  hold  0     {vdd / 2}
vsense iout  hold  0

* Counter and decoder
.model sweep  d_cosim    simulation="$ROOT/build/cosim/code_sweep.so"
.model todig  adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd}
.model toana  dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

vclk   clk   0     pulse(0 {vdd} {hold} {edge} {edge} {hold / 2} {hold})
aclk   [clk] [dclk] todig
asweep [dclk] [dc5 dc4 dc3 dc2 dc1 dc0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 db2 db1 db0] sweep
acode  [dc5 dc4 dc3 dc2 dc1 dc0] [c5 c4 c3 c2 c1 c0] toana
alines [dt1 dt2 dt3 dt4 dt5 dt6 dt7 db2 db1 db0] [l1 l2 l3 l4 l5 l6 l7 lb2 lb1 lb0] toana

* Lines to the DAC: the decoder during the sweep, code opcode when sel is 1
vsel   sel   0     0
bt1    t1    0     v = v(sel) * {vdd * (opcode >= 8)}  + (1 - v(sel)) * v(l1)
bt2    t2    0     v = v(sel) * {vdd * (opcode >= 16)} + (1 - v(sel)) * v(l2)
bt3    t3    0     v = v(sel) * {vdd * (opcode >= 24)} + (1 - v(sel)) * v(l3)
bt4    t4    0     v = v(sel) * {vdd * (opcode >= 32)} + (1 - v(sel)) * v(l4)
bt5    t5    0     v = v(sel) * {vdd * (opcode >= 40)} + (1 - v(sel)) * v(l5)
bt6    t6    0     v = v(sel) * {vdd * (opcode >= 48)} + (1 - v(sel)) * v(l6)
bt7    t7    0     v = v(sel) * {vdd * (opcode >= 56)} + (1 - v(sel)) * v(l7)
bb2    b2    0     v = v(sel) * {vdd * (floor(opcode / 4) - 2 * floor(opcode / 8))} + (1 - v(sel)) * v(lb2)
bb1    b1    0     v = v(sel) * {vdd * (floor(opcode / 2) - 2 * floor(opcode / 4))} + (1 - v(sel)) * v(lb1)
bb0    b0    0     v = v(sel) * {vdd * (opcode - 2 * floor(opcode / 2))} + (1 - v(sel)) * v(lb0)

xdut   vdd 0 iref t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 iout dac6

.option reltol=1e-5 method=gear
.csparam tstop = {64 * hold}
.csparam code  = {opcode}
.csparam step  = {hold}

.control
set wr_singlescale
set wr_vecnames

* The sweep, one hold a code
tran 0.5n $&tstop 0 2n
let iout  = i(vsense)
let vbp   = v(xdut.vbp)
let vcasc = v(xdut.vcasc)
wrdata static.dat iout vbp vcasc c5 c4 c3 c2 c1 c0 t1 t2 t3 t4 t5 t6 t7 b2 b1 b0
echo "hold $&step codes 64" > sweep.txt

* Code opcode from its own operating point, for the post's comparison
alter vsel dc = 1
op
let iout  = i(vsense)
let vbp   = v(xdut.vbp)
let vcasc = v(xdut.vcasc)
echo "code $&code iout $&iout vbp $&vbp vcasc $&vcasc" > held.txt
.endc
.end
