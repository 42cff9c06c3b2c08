* ============================================================================
* width_unit.spice        Width with a unit suffix, w=0.5u
* ============================================================================
.subckt width_unit d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.5u l=0.5
.ends width_unit
