* The cells of bench model
* integrator1
.subckt integrator1 VDD VSS TOPA BOTA TOPB BOTB SUMA SUMB FBP FBN
xcsa1 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=
xcsb1 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
