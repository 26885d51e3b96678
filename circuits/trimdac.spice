* Trim current DAC

.subckt trimdac_inverter A Y VDD VSS
* L = 0.5 cuts the off-state leakage at 105 C by three decades, and speed is not needed
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac_inverter

.subckt trimdac VDD VSS EN IREF T5 T4 T3 T2 T1 T0 OUTP OUTN

* invert the enable
xeninv EN ENB VDD VSS trimdac_inverter

* Each sink is a self-cascode on the shared gate line. The lvt device on top has about 70 times the W/L
* of the long device below, so it holds that drain at 0.33 to 0.46 V and the sink works from 0.5 V.
* A bit of 2^k units is one unit device (0.6/20, 12 um2, 0.6% sigma at 0.55 uA) with m = mult = 2^k,
* which the kit's mismatch scales by 1/sqrt(mult), so it matches 2^k units and keeps the core's transient fast.

* reference diode of 32 units, so I_u = IREF/32
xrefsink MREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=32 m=32 $ 32 units
xrefcascode IREF IREF MREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32 $ lvt and short for a VGS well below the sink's
* clamp the gate line in power-down, minimum size
xoff IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated load of the gate line
cwg IREF VSS 20f

* bit 5, 32 units
xsink5 M5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=32 m=32
xcascode5 S5 IREF M5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xinv5 T5 T5B VDD VSS trimdac_inverter
xswp5 OUTP T5 S5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 for 17.6 uA
xswn5 OUTN T5B S5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cws5 S5 VSS 16f

* bit 4, 16 units
xsink4 M4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=16 m=16
xcascode4 S4 IREF M4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
xinv4 T4 T4B VDD VSS trimdac_inverter
xswp4 OUTP T4 S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn4 OUTN T4B S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cws4 S4 VSS 8f

* bit 3, 8 units
xsink3 M3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=8 m=8
xcascode3 S3 IREF M3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xinv3 T3 T3B VDD VSS trimdac_inverter
xswp3 OUTP T3 S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn3 OUTN T3B S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cws3 S3 VSS 4f

* bit 2, 4 units
xsink2 M2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=4 m=4
xcascode2 S2 IREF M2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xinv2 T2 T2B VDD VSS trimdac_inverter
xswp2 OUTP T2 S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn2 OUTN T2B S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xsink1 M1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=2 m=2
xcascode1 S1 IREF M1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xinv1 T1 T1B VDD VSS trimdac_inverter
xswp1 OUTP T1 S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn1 OUTN T1B S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit
xsink0 M0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1 m=1
xcascode0 S0 IREF M0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xinv0 T0 T0B VDD VSS trimdac_inverter
xswp0 OUTP T0 S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn0 OUTN T0B S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trimdac
