* Second integrator
.subckt integrator2 VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1D P1DB
+ P2DP P2DPB P2DN P2DNB RST OUTP OUTN FBP FBN CMO CMI IBIAS

* OTA2, sums at SUMA (drives OUTP) and SUMB (drives OUTN)
xota VDD VSS EN SUMB SUMA OUTP OUTN FOLDA FOLDB CMO CMI VCM IBIAS ota

* sampling capacitor Cs2, two 50 fF units a side
xcsa1 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsa2 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb1 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb2 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* integrating capacitor Ci2, four units a side for a gain of 0.5
xcia1 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia2 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia3 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia4 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib1 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib2 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib3 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib4 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* top plates: VCM in p1, summing node in p2
xtop1a TOPA VCM P1 P1B VDD VSS integrator2_switch
xtop1b TOPB VCM P1 P1B VDD VSS integrator2_switch
xtop2a TOPA SUMA P2 P2B VDD VSS integrator2_switch
xtop2b TOPB SUMB P2 P2B VDD VSS integrator2_switch

* bottom plates: first integrator in p1d, references in p2d
xina BOTA INP P1D P1DB VDD VSS integrator2_switch
xinb BOTB INN P1D P1DB VDD VSS integrator2_switch
xrefpa BOTA VREFP P2DP P2DPB VDD VSS integrator2_switch
xrefpb BOTB VREFN P2DP P2DPB VDD VSS integrator2_switch
xrefna BOTA VREFN P2DN P2DNB VDD VSS integrator2_switch
xrefnb BOTB VREFP P2DN P2DNB VDD VSS integrator2_switch

* reset across Ci2
xrsta SUMA FBP RST RSTB VDD VSS integrator2_reset
xrstb SUMB FBN RST RSTB VDD VSS integrator2_reset
xrstn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two small gates
xrstp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for mobility

* estimated wire loads
cwsuma SUMA VSS 8f
cwsumb SUMB VSS 8f
cwtopa TOPA VSS 5f
cwtopb TOPB VSS 5f
cwbota BOTA VSS 8f
cwbotb BOTB VSS 8f
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
cwfolda FOLDA VSS 2f
cwfoldb FOLDB VSS 2f
.ends integrator2

* Transmission gate of the second integrator
.subckt integrator2_switch A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, half of the first stage's for Cs2 of 100 fF
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at its shortest length, about 2 kohm with the NMOS at ss_cold
.ends integrator2_switch

* Reset switch across Ci2
.subckt integrator2_reset A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the output within 25 mV of zero while the clock runs in reset
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
.ends integrator2_reset
