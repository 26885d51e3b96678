* First integrator
.subckt integrator1 VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1DIN P1DINB P1DCAL P1DCALB
+ P2DP P2DPB P2DN P2DNB RST OUTP OUTN FBP FBN CMO CMI FOLDP FOLDN IBIAS

* OTA1, sums at SUMA (drives OUTP) and SUMB (drives OUTN)
* The top plates sample VREFP, so OTA1 works with its inputs near VREFP and its outputs at VCM.
xota VDD VSS EN SUMB SUMA OUTP OUTN FOLDP FOLDN CMO CMI VCM IBIAS ota1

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

* top plates: VREFP in p1, summing node in p2, PMOS for 1.1 V of overdrive
xtop1a TOPA P1B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 0.4 kohm at ss_cold, so the sample settles within p1
xtop1b TOPB P1B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to xtop1a
xtop2a TOPA P2B SUMA VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 0.4 kohm at ss_cold, under a third of the 1.4 kohm p2 series budget
xtop2b TOPB P2B SUMB VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to xtop2a

* bottom plates: input or VCM in p1d
xina BOTA INP P1DIN P1DINB VDD VSS integrator1_switch
xinb BOTB INN P1DIN P1DINB VDD VSS integrator1_switch
xcala BOTA VCM P1DCAL P1DCALB VDD VSS integrator1_switch
xcalb BOTB VCM P1DCAL P1DCALB VDD VSS integrator1_switch

* bottom plates: references in p2d, PMOS to VREFP and NMOS to VREFN
xrefpa BOTA P2DPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as xtop2a, 0.81 kohm in series with it at ss_cold
xrefpb BOTB P2DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1.1 V of overdrive, about 0.25 kohm at ss_cold
xrefna BOTA P2DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as xrefpb
xrefnb BOTB P2DNB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as xtop2a

* reset: summing nodes to VREFP, feedback plates shorted
* This clears Ci1 and keeps the summing nodes at the level the top plates sample.
xrsta SUMA RSTB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 0.6 kohm at ss_cold, clears each cycle's charge within p2 while the clock runs in reset
xrstb SUMB RSTB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matched to xrsta
xrsto FBP FBN RST RSTB VDD VSS integrator1_switch
xrstn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RST is static, so a slow edge on RSTB is harmless
xrstp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for mobility
.ends integrator1

* Transmission gate of the first integrator
.subckt integrator1_switch A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: a regular device is off near VCM at ss, -40 C, 1.62 V
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt at its shortest length, 1.2 kohm or less with the NMOS over the input range at ss_cold
.ends integrator1_switch

* Folded-cascode OTA of the first integrator
.subckt ota1 VDD VSS EN INP INN OUTP OUTN FOLDP FOLDN CMO CMI VCM IBIAS

* Enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

* Bias input and cascode gates
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1 uA/um at L = 1, the unit of every NMOS mirror, 5 um fingers
XMNA VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:1 copy of IBIAS for the PMOS reference
XMPA VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ unit of every PMOS source, 10 um fingers at the length of MPF1/2
XMPAC VBP VBPC VBPX VDD sky130_fd_pr__pfet_01v8 w=33 l=0.3 nf=3 ad=6.38 as=6.38 pd=45.16 ps=45.16 $ density of MPC1/2, holds MPA at the drain voltage of MPF1/2
XMNB VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:1 copy of IBIAS
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrow diode leaves 0.14 to 0.22 V across MPF1/2
XMPG VBNX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 1:1 copy of the PMOS reference
XMPGC VBNC VBPC VBNX VDD sky130_fd_pr__pfet_01v8 w=33 l=0.3 nf=3 ad=6.38 as=6.38 pd=45.16 ps=45.16 $ same as MPAC
XMNG VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sets SINKP/N at 0.15 to 0.23 V, so MNS1/2 and MNC1/2 share the room below the lowest output

* Input pair and tail
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=1 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 $ 20 x IBIAS, each side slews with 125 uA or more at ss_cold
XMI1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 2.7 mS at ss_cold, as deep in weak inversion as the trim range allows; L = 0.35 for less conductance on the folding node
XMI2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matched to MI1

* PMOS sources, fixed and CMFB parts
XMPF1 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=570 l=0.5 nf=57 ad=84.1 as=84.1 pd=596.82 ps=596.82 $ 19 x IBIAS, with MPK1 1.1 times the tail, so a cascode never starves while slewing
XMPF2 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=570 l=0.5 nf=57 ad=84.1 as=84.1 pd=596.82 ps=596.82 $ matched to MPF1
XMPK1 FOLDP CMI VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ 3 x IBIAS, matched to MCD
XMPK2 FOLDN CMI VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ matched to MPK1

* Cascodes
XMPC1 OUTP VBPC FOLDP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.3 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ wide for a low VDSAT and L = 0.3 for its gain, so the gain holds with the output 0.41 V above VCM at ss_hot
XMPC2 OUTN VBPC FOLDN VDD sky130_fd_pr__pfet_01v8 w=400 l=0.3 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ matched to MPC1
XMNC1 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 w=200 l=0.4 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ wide for a low VDSAT and L = 0.4 for its gain, so the gain holds with the output 0.41 V below VCM at ss_hot
XMNC2 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 w=200 l=0.4 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ matched to MNC1
XMNS1 SINKP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=260 l=1 nf=52 ad=37.7 as=39.15 pd=275.08 ps=285.66 $ 13 x IBIAS, the folding current less half the tail, plus the current its low VDS costs
XMNS2 SINKN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=260 l=1 nf=52 ad=37.7 as=39.15 pd=275.08 ps=285.66 $ matched to MNS1

* Common-mode sense divider
XRP1 OUTP CMSP1 VSS sky130_fd_pr__res_high_po_0p35 l=540 $ 0.5 Mohm a segment, 2 Mohm a side costs under 1 dB of gain
XRP2 CMSP1 CMSP2 VSS sky130_fd_pr__res_high_po_0p35 l=540 $ same as XRP1
XRP3 CMSP2 CMSP3 VSS sky130_fd_pr__res_high_po_0p35 l=540 $ same as XRP1
XRP4 CMSP3 CMS VSS sky130_fd_pr__res_high_po_0p35 l=540 $ same as XRP1
XCP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=4 l=3.75 $ 30 fF carries the sense above a few MHz
XRN1 OUTN CMSN1 VSS sky130_fd_pr__res_high_po_0p35 l=540 $ matched to XRP1
XRN2 CMSN1 CMSN2 VSS sky130_fd_pr__res_high_po_0p35 l=540 $ same as XRP1
XRN3 CMSN2 CMSN3 VSS sky130_fd_pr__res_high_po_0p35 l=540 $ same as XRP1
XRN4 CMSN3 CMS VSS sky130_fd_pr__res_high_po_0p35 l=540 $ same as XRP1
XCN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=4 l=3.75 $ matched to XCP

* CMFB amplifier
XMCT CTAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 6 x IBIAS, the CMFB range covers the mirror errors over the corners
XMCS CMX CMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ L = 0.3 limits the DIBL offset
XMCR CMO VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to MCS
XMCD CMDX CMO VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ CMFB mirror diode, 1:1 to MPK1/2
XMCDC CMO VBPC CMDX VDD sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ holds MCD at the drain voltage of MPK1/2
XMCE CMEX CMX VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ dummy load balances the pair drains
XMCEC CMX VBPC CMEX VDD sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ same as MCDC

* Power-down clamps
* EN low pulls every bias gate to its rail and both outputs to VCM, so nothing floats.
* Parking the outputs at VCM shortens the wake, since the CMFB sense then starts settled.
XMXB IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXNC VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXPC VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXCO CMO EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXCX CMX EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXCI CMI EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXOP OUTP ENB VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, parks the output at VCM
XMXON OUTN ENB VCM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, parks the output at VCM

* Output compensation
XCCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ about 55 fF, what the folding pole needs at ff_cold
XCCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ matched to XCCP
.ends ota1
