* Trim current DAC

.subckt trimdac_inverter A Y VDD VSS
* L = 0.5 cuts the off-state leakage at 105 C by three decades, and speed is not needed
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac_inverter

* Return amplifier
* RETG rises with RETX. The sink on the gate line turns the tail off in power-down.
.subckt trimdac_return_amp VDD VSS IREF OUTP OUTN RETX RETG
xtail TAILM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=4 m=4 $ 4 units, so RETG slews with the bits at wake
xtailcascode TAIL IREF TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=4 m=4 $ same self-cascode as the bits
xinp RETG OUTP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular Vt keeps the tail below RETG at ss_cold, small for the folding node
xinn RETG OUTN TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xinp
xinxa MIR RETX TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xinp
xinxb MIR RETX TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xinp
xload MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves room for the pair at 1.62 V
xout RETG MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xload
.ends trimdac_return_amp

* Return mirror
* A 63-unit sink on the gate line sets the current of a two-unit PMOS reference, and one
* unit returns 31.5 I_u into each folding node. The folding nodes sit 0.15 to 0.23 V below
* VDD, where these PMOS are near triode, so trimdac_return_amp holds the reference drain
* RETX at the mean of OUTP and OUTN and all four units see the same VSD.
.subckt trimdac_return_mirror VDD VSS EN IREF RETG RETX OUTP OUTN
xsink MRET IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=63 m=63 $ 63 units, the sum of the bits
xcascode RETX IREF MRET VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=63 m=63 $ same self-cascode as the bits
xrefa RETX RETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit: shortest lvt for headroom, shared drain; 20 rather than 12 um keeps it further from triode at 58 uA, for 0.3 dB more OTA1 gain at ss_hot
xrefb RETX RETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ second unit of the reference
xoutp OUTP RETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one unit
xoutn OUTN RETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one unit

* Set the amplifier's dominant pole on RETG (0.5 pF beside 0.23 pF of gates). Tied to VDD,
* the capacitor also holds VSG of the units through supply steps.
xcc VDD RETG sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* hold RETG at VDD in power-down, L = 0.5 for low leakage
xoff RETG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac_return_mirror

.subckt trimdac VDD VSS EN IREF T5 T4 T3 T2 T1 T0 OUTP OUTN

* invert the enable
xeninv EN ENB VDD VSS trimdac_inverter

* Each sink is a self-cascode on the shared gate line. The lvt device on top has about 60 times the W/L
* of the long device below, so it holds that drain at 0.34 to 0.44 V and the sink works from 0.5 V.
* A bit of 2^k units is one unit device (0.8/10, 8 um2, 0.6% sigma at 1.6 uA) with m = mult = 2^k,
* which the kit's mismatch scales by 1/sqrt(mult), so it matches 2^k units and keeps the core's transient fast.

* reference diode of 32 units, so I_u = IREF/32
xrefsink MREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=32 m=32 $ 32 units
xrefcascode IREF IREF MREF VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=32 m=32 $ lvt and short for a VGS well below the sink's
* clamp the gate line in power-down, minimum size
xoff IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated load of the gate line
cwg IREF VSS 20f

* bit 5, 32 units
xsink5 M5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=32 m=32
xcascode5 S5 IREF M5 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=32 m=32
xinv5 T5 T5B VDD VSS trimdac_inverter
xswp5 OUTP T5 S5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 for 50 uA, 25 uA/um as in bits 4 and 3
xswn5 OUTN T5B S5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cws5 S5 VSS 16f

* bit 4, 16 units
xsink4 M4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=16 m=16
xcascode4 S4 IREF M4 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=16 m=16
xinv4 T4 T4B VDD VSS trimdac_inverter
xswp4 OUTP T4 S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 for 25 uA
xswn4 OUTN T4B S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cws4 S4 VSS 8f

* bit 3, 8 units
xsink3 M3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=8 m=8
xcascode3 S3 IREF M3 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8
xinv3 T3 T3B VDD VSS trimdac_inverter
xswp3 OUTP T3 S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 for 13 uA
xswn3 OUTN T3B S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cws3 S3 VSS 4f

* bit 2, 4 units
xsink2 M2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=4 m=4
xcascode2 S2 IREF M2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=4 m=4
xinv2 T2 T2B VDD VSS trimdac_inverter
xswp2 OUTP T2 S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn2 OUTN T2B S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xsink1 M1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=2 m=2
xcascode1 S1 IREF M1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=2 m=2
xinv1 T1 T1B VDD VSS trimdac_inverter
xswp1 OUTP T1 S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn1 OUTN T1B S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit
xsink0 M0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=1 m=1
xcascode0 S0 IREF M0 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1 m=1
xinv0 T0 T0B VDD VSS trimdac_inverter
xswp0 OUTP T0 S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for low output capacitance
xswn0 OUTN T0B S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Common-mode return
* The bits sink 63 I_u from the folding nodes in all, and the return puts 31.5 I_u back
* into each of them.
xretamp VDD VSS IREF OUTP OUTN RETX RETG trimdac_return_amp
xretmirror VDD VSS EN IREF RETG RETX OUTP OUTN trimdac_return_mirror
.ends trimdac
