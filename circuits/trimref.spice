* Trim current reference

* Error amplifier. OUT rises with INP. The lvt pair keeps its tail node at 0.35 V
* or more with INN at VREFP = 1.11 V on a 1.62 V supply.
.subckt trimref_amp VDD VSS EN INP INN IBIAS OUT

* invert the enable, L = 0.5 for low leakage at 105 C
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mirror IBIAS into the tail, 10 uA in and 5 uA out (2:1). The tail slews GATE down from
* VDD at wake, and at 2.5 uA the trim current arrived 0.9 us after enable at ss_cold.
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp the bias gate in power-down, minimum size
xoff IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, lvt and W/L = 1 for headroom at ss_cold
xinp mirror INP sourcep VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn OUT INN sourcen VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Degenerate the pair with R_T's material (50 kohm, 0.13 V drop). The loop's
* unity-gain frequency then follows 1/R_D as its second pole at SENSE follows
* 1/R_T, so the phase margin holds over the resistor corners.
xrdp sourcep tail VSS sky130_fd_pr__res_high_po_0p35 l=50
xrdn sourcen tail VSS sky130_fd_pr__res_high_po_0p35 l=50

* load the pair with an lvt mirror for headroom at 1.62 V
xloadd mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload OUT mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trimref_amp

* Pass device, R_T and the output mirror. I_RT = (VREFP - VREFN)/R_T flows from
* SENSE through R_T into the VREFN pin, and IREF sources 10 I_RT.
.subckt trimref_pass VDD VSS EN GATE SENSE VREFN IREF

* hold the mirror gates at VDD in power-down, minimum size
xoff GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set the dominant pole on GATE, 0.3 pF beside 1.3 pF of PMOS gates
xcc VDD GATE sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* pass device, W = 6 so that VSG stays under 0.9 V at ss_cold and the
* amplifier output keeps its pair saturated; L = 4 for the 1:10 ratio
xpass SENSE GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* copy 10 I_RT to IREF with ten units of the pass device
xout1 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout2 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout3 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout4 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout5 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout6 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout7 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout8 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout9 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout10 IREF GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* R_T is 101 kohm at tt for I_RT = 5.9 uA, so I_u = 10 I_RT/32 = 1.85 uA in the DAC, a 0.99 mV step with OTA1.
* Retrim I_u by its length (about 1 kohm per um). Keep the 0.35 um width of R_B.
xrt SENSE VREFN VSS sky130_fd_pr__res_high_po_0p35 l=101

* estimated wire loads
CwGate GATE VSS 5f
CwSense SENSE VSS 5f

.ends trimref_pass

.subckt trimref VDD VSS EN VREFP VREFN IBIAS IREF
xamp VDD VSS EN SENSE VREFP IBIAS GATE trimref_amp
xpass VDD VSS EN GATE SENSE VREFN IREF trimref_pass
.ends trimref
