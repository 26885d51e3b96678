* Running clock, enable and reset release
.param trst=0.6075u
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 100
ven en_s 0 pwl(0 0 20n 0 21n {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+0.1n} 0)
rrst rst_s rst 1k
