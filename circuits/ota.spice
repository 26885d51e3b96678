* Folded-cascode OTA with resistive CMFB

.subckt ota VDD VSS EN INP INN OUTP OUTN FOLDP FOLDN CMO CMI VCM IBIAS

* Enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

* Bias input and cascode gates
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1 uA/um at L = 1, the unit of every NMOS mirror, 5 um fingers
XMNA VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1:1 copy of IBIAS for the PMOS reference
XMPA VBPX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ unit of every PMOS source, 5 um fingers at the length of MPF1/2
XMPAC VBP VBPC VBPX VDD sky130_fd_pr__pfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ density of MPC1/2, holds MPA at the drain voltage of MPF1/2
XMNB VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1:1 copy of IBIAS
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ narrow diode leaves 0.13 to 0.21 V across MPF1/2
XMPG VBNX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 1:1 copy of the PMOS reference
XMPGC VBNC VBPC VBNX VDD sky130_fd_pr__pfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as MPAC
XMNG VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow diode sets SINKP/N at 0.16 to 0.25 V

* Input pair and tail
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02 $ 18 x IBIAS, each side slews with 60 uA or more at ss_cold
XMI1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 1.3 mS at ss_cold and 1.5 mS at tt, twice the 0.6 mS the loop needs
XMI2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to MI1

* PMOS sources, fixed and CMFB parts
XMPF1 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=255 l=0.5 nf=51 ad=37.7 as=37.7 pd=275.08 ps=275.08 $ 17 x IBIAS, with MPK1 1.1 times the tail, so a cascode never starves while slewing
XMPF2 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=255 l=0.5 nf=51 ad=37.7 as=37.7 pd=275.08 ps=275.08 $ matched to MPF1
XMPK1 FOLDP CMI VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ 3 x IBIAS, 1.5 times MCD
XMPK2 FOLDN CMI VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ matched to MPK1

* Cascodes
XMPC1 OUTP VBPC FOLDP VDD sky130_fd_pr__pfet_01v8 w=165 l=0.3 nf=33 ad=24.65 as=24.65 pd=179.86 ps=179.86 $ 11 x IBIAS at the density of MPAC, wide for a low VDSAT at +0.40 V
XMPC2 OUTN VBPC FOLDN VDD sky130_fd_pr__pfet_01v8 w=165 l=0.3 nf=33 ad=24.65 as=24.65 pd=179.86 ps=179.86 $ matched to MPC1
XMNC1 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 w=110 l=0.4 nf=22 ad=15.95 as=17.4 pd=116.38 ps=126.96 $ wide for a low VDSAT, so the gain holds with the output 0.40 V below VCM
XMNC2 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 w=110 l=0.4 nf=22 ad=15.95 as=17.4 pd=116.38 ps=126.96 $ matched to MNC1
XMNS1 SINKP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 12 x IBIAS, the folding current less half the tail, plus the current its low VDS costs
XMNS2 SINKN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ matched to MNS1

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
XMCT CTAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 4 x IBIAS
XMCS CMX CMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 0.25 uA/um, near weak inversion, holds the output common mode within 15 mV
XMCR CMO VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to MCS
XMCD CMDX CMO VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ CMFB mirror diode, 2 x IBIAS at balance
XMCDC CMO VBPC CMDX VDD sky130_fd_pr__pfet_01v8 w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ holds MCD at the drain voltage of MPK1/2
XMCE CMEX CMX VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ dummy load balances the pair drains
XMCEC CMX VBPC CMEX VDD sky130_fd_pr__pfet_01v8 w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ same as MCDC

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

* No compensation capacitor: the cascode drains, the sense divider and the comparator load each
* output enough to keep the loop at 68 degrees or more at every corner.

* Estimated wire loads
CwFP FOLDP VSS 5f $ folding node, cascode and source drains
CwFN FOLDN VSS 5f $ same as CwFP
CwOP OUTP VSS 5f $ output, cascode drains and sense taps
CwON OUTN VSS 5f $ same as CwOP

.ends ota
