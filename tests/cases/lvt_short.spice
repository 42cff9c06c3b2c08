* ============================================================================
* lvt_short.spice         An lvt device under the floor, l=0.345
* ============================================================================
.subckt lvt_short d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.345
.ends lvt_short
