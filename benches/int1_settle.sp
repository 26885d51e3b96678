* First integrator settling from the clock generator
.param vdd=1.8
.param vcm={vdd/2}
.param tstep=37.5n
.param tlong=25n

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
* in the last p1, then stretch one p2 to 25 ns
vclk clk_s 0 pwl(0 0 2.5n 0 2.6n {vdd} 7.5n {vdd} 7.6n 0 12.5n 0 12.6n {vdd} 17.5n {vdd} 17.6n 0
+ 22.5n 0 22.6n {vdd} 27.5n {vdd} 27.6n 0 32.5n 0 32.6n {vdd}
+ {tstep} {vdd} {tstep+0.1n} 0 {tstep+tlong} 0 {tstep+tlong+0.1n} {vdd})
rclk clk_s clk 100
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 pwl(0 {vdd} 35n {vdd} 35.1n 0)
rrst rst_s rst 1k
vcal cal 0 0
vhigh high_s 0 {vdd}
rhigh high_s high 1k

* Worst step from reset: +0.3 V in against a -1 decision, 0.45 V differential at the output
vd d_s 0 0
rd d_s d 1k
vinp inp_s 0 {vcm+0.15}
rinp inp_s inp 100
vinn inn_s 0 {vcm-0.15}
rinn inn_s inn 100

* integrator 1 in its place, loaded by integrator 2 and the comparator, an ammeter in its bias line
xbias vdd 0 en ib1 ib2 ibr bias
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
tran 10p 64.5n

* Reject an operating point where the bias core sits at zero current
meas tran ibias_ota1 find i(vib1) at=0
let ibias_ota1_ua = ibias_ota1 * 1e6
print ibias_ota1_ua
if ibias_ota1_ua < 1
  echo "error: OTA1 bias current of $&ibias_ota1_ua uA at the operating point"
  quit 1
end

* Compare the output 4 ns after p2 rises with the value held at the end of the long p2
let half = v(vdd)[0] / 2
let out = v(u1p) - v(u1n)
meas tran p2_rise when v(p2)=$&half rise=last
meas tran p2_fall when v(p2)=$&half fall=last
let before = p2_rise - 0.2n
let probe = p2_rise + 4n
let end = p2_fall - 0.2n
meas tran start find out at=$&before
meas tran at_4ns find out at=$&probe
meas tran final find out at=$&end
let error_pct = abs(at_4ns - final) / abs(final - start) * 100
let step_v = final - start
let p2_long_ns = (p2_fall - p2_rise) * 1e9
print error_pct step_v p2_long_ns

* Keep the step for the datasheet
set wr_singlescale
wrdata int1_settle_step.txt out v(p2)
.endc
.end
