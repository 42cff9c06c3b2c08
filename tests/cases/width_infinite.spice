* ============================================================================
* width_infinite.spice    Width that overflows a float, w=1e999
* ============================================================================
.subckt width_infinite d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1e999 l=0.5
.ends width_infinite
