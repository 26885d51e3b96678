* Modulator tone at -6 dBFS
.include ../circuits/sdm_core.spice
.param vdd=1.8
.include modulator.inc
.include trimcode.inc
.include clocking.inc

.param ftone=488.28125k
.param phase=0
.param tstop=11.1u

* -6 dBFS differential tone through the source impedance
vinp inp_s 0 sin({vcm} 0.15 {ftone} 0 0 {phase})
rinp inp_s inp 100
vinn inn_s 0 sin({vcm} -0.15 {ftone} 0 0 {phase})
rinn inn_s inn 100

.save v(d) v(clkd) v(vdd) i(vdd)
.option klu
.tran 0.2n {tstop}

.control
run

* Take the supply power over the record, after the wake
meas tran idd_avg avg i(vdd) from=2u to=11.1u
meas tran vdd_avg avg v(vdd) from=2u to=11.1u
let power_mw = -idd_avg * vdd_avg * 1000
print power_mw

* Write the decisions for the post script
set wr_singlescale
wrdata tone_bits.txt v(d) v(clkd)
.endc
.end
