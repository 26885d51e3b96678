* Two-phase clock generator

* Inverter
* PMOS at l=0.2 everywhere: at l=0.15 the pfet leaks about 0.1 uA/um at ff 105 C.
.subckt clockgen_inv A Y VDD VSS wn=1 wp=2
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_inv

* Two-input NAND, A next to the output
.subckt clockgen_nand2 A B Y VDD VSS wn=1 wp=1
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nand2

* Two-input NOR, A next to the output
.subckt clockgen_nor2 A B Y VDD VSS wn=0.5 wp=2
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mid B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nor2

.subckt clockgen VDD VSS CLK D CAL P1 P1B P2 P2B P1D P1DB P1DIN P1DINB P1DCAL P1DCALB P2DP P2DPB P2DN P2DNB CLKD

* Clock and control inputs
* The p2 half takes the clock one stage after the p1 half, which evens out the two phase widths.
xck1 CLK ck1 VDD VSS clockgen_inv wn=0.7 wp=1.4           $ sees only the 100 ohm source
xck2 ck1 ckt VDD VSS clockgen_inv wn=1 wp=2               $ one NAND input and xck3
xck3 ckt ckb VDD VSS clockgen_inv wn=0.7 wp=1.4           $ one NAND input
xcal CAL calb VDD VSS clockgen_inv wn=0.42 wp=0.84        $ static during p1d
xdb D db VDD VSS clockgen_inv wn=0.42 wp=0.84             $ static during p2d

* Phase 1 latch half
* The feedback is taken from the gated p2d lines after their drivers, so p1 starts
* only once those switches are open. The skewed stages speed up only the edges on
* that path, because the PMOS at l=0.2 is slow at ss_cold.
xf2 P2DP P2DN f2 VDD VSS clockgen_nor2 wn=0.5 wp=6       $ wide series PMOS, its rise is on the gap path
xn1 ckt f2 n1 VDD VSS clockgen_nand2 wn=4 wp=2           $ skewed for a fast fall into a1
xa1 n1 a1 VDD VSS clockgen_inv wn=2 wp=10                $ skewed for a fast rise into xa2 and xo1b
xa2 a1 a2 VDD VSS clockgen_inv wn=6 wp=5                 $ skewed for a fast fall, drives xo1, xd1 and two gates

* Phase 1 delay chain
xd1 a2 d1 VDD VSS clockgen_inv wn=4 wp=4                 $ fast fall sets the p1 to p1d delay
xd2 d1 d2 VDD VSS clockgen_inv wn=1.5 wp=3               $ drives xo1d only

* Phase 1 gating by CAL
* Each complement is one stage ahead of its line, so the lines fed back open last.
xgit a2 CAL git VDD VSS clockgen_nor2 wn=1.5 wp=6         $ P1DINB pre-driver
xgib d1 calb gib VDD VSS clockgen_nand2 wn=3 wp=8        $ P1DIN pre-driver, fast rise ends p1d
xgct a2 calb gct VDD VSS clockgen_nor2 wn=1.5 wp=6        $ P1DCALB pre-driver
xgcb d1 CAL gcb VDD VSS clockgen_nand2 wn=3 wp=8         $ P1DCAL pre-driver, fast rise ends p1d

* Phase 1 drivers
xo1 a2 P1 VDD VSS clockgen_inv wn=3 wp=12                $ the comparator and wire
xo1b a1 P1B VDD VSS clockgen_inv wn=4 wp=11              $ top-plate PMOS gates of both integrators and wire
xo1d d2 P1D VDD VSS clockgen_inv wn=4 wp=11              $ four NMOS gates and wire
xo1db d1 P1DB VDD VSS clockgen_inv wn=4 wp=11            $ four PMOS gates and wire
xo1i gib P1DIN VDD VSS clockgen_inv wn=4 wp=11           $ four NMOS gates, wire and xf1
xo1ib git P1DINB VDD VSS clockgen_inv wn=4 wp=11         $ four PMOS gates and wire
xo1c gcb P1DCAL VDD VSS clockgen_inv wn=4 wp=11          $ four NMOS gates, wire and xf1
xo1cb gct P1DCALB VDD VSS clockgen_inv wn=4 wp=11        $ four PMOS gates and wire

* Phase 2 latch half
xf1 P1DIN P1DCAL f1 VDD VSS clockgen_nor2 wn=0.5 wp=6    $ wide series PMOS, its rise is on the gap path
xn2 ckb f1 n2 VDD VSS clockgen_nand2 wn=4 wp=2           $ skewed for a fast fall into b1
xb1 n2 b1 VDD VSS clockgen_inv wn=2 wp=10                $ skewed for a fast rise into xb2 and xo2b
xb2 b1 b2 VDD VSS clockgen_inv wn=6 wp=5                 $ skewed for a fast fall, drives xo2, xe1 and two gates

* Phase 2 gating stage
xe1 b2 e1 VDD VSS clockgen_inv wn=4 wp=6                 $ two gates and xk1, keeps p2d within 0.3 ns of p2

* Phase 2 gating by D
xgpt b2 db gpt VDD VSS clockgen_nor2 wn=1.5 wp=6          $ P2DPB pre-driver
xgpb e1 D gpb VDD VSS clockgen_nand2 wn=4 wp=8           $ P2DP pre-driver
xgnt b2 D gnt VDD VSS clockgen_nor2 wn=1.5 wp=6           $ P2DNB pre-driver
xgnb e1 db gnb VDD VSS clockgen_nand2 wn=4 wp=8          $ P2DN pre-driver

* Phase 2 drivers
xo2 b2 P2 VDD VSS clockgen_inv wn=3 wp=12                $ wire, fast rise
xo2b b1 P2B VDD VSS clockgen_inv wn=4 wp=11              $ top-plate PMOS gates of both integrators and wire
xo2p gpb P2DP VDD VSS clockgen_inv wn=4 wp=11            $ four NMOS gates, wire and xf2
xo2pb gpt P2DPB VDD VSS clockgen_inv wn=4 wp=11          $ four PMOS gates and wire
xo2n gnb P2DN VDD VSS clockgen_inv wn=4 wp=11            $ four NMOS gates, wire and xf2
xo2nb gnt P2DNB VDD VSS clockgen_inv wn=4 wp=11          $ four PMOS gates and wire

* CLKD delay, two RC sections
* Poly and MIM spread less over the corners (1.7 to 1 from ss_cold to ff_cold) than gates (2.2 to 1).
* The sections see opposite edges, so a shift of the inverter thresholds cancels to first order.
xk1 e1 k1 VDD VSS clockgen_inv wn=1 wp=3                  $ low resistance next to xr1
xr1 k1 r1 VSS sky130_fd_pr__res_high_po_0p35 l=22         $ about 24 kohm
xc1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4             $ about 34 fF, tau near 0.85 ns
xk2 r1 k2 VDD VSS clockgen_inv wn=1 wp=3                  $ threshold near VDD/2, drives xr2
xr2 k2 r2 VSS sky130_fd_pr__res_high_po_0p35 l=22         $ about 24 kohm
xc2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4             $ about 34 fF, tau near 0.85 ns
xk3 r2 k3 VDD VSS clockgen_inv wn=0.7 wp=2                $ squares the slow edge
xk4 k3 CLKD VDD VSS clockgen_inv wn=1.5 wp=5              $ about 30 fF of logic

* Wire estimates
Cw1 a2 VSS 5f     $ a2 runs to four drivers and gates
Cw2 b2 VSS 5f     $ b2 runs to four drivers and gates
Cw3 f1 VSS 3f     $ feedback across the cell
Cw4 f2 VSS 3f     $ feedback across the cell

.ends clockgen
