* StrongARM comparator with SR latch

.subckt comparator VDD VSS INP INN CLK D DB

* Tail and input pair
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ fast discharge of the pair drains
xinp xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ lvt keeps the pair on at 0.81 V at ss_cold, 2 to 4 fF input
xinn xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ matched to xinp

* Regenerative latch
* PMOS at l=0.2 because the l=0.15 pfet leaks about 0.1 uA/um at ff 105 C.
* The lvt NMOS halve the decision time at ss_cold, 1.62 V.
xlnp op on xp VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ regeneration gm for 1.3 ns at ss_cold
xlnn on op xn VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ matched to xlnp
xlpp op on VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ restores the winning side
xlpn on op VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ matched to xlpp

* Reset to VDD while CLK is low
xrop op CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.2 ad=0.232 as=0.232 pd=2.18 ps=2.18      $ resets within a few hundred ps
xron on CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.2 ad=0.232 as=0.232 pd=2.18 ps=2.18      $ matched to xrop
xrxp xp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.2 ad=0.232 as=0.232 pd=2.18 ps=2.18      $ clears the pair drains, no memory
xrxn xn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.2 ad=0.232 as=0.232 pd=2.18 ps=2.18      $ matched to xrxp

* Isolation inverters
* The SR gates load op and on by an amount that depends on the held state, which
* showed as a memory larger than 1 mV. Two small inverters give a state-free load.
xi1n opi op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum load on op
xi1p opi op VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n oni on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ matched to xi1n
xi2p oni on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3n sb opi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ drives one SR gate
xi3p sb opi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4n rb oni VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ matched to xi3n
xi4p rb oni VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR latch, set by sb low
xsna q sb mq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26       $ series pair, twice minimum
xsnb mq qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspa q sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26       $ second input held by the latch
xspb q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrna qb rb mqb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ mirror of the set gate
xrnb mqb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrpa qb rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrpb qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Output buffers
xb1n qi q VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98        $ small load on the latch
xb1p qi q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb2n D qi VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ gating gates in the clock generator plus 30 fF of logic
xb2p D qi VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb3n qbi qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98      $ balances the latch load
xb3p qbi qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb4n DB qbi VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same drive as D
xb4p DB qbi VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Wire estimates
Cw1 op VSS 2f     $ latch output to its isolation inverter
Cw2 on VSS 2f     $ latch output to its isolation inverter

.ends comparator
