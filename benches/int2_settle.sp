* Second integrator settling from the clock generator
.param vdd=1.8
.param vcm={vdd/2}
.param tlow=15n

* Step table: first integrator input (differential), decision for its cycle and for the step
* Integrator 1 takes u1 = (x - y1)/2 in one cycle, then integrator 2 steps by (u1 - y2)/2. The
* steps of u2 are +0.71 and -0.71 V differential (the bottom plates move 0.71 V a side), +0.62 V,
* which ends at +0.31 V a side on the loop's swing edge, +0.30 V, and +0.09 and -0.09 V.
.param step=1
.param vx={step==1 ? 1.04 : step==2 ? -1.04 : step==3 ? 0.68 : step==4 ? -0.6 : step==5 ? -0.24 : 0.24}
.param dfirst={(step==2 || step==5) ? 1 : 0}
.param dstep={(step==2 || step==6) ? 1 : 0}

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

* Start in p2 with both integrators in reset and run one cycle. Integrator 1 leaves reset in
* the first p1 and integrates once, integrator 2 leaves reset in the second p1 and takes its
* step in the next p2, which lasts tlow (5 ns for the real clock, longer for the final value).
vclk clk_s 0 pwl(0 0 2.5n 0 2.6n {vdd} 7.5n {vdd} 7.6n 0 12.5n 0 12.6n {vdd} 17.5n {vdd} 17.6n 0
+ {17.5n+tlow} 0 {17.6n+tlow} {vdd})
rclk clk_s clk 100
ven en_s 0 {vdd}
ren en_s en 1k
vrst1 rst1_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rrst1 rst1_s rst1 1k
vrst2 rst2_s 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
rrst2 rst2_s rst2 1k
vcal cal 0 0
vhigh high_s 0 {vdd}
rhigh high_s high 1k

* decision forced by the bench, changed in the p1 before the step
vd d_s 0 pwl(0 {dfirst*vdd} 15n {dfirst*vdd} 15.1n {dstep*vdd})
rd d_s d 1k
vinp inp_s 0 {vcm+vx/2}
rinp inp_s inp 100
vinn inn_s 0 {vcm-vx/2}
rinn inn_s inn 100

* integrator 2 in its place, fed by integrator 1 and loaded by the comparator, an ammeter in its bias line
xbias vdd 0 en ib1 ib2 ibr bg bias
vib2 ib2 ib2m 0
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
xtrimdac vdd 0 en iref high 0 0 0 0 0 foldp foldn trimdac
xclock vdd 0 clk d cal p1 p1b p2 p2b p1d p1db p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb clkd clockgen
xint1 vdd 0 en inp inn vcm vrefp vrefn p1 p1b p2 p2b p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb rst1
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1 integrator1
xint2 vdd 0 en u1p u1n vcm vrefp vrefn p1 p1b p2 p2b p1d p1db p2dp p2dpb p2dn p2dnb rst2
+ u2p u2n u2p u2n cm2 cm2 ib2m integrator2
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
save v(vdd) v(p1) v(p2) v(u2p) v(u2n) i(vib2) v(xcomp.op) v(xcomp.on)
set error_worst = 0
set decision_worst = 0

foreach index 1 2 3 4 5 6
  alterparam step = $index

  * Stretched p2 for the final value
  alterparam tlow = 15n
  reset
  tran 10p 34n

  * Reject an operating point where the bias core sits at zero current
  meas tran ibias_ota2 find i(vib2) at=0
  if ibias_ota2 < 1e-6
    echo "error: OTA2 bias current of $&ibias_ota2 A at the operating point"
    quit 1
  end

  * Compare the output 4 ns after p2 rises with the value held at the end of the long p2
  let half = v(vdd)[0] / 2
  let out = v(u2p) - v(u2n)
  meas tran p2_rise when v(p2)=$&half rise=last
  meas tran p2_fall when v(p2)=$&half fall=last
  let before = p2_rise - 0.2n
  let probe = p2_rise + 4n
  let end = p2_fall - 0.2n
  meas tran start find out at=$&before
  meas tran at_4ns find out at=$&probe
  meas tran final find out at=$&end
  let step_v = final - start
  let error = abs(at_4ns - final) / abs(step_v) * 100
  set final_v = "$&final"
  set step_size = "$&step_v"
  set step_error = "$&error"
  if error > $error_worst
    set error_worst = "$&error"
  end

  * Real clock: read the output when the comparator decides after p1 rises
  * The comparator has decided once its latch outputs part by 0.1 V. Its regeneration then
  * kicks u2 by up to 3 mV for about 100 ps, too late to change the decision, so the
  * reading is taken at that instant rather than when the outputs part by half the supply.
  alterparam tlow = 5n
  reset
  tran 10p 25n
  let half = v(vdd)[0] / 2
  let out = v(u2p) - v(u2n)
  let latch = abs(v(xcomp.op) - v(xcomp.on))
  meas tran p1_rise when v(p1)=$&half rise=last
  meas tran decide when latch=0.1 rise=1 td=$&p1_rise
  meas tran held find out at=$&decide
  let decision_error = abs(held - $final_v) / abs($step_size) * 100
  let decision_ps = (decide - p1_rise) * 1e12
  echo "step{$index}_v = $step_size"
  echo "step $index: $step_error % at 4 ns, $&decision_error % at the decision, $&decision_ps ps after p1"
  if decision_error > $decision_worst
    set decision_worst = "$&decision_error"
  end
end

echo "results"
let error_pct = $error_worst
let decision_error_pct = $decision_worst
print error_pct decision_error_pct
.endc
.end
