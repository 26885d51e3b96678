* Bias restart after a supply ramp and a supply dip
.param vdd=1.8
.param vcm={vdd/2}
.param tdip=11u

* Ramp VDD from 0 in 10 us, then dip it to 1.3 V for 1 us
vdd vdd 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip+0.1u} 1.3 {tdip+1.1u} 1.3 {tdip+1.2u} {vdd})

* References follow VDD so that they never sit above it
brefp refp_s 0 v=v(vdd)*{(vcm+0.3)/vdd}
rrefp refp_s vrefp 20
crefp vrefp 0 100p
brefn refn_s 0 v=v(vdd)*{(vcm-0.3)/vdd}
rrefn refn_s vrefn 20
crefn vrefn 0 100p
bcm cm_s 0 v=v(vdd)/2
rcm cm_s vcm 20
ccm vcm 0 100p

* Clock held low (p2), so the clock generator's phases stay still. The wake testbench runs the
* clock; a running clock here took 9 minutes at ff_cold, most of it in the clock generator.
vclk clk_s 0 0
rclk clk_s clk 100

* EN, RST and CAL tied to the supply, D held low
ren vdd en 1k
rrst vdd rst 1k
rcal vdd cal 1k
rhigh vdd high 1k
rd d 0 1k
rinp inp vcm 100
rinn inn vcm 100

* core as wired in sdm_core, with ammeters in the bias lines
xbias vdd 0 en ib1 ib2 ibr bg bias
vib1 ib1 ib1m 0
vib2 ib2 ib2m 0
vibr ibr ibrm 0
xtrimref vdd 0 en vrefp vrefn ibrm iref trimref
xtrimdac vdd 0 en iref high 0 0 0 0 0 foldp foldn trimdac
xclock vdd 0 clk d cal p1 p1b p2 p2b p1d p1db p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb clkd clockgen
xint1 vdd 0 en inp inn vcm vrefp vrefn p1 p1b p2 p2b p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb rst
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1m integrator1
xint2 vdd 0 en u1p u1n vcm vrefp vrefn p1 p1b p2 p2b p1d p1db p2dp p2dpb p2dn p2dnb rst
+ u2p u2n u2p u2n cm2 cm2 ib2m integrator2

* BG drives one logic input
xbgp bgb bg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbgn bgb bg 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(vdd) v(bg) i(vib1) i(vib2) i(vibr) v(u1p) v(u1n) v(u2p) v(u2n)
* trtol = 20 halves the run time and moves the sampled outputs by under 0.05%
.option klu trtol=20
.tran 10n 13.3u 0 1n

.control
set num_threads=1
run

* Find where VDD is back at 99% of its final value
meas tran vdd_final find v(vdd) at=13.29u
let back_level = 0.99 * vdd_final
let half = vdd_final / 2
meas tran ramp_back when v(vdd)=$&back_level rise=1
meas tran dip_back when v(vdd)=$&back_level rise=2

* Take the reference current 1 us later
let ramp_at = ramp_back + 1e-6
let dip_at = dip_back + 1e-6
meas tran ramp_iref find i(vibr) at=$&ramp_at
meas tran dip_iref find i(vibr) at=$&dip_at
let ramp_ibias_ua = abs(ramp_iref) * 1e6
let dip_ibias_ua = abs(dip_iref) * 1e6

* Time BG's last rise in each window. A BG that ends low leaves nothing to find, so the figure has no value.
meas tran ramp_bg_end find v(bg) at=10.99u
meas tran dip_bg_end find v(bg) at=13.29u
let ramp_bg = v(bg) * (ramp_bg_end gt half)
let dip_bg = v(bg) * (dip_bg_end gt half)
meas tran ramp_bg_rise when ramp_bg=$&half rise=last to=10.99u
meas tran dip_bg_rise when dip_bg=$&half rise=last to=13.29u
let ramp_good = ramp_bg_rise - ramp_back
let dip_good = dip_bg_rise - dip_back
let ramp_good_us = (ramp_good + abs(ramp_good)) / 2 * 1e6
let dip_good_us = (dip_good + abs(dip_good)) / 2 * 1e6
print ramp_ibias_ua dip_ibias_ua ramp_good_us dip_good_us

* Sample every signal at the multiples of 10 ns
linearize v(vdd) i(vib1) i(vib2) i(vibr) v(u1p) v(u1n) v(u2p) v(u2n)

* Worst relative error of the seven signals against the mean of each window's last 10 samples, held
* at 1 before VDD is back. Where the core current ends under 0.1 uA, or the last samples are still
* outside 1%, the error stays at 1, so the settling measure finds nothing and the figure has no value.
let ramp_final = (time ge 10.89e-6) and (time le 10.99e-6)
let dip_final = time ge 13.19e-6
let ramp_error = 0 * time
let dip_error = 0 * time
foreach signal vib1#branch vib2#branch vibr#branch u1p u1n u2p u2n
  let final = mean($signal * ramp_final) / mean(ramp_final)
  let error = abs($signal / final - 1)
  let ramp_error = (ramp_error + error + abs(ramp_error - error)) / 2
  let final = mean($signal * dip_final) / mean(dip_final)
  let error = abs($signal / final - 1)
  let dip_error = (dip_error + error + abs(dip_error - error)) / 2
end
let ramp_alive = abs(mean(vibr#branch * ramp_final) / mean(ramp_final)) gt 0.1e-6
let dip_alive = abs(mean(vibr#branch * dip_final) / mean(dip_final)) gt 0.1e-6
let ramp_valid = ramp_alive and (vecmax(ramp_error * ramp_final) le 0.01)
let dip_valid = dip_alive and (vecmax(dip_error * dip_final) le 0.01)
let ramp_error = (ramp_error + (time lt tran1.ramp_back)) * ramp_valid + (1 - ramp_valid)
let dip_error = (dip_error + (time lt tran1.dip_back)) * dip_valid + (1 - dip_valid)

* Settled where the error last falls through 1%
meas tran ramp_settled when ramp_error=0.01 fall=last from=0 to=10.99u
meas tran dip_settled when dip_error=0.01 fall=last from=10.99u to=13.29u
let ramp_settle = ramp_settled - tran1.ramp_back
let dip_settle = dip_settled - tran1.dip_back
let ramp_settle_us = (ramp_settle + abs(ramp_settle)) / 2 * 1e6
let dip_settle_us = (dip_settle + abs(dip_settle)) / 2 * 1e6

print ramp_settle_us dip_settle_us
.endc
.end
