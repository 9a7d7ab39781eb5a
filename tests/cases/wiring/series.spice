* hand-made series network on net n: 10 and 20 ohm, with a 5 ohm stub that carries no current
X0 a n__1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 b n__3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 n__1 n__2 10
Rw1 n__3 n__2 20
Rw2 n__2 n__4 5
