* DAC unit compliance at one corner, probe unit and best sweep unit
* ============================================================================
* compliance_crossing.sp    DAC unit compliance deviation, two unit sizes
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

vs     s    0    1.08
vd     d    0    0.54

* probe unit: source 1/4, cascode 2/0.5
iref1  g1   0    250n
xr1    g1   g1   s    s  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4
x1s    a1   g1   s    s  sky130_fd_pr__pfet_01v8_lvt  w=1  l=4
x1c    b1   vc1  a1   s  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5
x1w    d1   0    b1   s  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35
vc1    vc1  0    0.30
vm1    d1   d    0

* best sweep unit: source 4/8, cascode 4/1, vcasc 0.30 V
iref2  g2   0    250n
xr2    g2   g2   s    s  sky130_fd_pr__pfet_01v8_lvt  w=4  l=8
x2s    a2   g2   s    s  sky130_fd_pr__pfet_01v8_lvt  w=4  l=8
x2c    b2   vc2  a2   s  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1
x2w    d2   0    b2   s  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35
vc2    vc2  0    0.30
vm2    d2   d    0

.control

* spread is (Imax - Imin)/I(0.54 V), as the probe prints it; dev is the
* worst deviation from I(0.54 V), as the compliance row defines it
foreach vcasc 0.25 0.30 0.35 0.40
  alter vc1 dc = $vcasc
  dc vd 0.3 0.78 0.01
  let iout1 = i(vm1)
  let iout2 = i(vm2)
  meas dc imin1 min iout1
  meas dc imax1 max iout1
  meas dc inom1 find iout1 at=0.54
  meas dc imin2 min iout2
  meas dc imax2 max iout2
  meas dc inom2 find iout2 at=0.54
  let spread1 = 100*(imax1-imin1)/inom1
  let dev1 = 100*max(abs(imax1-inom1), abs(imin1-inom1))/abs(inom1)
  let spread2 = 100*(imax2-imin2)/inom2
  let dev2 = 100*max(abs(imax2-inom2), abs(imin2-inom2))/abs(inom2)
  echo RESULT probe_unit $vcasc $&spread1 $&dev1
  if $vcasc eq 0.30
    echo RESULT best_unit 0.30 $&spread2 $&dev2
  end
end
quit
.endc
.end
