* Wake and trim of the whole modulator with the controller RTL
.include ../circuits/sdm_core.spice
.param vdd=1.8
.param vcm={vdd/2}
.param ten=20n
.param tstop=20.8u

* supplies and bench references
vdd vdd 0 {vdd}
vrefp refp_s 0 {vcm+0.3}
rrefp refp_s vrefp 20
crefp vrefp 0 100p
vrefn refn_s 0 {vcm-0.3}
rrefn refn_s vrefn 20
crefn vrefn 0 100p
vcm cm_s 0 {vcm}
rcm cm_s vcm 20
ccm vcm 0 100p

* running clock, enable step from power-down, input at VCM
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 100
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_s en 1k
rinp inp vcm 100
rinn inn vcm 100

* Input offset: 125 nA into one summing node of integrator 1 moves the charge of a
* 5 mV differential input each cycle (I T / Cs1 with Cs1 = 250 fF), through calibration too.
vofs ofs_s 0 {vcm+0.3+1.25}
rofs ofs_s xdut.xint1.suma 10meg

xdut vdd 0 inp inn vcm vrefp vrefn clk en cal rst trim5 trim4 trim3 trim2 trim1 trim0 d clkd bg sdm_core

* Controller RTL, its outputs through the bench's 1 kohm source impedance.
* d_cosim cannot step Icarus back when ngspice rejects a time step, so an analog clock
* through a bridge had its edges counted again (READY after 1285 CLKD cycles, not 1764).
* The controller therefore takes an XSPICE clock at the instant CLKD rises, 7.5 ns into
* each period, and reads EN, bias good and D through bridges.
abridgein [en bg d] [en_l bg_l d_l] tologic
aclock 0 clkd_l controllerclock
.model controllerclock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg] init_phase=90
.model tologic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p
actrl [clkd_l en_l bg_l d_l] [cal_l rst_l t5_l t4_l t3_l t2_l t1_l t0_l ready_l bits_l sat_l] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/calibrate/sdm_ctrl.vvp"]
abridgeout [cal_l rst_l t5_l t4_l t3_l t2_l t1_l t0_l ready_l bits_l sat_l]
+ [cal_s rst_s t5_s t4_s t3_s t2_s t1_s t0_s ready bits sat] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
rcal cal_s cal 1k
rrst rst_s rst 1k
rt5 t5_s trim5 1k
rt4 t4_s trim4 1k
rt3 t3_s trim3 1k
rt2 t2_s trim2 1k
rt1 t1_s trim1 1k
rt0 t0_s trim0 1k
rready ready 0 1meg
rbits bits 0 1meg
rsat sat 0 1meg

.save v(d) v(clkd) v(ready) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.option klu
.tran 0.2n {tstop} 0 1n

.control
set num_threads=1
run
set wr_singlescale
wrdata calibrate_wave.txt v(d) v(clkd) v(ready) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
rusage totaltime
.endc
.end
