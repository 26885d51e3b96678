Comparator decision time at 1 mV
* Sign-off supplies vdd, temperature and models. The include serves hand runs.
.include ../circuits/comparator.spice
.option method=gear

* Supplies
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* Bench clock, 100 MHz, 100 ps edges through 100 ohm
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clksrc clk 100

* Inputs at VDD/2 +- 0.5 mV through 1 kohm, sign flipped in every reset phase
vinp inpsrc 0 pulse({vdd/2+0.5m} {vdd/2-0.5m} 8.5n 100p 100p 9.9n 20n)
vinn innsrc 0 pulse({vdd/2-0.5m} {vdd/2+0.5m} 8.5n 100p 100p 9.9n 20n)
rinp inpsrc inp 1k
rinn innsrc inn 1k

xdut vdd 0 inp inn clk d db comparator

* Output loads, clock generator gating plus logic, about 30 fF each
.subckt comparator_bench_gate a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator_bench_gate
xld1 d aux 0 comparator_bench_gate
xld2 d aux 0 comparator_bench_gate
xld3 d aux 0 comparator_bench_gate
xld4 d aux 0 comparator_bench_gate
xldb1 db aux 0 comparator_bench_gate
xldb2 db aux 0 comparator_bench_gate
xldb3 db aux 0 comparator_bench_gate
xldb4 db aux 0 comparator_bench_gate
cwd d 0 10f
cwdb db 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(d) i(vdd) v(inp) v(inpsrc) v(inn) v(innsrc)
tran 5p 121n
let vh = 0.5*v(vdd)[0]
let worst = 0
let errors = 0
* check cycles 2 to 12, D alternates from cycle 2 on
let k = 2
while k <= 12
  let t0 = 1n + (k - 1)*10n
  meas tran tck when v(clk)=$&vh rise=1 td=$&t0
  let tck = tck
  let tsample = tck + 3.5n
  meas tran dval find v(d) at=$&tsample
  let expect = k - 2*floor(k/2)
  if (dval > vh) ne (expect > 0.5)
    let errors = errors + 1
  end
  meas tran tdec when v(d)=$&vh cross=1 td=$&tck
  let dt = tdec - tck
  if dt > worst
    let worst = dt
  end
  let k = k + 1
end
let worstns = worst*1e9
echo "decision_ns = $&worstns"
echo "errors = $&errors"
meas tran iavg avg i(vdd) from=21n to=121n
let pw = -iavg*v(vdd)[0]*1e6
echo "power_uw = $&pw"

* report the kick on the 1 kohm sources, common mode and differential
let kcm = abs(v(inp) + v(inn) - v(inpsrc) - v(innsrc))/2
let kdm = abs(v(inp) - v(inn) - v(inpsrc) + v(innsrc))
meas tran kickcm max kcm from=21n to=121n
meas tran kickdm max kdm from=21n to=121n
let kickcmmv = 1e3*kickcm
let kickdmmv = 1e3*kickdm
echo "kickback_cm_mv = $&kickcmmv"
echo "kickback_diff_mv = $&kickdmmv"
.endc
.end
