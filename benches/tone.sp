* Modulator tone at -6 dBFS
.include ../circuits/sdm_core.spice
.param vdd=1.8
.include modulator.inc
.include trimcode.inc
.include clocking.inc

.param ftone=488.28125k
.param phase=0
.param tstop=10.5u

* -6 dBFS differential tone through the source impedance
vinp inp_s 0 sin({vcm} 0.15 {ftone} 0 0 {phase})
rinp inp_s inp 100
vinn inn_s 0 sin({vcm} -0.15 {ftone} 0 0 {phase})
rinn inn_s inn 100

.save v(d) v(clkd) v(vdd) i(vdd)
.option klu
.tran 0.2n {tstop} 0 1n

.control
set num_threads=1
run

* Show the operating point has the bias running
meas tran idd_op find i(vdd) at=0
let op_supply_ma = -idd_op * 1000
print op_supply_ma

* Take the supply power over the record
meas tran idd_avg avg i(vdd) from=0.5u to=10.5u
meas tran vdd_avg avg v(vdd) from=0.5u to=10.5u
let power_mw = -idd_avg * vdd_avg * 1000
print power_mw

* Write the decisions for the post script
set wr_singlescale
wrdata tone_bits.txt v(d) v(clkd)
.endc
.end
