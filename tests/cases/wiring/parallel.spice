* hand-made parallel network on net n: 30 || 60 in series with 60 || (10 + 10), 35 ohm
X0 a n__1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 b n__3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 n__1 n__2 30
Rw1 n__2 n__1 60
Rw2 n__2 n__3 60
Rw3 n__2 n__4 10
Rw4 n__4 n__3 10
