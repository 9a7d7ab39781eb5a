* hand-made net n in two parts, and a pin on a piece that no resistor reaches
X0 a n__1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 b n__4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 c n__5 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 n__1 n__2 10
Rw1 n__3 n__4 10
