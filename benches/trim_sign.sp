* Trim polarity on the whole modulator
.include ../circuits/sdm_core.spice
.param vdd=1.8
.include modulator.inc
.include clocking.inc
.param cal=1
.param tswitch={trst+3u}
.param tstop={trst+6.02u}

* input on VCM; calibration shorts it anyway
rinp inp vcm 100
rinn inn vcm 100

* code 0 for 300 cycles, then code 63
vt5 t5_s 0 pwl(0 0 {tswitch} 0 {tswitch+0.1n} {vdd})
rt5 t5_s trim5 1k
vt4 t4_s 0 pwl(0 0 {tswitch} 0 {tswitch+0.1n} {vdd})
rt4 t4_s trim4 1k
vt3 t3_s 0 pwl(0 0 {tswitch} 0 {tswitch+0.1n} {vdd})
rt3 t3_s trim3 1k
vt2 t2_s 0 pwl(0 0 {tswitch} 0 {tswitch+0.1n} {vdd})
rt2 t2_s trim2 1k
vt1 t1_s 0 pwl(0 0 {tswitch} 0 {tswitch+0.1n} {vdd})
rt1 t1_s trim1 1k
vt0 t0_s 0 pwl(0 0 {tswitch} 0 {tswitch+0.1n} {vdd})
rt0 t0_s trim0 1k

.save v(d) v(clkd) i(vdd)
.option klu
.tran 0.2n {tstop} 0 1n

.control
set num_threads=1
run

* Show the operating point has the bias running
meas tran idd_op find i(vdd) at=0
let op_supply_ma = -idd_op * 1000
print op_supply_ma

set wr_singlescale
wrdata trim_sign_bits.txt v(d) v(clkd)
.endc
.end
