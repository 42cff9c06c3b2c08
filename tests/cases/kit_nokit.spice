* ============================================================================
* kit_nokit.spice         Device sky130_fd_pr__nokit, not in the list
* ============================================================================
.subckt kit_nokit d g s b
XM1 d g s b sky130_fd_pr__nokit w=1 l=0.5
.ends kit_nokit
