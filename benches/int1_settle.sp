* First integrator settling from the clock generator
.param vdd=1.8
.param vcm={vdd/2}
.param tstep=1.04u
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

* Hold the clock in p1 while the bias wakes, run three cycles, then stretch one p2 to 25 ns
vclk clk_s 0 pwl(0 {vdd} 1.0u {vdd} 1.0001u 0 1.005u 0 1.0051u {vdd} 1.01u {vdd} 1.0101u 0 1.015u 0 1.0151u {vdd}
+ 1.02u {vdd} 1.0201u 0 1.025u 0 1.0251u {vdd} 1.03u {vdd} 1.0301u 0 1.035u 0 1.0351u {vdd}
+ {tstep} {vdd} {tstep+0.1n} 0 {tstep+tlong} 0 {tstep+tlong+0.1n} {vdd})
rclk clk_s clk 100
ven en_s 0 pwl(0 0 20n 0 21n {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 {vdd} 1.0325u {vdd} 1.0326u 0)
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

* integrator 1 in its place, loaded by integrator 2 and the comparator
xbias vdd 0 en ib1 ib2 ibr bias
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
xtrimdac vdd 0 en iref high 0 0 0 0 0 foldp foldn trimdac
xclock vdd 0 clk d cal p1 p1b p2 p2b p1d p1db p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb clkd clockgen
xint1 vdd 0 en inp inn vcm vrefp vrefn p1 p1b p2 p2b p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb rst
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1 integrator1
xint2 vdd 0 en u1p u1n vcm vrefp vrefn p1 p1b p2 p2b p1d p1db p2dp p2dpb p2dn p2dnb rst
+ u2p u2n u2p u2n cm2 cm2 ib2 integrator2
xcomp vdd 0 u2p u2n p1 dq dqb comparator

.save v(vdd) v(p2) v(u1p) v(u1n)
.tran 10p {tstep+tlong+2n}

.control
run
let half = v(vdd)[0] / 2
let out = v(u1p) - v(u1n)

* Compare the output 4 ns after p2 rises with the value held at the end of the long p2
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
.endc
.end
