.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=five l=1
.ends cell
