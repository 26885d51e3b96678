* Powered-down supply current
.include ../circuits/sdm_core.spice
.param vdd=1.8
.include modulator.inc
.include trimcode.inc

* enable low, clock held, input on VCM
vclk clk_s 0 0
rclk clk_s clk 100
ven en_s 0 0
ren en_s en 1k
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
rinp inp vcm 100
rinn inn vcm 100

.save i(vdd)
.tran 1n 2u
.meas tran idd_avg avg i(vdd) from=1u to=2u
.meas tran idd_ua param='abs(idd_avg)*1e6'
.end
