gm over id of one mirror_n, mirror_p and mirror_pr device at tt
* ============================================================================
* mirror_gmid.sp    gm/Id of the mirror devices for the mismatch estimate
* ============================================================================
* usage: ngspice -b mirror_gmid.sp   (prints gm and id of one finger each)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

* mirror_n reference: four 2/2 fingers at 4 uA
in    0    dn   4u
xn1   dn   dn   0    0    sky130_fd_pr__nfet_01v8 w=2 l=2
xn2   dn   dn   0    0    sky130_fd_pr__nfet_01v8 w=2 l=2
xn3   dn   dn   0    0    sky130_fd_pr__nfet_01v8 w=2 l=2
xn4   dn   dn   0    0    sky130_fd_pr__nfet_01v8 w=2 l=2

* mirror_p reference: two 1/4 fingers at 1 uA from 1.08 V
vdd   vdd  0    1.08
ip    dp   0    1u
xp1   dp   dp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xp2   dp   dp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4

* mirror_pr reference: four 1/1 fingers at 1 uA from 1.08 V
ir    dr   0    1u
xr1   dr   dr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xr2   dr   dr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xr3   dr   dr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xr4   dr   dr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=1

.control
op
let gmid_n = @m.xn1.msky130_fd_pr__nfet_01v8[gm] / @m.xn1.msky130_fd_pr__nfet_01v8[id]
let gmid_p = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
let gmid_pr = @m.xr1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xr1.msky130_fd_pr__pfet_01v8_lvt[id]
print gmid_n
print gmid_p
print gmid_pr
.endc
.end
