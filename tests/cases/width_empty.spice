* ============================================================================
* width_empty.spice       Parameter w= with no value
* ============================================================================
.subckt width_empty d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w= l=0.5
.ends width_empty
