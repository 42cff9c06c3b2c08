* ============================================================================
* own_m2.spice            Own subcircuit instance with m=2
* ============================================================================
.subckt unit d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends unit
.subckt pair d g s b
XI1 d g s b unit m=2
.ends pair
