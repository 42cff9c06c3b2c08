* vcm replica, triode and self-cascode lower device
* ============================================================================
* vcm_replica.sp    Triode and self-cascode vcm replica at two currents
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.options num_threads=1

vdd     vdd     0       1.08

* Each replica carries the whole tail current through two 4/1 input
* fingers, so its current density equals that of one pair device at half
* the tail current.

* triode, sized for 0.15 V at 3 uA (ss -40 C)
itri0   vdd     vcmt0   3u
xin0a   vcmt0   vcmt0   st0    0  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1
xin0b   vcmt0   vcmt0   st0    0  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1
xlow0   st0     vdd     0      0  sky130_fd_pr__nfet_01v8      w=1    l=5.75

* triode, sized for 0.15 V at 9 uA (ss -40 C)
itri63  vdd     vcmt63  3u
xin63a  vcmt63  vcmt63  st63   0  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1
xin63b  vcmt63  vcmt63  st63   0  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1
xlow63  st63    vdd     0      0  sky130_fd_pr__nfet_01v8      w=1    l=1.81

* self-cascode, lower gate on vcm
iself   vdd     vcms    3u
xinsa   vcms    vcms    ss0    0  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1
xinsb   vcms    vcms    ss0    0  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1
xlows   ss0     vcms    0      0  sky130_fd_pr__nfet_01v8      w=2.2  l=1.2

* triode device of the code-0 size at fixed drain voltage
vprobe  dprobe  0       0.45
xprobe  dprobe  vdd     0      0  sky130_fd_pr__nfet_01v8      w=1    l=5.75

.control
foreach current 3u 9u
  alter itri0  dc = $current
  alter itri63 dc = $current
  alter iself  dc = $current
  op
  echo RESULT triode_code0  $current $&v(vcmt0)  $&v(st0)
  echo RESULT triode_code63 $current $&v(vcmt63) $&v(st63)
  echo RESULT self_cascode  $current $&v(vcms)   $&v(ss0)
end

* Current the code-0 triode device carries at a 0.45 V drop and at a drop
* of vdd, the most it can pass with vcm inside the supply.
dc vprobe 0.45 1.08 0.63
let iprobe = -i(vprobe)
echo RESULT probe_current $&iprobe
quit
.endc
.end
