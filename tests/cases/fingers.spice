* two-finger pair, a flipped finger, a device on another gate
.subckt cell D G S B G2
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=1
X1 S G D B sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=3 w=5 l=1
X2 D G2 S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X3 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=7 l=0.5
C0 D S 1e-15
.ends cell
