* ============================================================================
* lvt_floor.spice         Both lvt devices at the 0.35 um floor
* ============================================================================
.subckt lvt_floor dn dp g s b
XM1 dn g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XM2 dp g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends lvt_floor
