* Running clock from an enabled operating point
* The operating point has EN high, RST high and CLK low (p2), because a StrongARM at an
* operating point with CLK high is metastable. The wake has its own testbench.
.param trst=57.5n
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 100
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+0.1n} 0)
rrst rst_s rst 1k
