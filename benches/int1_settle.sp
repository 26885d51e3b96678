* First integrator settling from the clock generator
.param vdd=1.8
.param vcm={vdd/2}
.param tstep=37.5n
.param tlong=25n
.param tedge={tstep+tlong+15n}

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

* Start in p2 with EN high and the integrators in reset, run three cycles, release the reset
* in the last p1, then stretch one p2 to 25 ns for the step from reset. One normal cycle brings
* the output back to about 0.36 V, and a second stretched p2 takes it to the swing edge.
vclk clk_s 0 pwl(0 0 2.5n 0 2.6n {vdd} 7.5n {vdd} 7.6n 0 12.5n 0 12.6n {vdd} 17.5n {vdd} 17.6n 0
+ 22.5n 0 22.6n {vdd} 27.5n {vdd} 27.6n 0 32.5n 0 32.6n {vdd}
+ {tstep} {vdd} {tstep+0.1n} 0 {tstep+tlong} 0 {tstep+tlong+0.1n} {vdd}
+ {tstep+tlong+5n} {vdd} {tstep+tlong+5.1n} 0 {tstep+tlong+10n} 0 {tstep+tlong+10.1n} {vdd}
+ {tedge} {vdd} {tedge+0.1n} 0 {tedge+tlong} 0 {tedge+tlong+0.1n} {vdd})
rclk clk_s clk 100
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 pwl(0 {vdd} 35n {vdd} 35.1n 0)
rrst rst_s rst 1k
vcal cal 0 0
vhigh high_s 0 {vdd}
rhigh high_s high 1k

* Worst step from reset: +0.3 V in against a -1 decision, 0.45 V differential at the output.
* Then +0.42 V against a +1 decision takes 0.09 V off, and the same worst step ends near 0.8 V,
* the swing edge of 0.4 V a side. D changes only in p1. The input moves 12.5 ns into the long p2,
* after the 4 ns reading, because its edge couples through the open input switches and moved
* that reading by 0.4 mV when it came just before it.
vd d_s 0 pwl(0 0 {tstep+tlong+2.5n} 0 {tstep+tlong+2.6n} {vdd} {tstep+tlong+12.5n} {vdd} {tstep+tlong+12.6n} 0)
rd d_s d 1k
vinp inp_s 0 pwl(0 {vcm+0.15} {tstep+12.5n} {vcm+0.15} {tstep+12.6n} {vcm+0.21} {tstep+tlong+7.5n} {vcm+0.21}
+ {tstep+tlong+7.6n} {vcm+0.15})
rinp inp_s inp 100
vinn inn_s 0 pwl(0 {vcm-0.15} {tstep+12.5n} {vcm-0.15} {tstep+12.6n} {vcm-0.21} {tstep+tlong+7.5n} {vcm-0.21}
+ {tstep+tlong+7.6n} {vcm-0.15})
rinn inn_s inn 100

* integrator 1 in its place, loaded by integrator 2 and the comparator, an ammeter in its bias line
xbias vdd 0 en ib1 ib2 ibr bg bias
vib1 ib1 ib1m 0
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
xtrimdac vdd 0 en iref high 0 0 0 0 0 foldp foldn trimdac
xclock vdd 0 clk d cal p1 p1b p2 p2b p1d p1db p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb clkd clockgen
xint1 vdd 0 en inp inn vcm vrefp vrefn p1 p1b p2 p2b p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb rst
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1m integrator1
xint2 vdd 0 en u1p u1n vcm vrefp vrefn p1 p1b p2 p2b p1d p1db p2dp p2dpb p2dn p2dnb rst
+ u2p u2n u2p u2n cm2 cm2 ib2 integrator2
xcomp vdd 0 u2p u2n p1 dq dqb comparator

* Operating point aids
* The constant-gm core also has a zero-current solution, so its nodes and the gates its
* outputs feed start from their working levels, as do the phase lines. With CLK low the
* comparator's SR latch holds either state, so the operating point is taken with its
* outputs held, which the transient then releases.
* At -40 C the off devices leave floating nodes in the logic, and a gmin of 1e-10 (10 Gohm
* at each junction) lets the operating point converge without the transient fallback.
.nodeset v(xbias.vn)=0.62 v(xbias.vp)=0.5 v(ib1)=0.7 v(ib2)=0.7 v(ibr)=0.75
.nodeset v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0 v(p1d)=0 v(p1db)={vdd} v(p1din)=0 v(p1dinb)={vdd}
+ v(p1dcal)=0 v(p1dcalb)={vdd}
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd}
.option gmin=1e-10

.control
set num_threads=1
save v(vdd) v(p2) v(u1p) v(u1n) i(vib1) v(xcomp.q)
tran 10p 104.5n

* Reject an operating point where the bias core sits at zero current
meas tran ibias_ota1 find i(vib1) at=0
let ibias_ota1_ua = ibias_ota1 * 1e6
print ibias_ota1_ua
if ibias_ota1_ua < 1
  echo "error: OTA1 bias current of $&ibias_ota1_ua uA at the operating point"
  quit 1
end

* Read each stretched p2 4 ns after it rises against the value held at its end
let half = v(vdd)[0] / 2
let out = v(u1p) - v(u1n)

* Step from reset, p2 from about 39 to 63 ns
meas tran reset_rise when v(p2)=$&half rise=1 td=35n
meas tran reset_fall when v(p2)=$&half fall=1 td=40n
let before = reset_rise - 0.2n
let probe = reset_rise + 4n
let end = reset_fall - 0.2n
meas tran reset_start find out at=$&before
meas tran reset_at_4ns find out at=$&probe
meas tran reset_final find out at=$&end
let reset_error_pct = abs(reset_at_4ns - reset_final) / abs(reset_final - reset_start) * 100
let reset_step_v = reset_final - reset_start

* Step ending at the swing edge, p2 from about 79 to 103 ns
meas tran edge_rise when v(p2)=$&half rise=1 td=75n
meas tran edge_fall when v(p2)=$&half fall=1 td=80n
let before = edge_rise - 0.2n
let probe = edge_rise + 4n
let end = edge_fall - 0.2n
meas tran edge_start find out at=$&before
meas tran edge_at_4ns find out at=$&probe
meas tran edge_final find out at=$&end
let edge_error_pct = abs(edge_at_4ns - edge_final) / abs(edge_final - edge_start) * 100
let edge_step_v = edge_final - edge_start

* Report the worse step and the shorter stretched p2
let error_pct = (reset_error_pct + edge_error_pct + abs(reset_error_pct - edge_error_pct)) / 2
let reset_long = (reset_fall - reset_rise) * 1e9
let edge_long = (edge_fall - edge_rise) * 1e9
let p2_long_ns = (reset_long + edge_long - abs(reset_long - edge_long)) / 2
print error_pct reset_error_pct reset_step_v edge_error_pct edge_step_v edge_final p2_long_ns

* Keep both steps for the datasheet
set wr_singlescale
wrdata int1_settle_step.txt out v(p2)
.endc
.end
