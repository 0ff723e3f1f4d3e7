* three fingers, one mirrored, a wider device, two resistors, three capacitors
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=10 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=20 l=0.5
X4 a b vss sky130_fd_pr__res_high_po w=0.7 l=501.2
X5 b a vss sky130_fd_pr__res_high_po w=0.7 l=501.2
C0 a b 0.5f
C1 a vss 2e-15
C2 g vss 1.5f
.ends cell
