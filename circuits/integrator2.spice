* Second integrator
.subckt integrator2 VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1D P1DB
+ P2DP P2DPB P2DN P2DNB RST OUTP OUTN FBP FBN CMO CMI IBIAS

* OTA2, sums at SUMA (drives OUTP) and SUMB (drives OUTN)
* The top plates sample VREFP, so OTA2 works with its inputs near VREFP and its outputs at VCM.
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

* top plates: VREFP in p1, summing node in p2, PMOS for 1.1 V of overdrive
xtop1a TOPA P1B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 1.3 kohm at ss_cold, so the sample settles within p1
xtop1b TOPB P1B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xtop1a
xtop2a TOPA P2B SUMA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1.3 kohm at ss_cold, narrow so its charge at the end of p2 stays under 1 mV on u2
xtop2b TOPB P2B SUMB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xtop2a

* bottom plates: first integrator in p1d
xina BOTA INP P1D P1DB VDD VSS integrator2_switch
xinb BOTB INN P1D P1DB VDD VSS integrator2_switch

* bottom plates: references in p2d, PMOS to VREFP and NMOS to VREFN
xrefpa BOTA P2DPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1.0 kohm at ss_cold, 2.3 kohm in series with xtop2a against a 3.5 kohm budget
xrefpb BOTB P2DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.1 V of overdrive, about 0.5 kohm at ss_cold
xrefna BOTA P2DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xrefpb
xrefnb BOTB P2DNB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as xrefpa

* reset: summing nodes to VREFP, feedback plates shorted
* This clears Ci2 and keeps the summing nodes at the level the top plates sample.
xrsta SUMA RSTB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ clears each cycle's charge within p2 while the clock runs in reset
xrstb SUMB RSTB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xrsta
xrsto FBP FBN RST RSTB VDD VSS integrator2_switch
xrstn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RST is static, so a slow edge on RSTB is harmless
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
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: a regular device is off near VCM at ss, -40 C, 1.62 V
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt at its shortest length, 2.8 kohm or less with the NMOS at VCM at ss_cold
.ends integrator2_switch
