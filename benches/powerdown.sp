* Powered-down supply current
.include ../circuits/sdm_core.spice
.param vdd=1.8
.include modulator.inc
.include trimcode.inc

* enable low, reset held, input on VCM
ven en_s 0 0
ren en_s en 1k
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
rinp inp vcm 100
rinn inn vcm 100

* Hold the clock low, then high after one rising edge at 1 us. A run that starts with the
* clock high leaves the StrongARM at a metastable operating point that no clock edge produces.
vclk clk_s 0 pwl(0 0 1u 0 {1u+0.1n} {vdd})
rclk clk_s clk 100

.save i(vdd) v(xdut.xcomp.op) v(xdut.xcomp.on)
.tran 1n 2u

.control
set num_threads=1
run

* average each held level and keep the worse
meas tran idd_low avg i(vdd) from=0.5u to=1u
meas tran idd_high avg i(vdd) from=1.5u to=2u
meas tran latch_p find v(xdut.xcomp.op) at=2u
meas tran latch_n find v(xdut.xcomp.on) at=2u
let idd_low_ua = abs(idd_low) * 1e6
let idd_high_ua = abs(idd_high) * 1e6
let idd_ua = (idd_low_ua + idd_high_ua + abs(idd_low_ua - idd_high_ua)) / 2
print idd_low_ua idd_high_ua idd_ua
.endc
.end
