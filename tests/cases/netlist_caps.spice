* bremlim test case: capacitors around net X in an extracted-style netlist
.subckt capcase A X VGND VNB
X0 VGND A X.t3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 X X.n0 12.5
R1 X.n0 X.t3 24.9
C0 X VGND 1.5f
C1 X.n0 VNB 0.25f $ **FLOATING
C2 A X.t3 2e-15
C3 A VGND 7f
C4 X X.n0 3f
C5 a_27_297# VGND 500a
.ends
