* The cells of bench model
* integrator1, extracted by the project
* integrator1
.subckt integrator1 VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1DIN P1DINB P1DCAL P1DCALB
+ P2DP P2DPB P2DN P2DNB RST OUTP OUTN FBP FBN CMO CMI FOLDP FOLDN IBIAS
X1 topa bota sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 bota topa sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 topa bota sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=3
X4 topb botb sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 topb botb sky130_fd_pr__cap_mim_m3_1
+ l=4.85 w=4.85 m=4
X6 suma FBP sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=10
X7 sumb FBN sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=5
X8 FBN sumb sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=5
X9 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X10 OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2
C11 topa bota 1.5f
.ends integrator1

* integrator2
.subckt integrator2 VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1D P1DB P2DP P2DPB P2DN P2DNB RST
+ OUTP OUTN FBP FBN CMO CMI IBIAS
xcsa1 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsa2 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb1 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb2 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia1 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=9.8 l=4.85
xcia2 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=9.8 l=4.85
xcib1 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=9.8 l=4.85
xcib2 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=9.8 l=4.85
.ends integrator2
