* two antenna diodes on a line named after ground, and one on another line
.subckt cell code4 line vss
X0 vss code4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
X1 vss code4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
X2 vss line sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends cell
