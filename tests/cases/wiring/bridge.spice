* hand-made unbalanced bridge on net n (1700/71 ohm from n__1 to n__2) and a complete
* graph of five 10 ohm resistors on net k (4 ohm between any two nodes)
X0 a n__1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 b n__2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 n__1 n__3 10
Rw1 n__1 n__4 20
Rw2 n__3 n__2 30
Rw3 n__4 n__2 40
Rw4 n__3 n__4 50
X2 a k__1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 b k__4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw5 k__1 k__2 10
Rw6 k__1 k__3 10
Rw7 k__1 k__4 10
Rw8 k__1 k__5 10
Rw9 k__2 k__3 10
Rw10 k__2 k__4 10
Rw11 k__2 k__5 10
Rw12 k__3 k__4 10
Rw13 k__3 k__5 10
Rw14 k__4 k__5 10
