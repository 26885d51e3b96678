* Folded-cascode OTA with resistive CMFB

.subckt ota VDD VSS EN INP INN OUTP OUTN FOLDP FOLDN CMO CMI VCM IBIAS

* Enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

* Bias input and cascode gates
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2 uA/um at L = 1, the density of every NMOS source
XMNA VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1:1 copy of IBIAS for the PMOS reference
XMPA VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.7 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same density and length as MPF1/2
XMPAC VBP VBPC VBPX VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ holds MPA at the drain voltage of MPF1/2
XMNB VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1:1 copy of IBIAS
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ narrow diode leaves about 0.2 V across MPF1/2
XMPG VBNX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.7 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1:1 copy of the PMOS reference
XMPGC VBNC VBPC VBNX VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same as MPAC
XMNG VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ narrow diode leaves about 0.2 V across MNS1/2

* Input pair and tail
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 7 x IBIAS
XMI1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.25 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 2.5 uA/um as in the bias core, gm about 1.3 mS at tt
XMI2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.25 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ matched to MI1

* PMOS sources, fixed and CMFB parts
XMPF1 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=103 l=0.7 nf=10 ad=14.935 as=17.922 pd=105.9 ps=127.08 $ 5.2 x IBIAS, L = 0.7 for output resistance
XMPF2 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=103 l=0.7 nf=10 ad=14.935 as=17.922 pd=105.9 ps=127.08 $ matched to MPF1
XMPK1 FOLDP CMI VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2 x IBIAS, matched to MCD
XMPK2 FOLDN CMI VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to MPK1

* Cascodes
XMPC1 OUTP VBPC FOLDP VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ short and narrow, keeps the folding pole above 1 GHz
XMPC2 OUTN VBPC FOLDN VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to MPC1
XMNC1 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ short, for low output capacitance
XMNC2 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to MNC1
XMNS1 SINKP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5 ad=4.06 as=6.09 pd=28.9 ps=43.35 $ 3.5 x IBIAS, low density for swing
XMNS2 SINKN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=1 nf=5 ad=4.06 as=6.09 pd=28.9 ps=43.35 $ matched to MNS1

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
XMCT CTAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4 x IBIAS
XMCS CMX CMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ L = 0.3 limits the DIBL offset
XMCR CMO VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to MCS
XMCD CMDX CMO VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ CMFB mirror diode, 1:1 to MPK1/2
XMCDC CMO VBPC CMDX VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ holds MCD at the drain voltage of MPK1/2
XMCE CMEX CMX VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ dummy load balances the pair drains
XMCEC CMX VBPC CMEX VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ same as MCDC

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
* With the switch resistance in series with Cs, the feedback factor rises above 100 MHz
* and the loop crosses near the folding pole. 175 fF a side holds the crossover down.
XCCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 $ 175 fF for 65 degrees at ss_cold
XCCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 $ matched to XCCP

* Estimated wire loads
CwFP FOLDP VSS 5f $ folding node, cascode and source drains
CwFN FOLDN VSS 5f $ same as CwFP
CwOP OUTP VSS 5f $ output, cascode drains and sense taps
CwON OUTN VSS 5f $ same as CwOP

.ends ota
