* Constant-gm bias with start-up

.subckt bias VDD VSS EN IB_OTA1 IB_OTA2 IB_REF

* Enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

* Core
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair's type; 4x the area of 4/0.25 at equal W/L halves the mismatch spread at ss_cold
XMN2a VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units of MN1, K = 4
XMN2b VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units of MN1, K = 4
XMN2c VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units of MN1, K = 4
XMN2d VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units of MN1, K = 4
XMP1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 1 for mirror accuracy
XMP2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to MP1
XRB RS VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.4 $ R_B, about 4.3 kohm for 10 uA at tt

* Outputs
* Not cascoded: at 1.62 V a cascode would leave too little room above the 0.5 to 1.0 V of the
* consumer diode, and the unit drains already sit within 0.5 V of the MP2 diode.
XMO1A IB_OTA1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of MP2 give 20 uA
XMO1B IB_OTA1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
XMO2 IB_OTA2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
XMO3 IB_REF VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA

* Start-up
* ST is charged to VDD while EN is low. When EN rises, MST and MSE pull VP toward VN
* until the core current turns on MSD, which then holds ST at VSS with no current.
* EN must have been low for about 10 ns beforehand.
XMSP ST EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, precharges ST while disabled
XMST VP ST SX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the core only needs a nudge
XMSE SX EN VN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MST
XMSD ST VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so that it turns on at the VN of ss_cold
XCS ST VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF keeps ST up against MSD for a few ns

* Power-down clamps
XMXP VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail
XMXN VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, holds a node at its rail

.ends bias
