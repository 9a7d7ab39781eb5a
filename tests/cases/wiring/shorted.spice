* hand-made pin sets: two ends of net n shorted against its middle (10 || 10), a pin
* sharing the middle node, and net m whose two pins are joined by a zero-ohm card
X0 a n__1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 a n__3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 b n__2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 c n__2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 n__1 n__2 10
Rw1 n__2 n__3 10
X4 a m__1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 b m__2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw2 m__1 m__2 0
