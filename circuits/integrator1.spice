* First integrator
.subckt integrator1 VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1DIN P1DINB P1DCAL P1DCALB
+ P2DP P2DPB P2DN P2DNB RST OUTP OUTN FBP FBN CMO CMI FOLDP FOLDN IBIAS

* OTA1, sums at SUMA (drives OUTP) and SUMB (drives OUTN)
xota VDD VSS EN SUMB SUMA OUTP OUTN FOLDP FOLDN CMO CMI VCM IBIAS ota

* sampling capacitor Cs1, five 50 fF units a side
xcsa1 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsa2 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsa3 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsa4 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsa5 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb1 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb2 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb3 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb4 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsb5 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* integrating capacitor Ci1, ten units a side for a gain of 0.5
xcia1 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia2 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia3 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia4 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia5 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia6 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia7 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia8 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia9 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcia10 SUMA FBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib1 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib2 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib3 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib4 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib5 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib6 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib7 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib8 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib9 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcib10 SUMB FBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* top plates: VCM in p1, summing node in p2
xtop1a TOPA VCM P1 P1B VDD VSS integrator1_switch
xtop1b TOPB VCM P1 P1B VDD VSS integrator1_switch
xtop2a TOPA SUMA P2 P2B VDD VSS integrator1_switch
xtop2b TOPB SUMB P2 P2B VDD VSS integrator1_switch

* bottom plates: input or VCM in p1d, references in p2d
xina BOTA INP P1DIN P1DINB VDD VSS integrator1_switch
xinb BOTB INN P1DIN P1DINB VDD VSS integrator1_switch
xcala BOTA VCM P1DCAL P1DCALB VDD VSS integrator1_switch
xcalb BOTB VCM P1DCAL P1DCALB VDD VSS integrator1_switch
xrefpa BOTA VREFP P2DP P2DPB VDD VSS integrator1_switch
xrefpb BOTB VREFN P2DP P2DPB VDD VSS integrator1_switch
xrefna BOTA VREFN P2DN P2DNB VDD VSS integrator1_switch
xrefnb BOTB VREFP P2DN P2DNB VDD VSS integrator1_switch

* reset across Ci1
xrsta SUMA FBP RST RSTB VDD VSS integrator1_reset
xrstb SUMB FBN RST RSTB VDD VSS integrator1_reset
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
.ends integrator1

* Transmission gate of the first integrator
.subckt integrator1_switch A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: a regular device is off near VCM at ss, -40 C, 1.62 V
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt at its shortest length, about 2 kohm with the NMOS at ss_cold
.ends integrator1_switch

* Reset switch across Ci1
.subckt integrator1_reset A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the output within 25 mV of zero while the clock runs in reset
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS
.ends integrator1_reset
