dac6 settling of the code steps 31 to 32 and 0 to 63
* ============================================================================
* dac6_settle.sp    Output current after two code steps
* ============================================================================
* The code runs 31, 32, 0, 63, held 2 us, 3 us, 3 us and 12 us, with 1 ns
* edges on the lines. The default trapezoidal method rings from one time
* point to the next on this array, so the transient runs with gear, and the
* post compares each held code with its operating point. After the full
* step the array's gate capacitance on the vbp replica leaves a tail of
* about 0.01 LSB for some microseconds on the extracted block at ff_hot, so
* code 63 is held until it has died away.

.param iref = 1u
.param edge = 1n

* Supply, reference and held output
vdd    vdd   0     {vdd}
iiref  vdd   iref  {iref}
vhold  hold  0     {vdd / 2}
vsense iout  hold  0

* Lines: on at 31 and 32 (t1 to t3), at 32 only (t4), at 63 only (t5 to t7),
* at 31 and 63 (b0 to b2)
vt1 t1 0 dc {vdd} pwl(0 {vdd} 5u {vdd} {5u + edge} 0 8u 0 {8u + edge} {vdd})
vt2 t2 0 dc {vdd} pwl(0 {vdd} 5u {vdd} {5u + edge} 0 8u 0 {8u + edge} {vdd})
vt3 t3 0 dc {vdd} pwl(0 {vdd} 5u {vdd} {5u + edge} 0 8u 0 {8u + edge} {vdd})
vt4 t4 0 dc 0 pwl(0 0 2u 0 {2u + edge} {vdd} 5u {vdd} {5u + edge} 0 8u 0 {8u + edge} {vdd})
vt5 t5 0 dc 0 pwl(0 0 8u 0 {8u + edge} {vdd})
vt6 t6 0 dc 0 pwl(0 0 8u 0 {8u + edge} {vdd})
vt7 t7 0 dc 0 pwl(0 0 8u 0 {8u + edge} {vdd})
vb2 b2 0 dc {vdd} pwl(0 {vdd} 2u {vdd} {2u + edge} 0 8u 0 {8u + edge} {vdd})
vb1 b1 0 dc {vdd} pwl(0 {vdd} 2u {vdd} {2u + edge} 0 8u 0 {8u + edge} {vdd})
vb0 b0 0 dc {vdd} pwl(0 {vdd} 2u {vdd} {2u + edge} 0 8u 0 {8u + edge} {vdd})

xdut   vdd 0 iref t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 iout dac6

.option reltol=1e-6 method=gear
.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames

* Operating point at each held code, lines set as the decoder would
shell rm -f held.txt
foreach code 31 32 0 63
  let major = floor($code / 8)
  let minor = $code - 8 * major
  let on2 = minor ge 4
  let on1 = (minor - 4 * on2) ge 2
  let on0 = (minor - 4 * on2 - 2 * on1) ge 1
  let level = supply * (major ge 1)
  alter vt1 dc = $&level
  let level = supply * (major ge 2)
  alter vt2 dc = $&level
  let level = supply * (major ge 3)
  alter vt3 dc = $&level
  let level = supply * (major ge 4)
  alter vt4 dc = $&level
  let level = supply * (major ge 5)
  alter vt5 dc = $&level
  let level = supply * (major ge 6)
  alter vt6 dc = $&level
  let level = supply * (major ge 7)
  alter vt7 dc = $&level
  let level = supply * on2
  alter vb2 dc = $&level
  let level = supply * on1
  alter vb1 dc = $&level
  let level = supply * on0
  alter vb0 dc = $&level
  op
  let iout  = i(vsense)
  let vbp   = v(xdut.vbp)
  let vcasc = v(xdut.vcasc)
  echo "code $code iout $&iout vbp $&vbp vcasc $&vcasc" >> held.txt
end

* Back to code 31, the transient's first code
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
alter vt7 dc = 0
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
alter vb2 dc = $&supply
alter vb1 dc = $&supply
alter vb0 dc = $&supply

* The steps
tran 0.5n 20u 0 2n
let iout  = i(vsense)
let vbp   = v(xdut.vbp)
let vcasc = v(xdut.vcasc)
wrdata settle.dat iout vbp vcasc
echo "at 0 code 31" > schedule.txt
echo "at 2e-6 code 32" >> schedule.txt
echo "at 5e-6 code 0" >> schedule.txt
echo "at 8e-6 code 63" >> schedule.txt
echo "end 20e-6" >> schedule.txt
.endc
.end
