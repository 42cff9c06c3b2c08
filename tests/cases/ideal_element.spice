* ============================================================================
* ideal_element.spice     Template for an ideal element {letter}1 in a subcircuit
* ============================================================================
.subckt ideal p n
XM1 p n n n sky130_fd_pr__nfet_01v8 w=1 l=0.5
{letter}1 p n 1
.ends ideal
