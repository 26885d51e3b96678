* OTA2 loop gains in the integration phase and static gain over the swing
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/integrator2.spice
.include ../circuits/comparator.spice

.param vdd=1.8
.param vcm={vdd/2}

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
ven en_s 0 {vdd}
ren en_s en 1k

* integration phase: p2 and p2d_p high, every p1 phase and RST low
vhigh high_s 0 {vdd}
rhigh high_s high 100
vlow low_s 0 0
rlow low_s low 100
rinp inp vcm 100
rinn inn vcm 100

* bias block, unused outputs into diode loads
xbias vdd 0 en ib1 ib2 ibr bg bias
xdiode1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdioder ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrator 2 with both loops opened by Tian probes
xint2 vdd 0 en inp inn vcm vrefp vrefn low high high low low high
+ high low low high low outp outn fbp fbn cmo cmi ib2 integrator2
vprobep fbp outp dc 0 ac 0
vproben fbn outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
vprobec cmi cmo dc 0 ac 0
iprobec 0 cmo dc 0 ac 0

* The summing nodes have no DC path in p2. Each is servoed through 10 Mohm to VREFP plus its own
* feedback plate's excursion from VCM, which holds the inputs where the top plates leave them and
* acts only below 100 kHz. Through 1 Gohm, gmin and leakage held them near VCM at ss_cold.
bservop servop 0 v = v(vrefp) + v(fbp) - v(vcm)
bservon servon 0 v = v(vrefp) + v(fbn) - v(vcm)
rservop servop xint2.suma 10meg
rservon servon xint2.sumb 10meg

* next stage: the comparator in reset (its clock p1 is low in p2) and 20 fF of wire
xcomp vdd 0 outp outn low dq dqb comparator
xcwp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcwn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* second OTA on its own bias for the static transfer, CMFB loop closed
xbiasd vdd 0 en ibd1 ibd ibdr bgd bias
xdioded1 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdioded3 ibdr ibdr 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* A slow servo sets the input so that the output difference follows vtarget. It closes
* the loop at about 80 MHz, and the target ramps over 10 us, so each point is static.
* The inputs sit at VREFP, as they do in the core. Only the ramps are judged, from 2 us
* after each turn of the target.
vtarget target 0 pwl(0 0 0.5u 0 10.5u 0.9 30.5u -0.9)
eodiff odiff 0 doutp doutn 1
eservo servo 0 target odiff 1
rservo servo vid 1k
cservo vid 0 1n
einp dinp_s vrefp vid 0 0.5
einn dinn_s vrefp vid 0 -0.5
rdinp dinp_s dinp 100
rdinn dinn_s dinn 100
xdut vdd 0 en dinp dinn doutp doutn dfoldp dfoldn dcm dcm vcm ibd ota

* At -40 C the off switches leave nodes that only leakage defines, and the operating point
* converges without the transient fallback only with a gmin of 1e-10 (10 Gohm at each junction).
.option gmin=1e-10

.control
set num_threads=1
save outp outn fbp fbn cmo cmi xint2.suma xint2.sumb doutp doutn vid vcm
save vprobep#branch vproben#branch vprobec#branch

* operating point: outputs must sit at VCM
op
echo "operating point"
let ocm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
print ocm_err_mv

* differential loop, voltage then current injection
echo "differential loop gain"
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
ac dec 40 10k 10g
let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
let beta = (v(xint2.suma)-v(xint2.sumb))/(v(fbp)-v(fbn))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = -0.5
ac dec 40 10k 10g
let ti = ((0.5 + i(vprobep)) - (-0.5 + i(vproben)))/(i(vproben) - i(vprobep))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph at=ugf
let beta_mag = mag(ac1.beta)
meas ac beta_1m find beta_mag at=1meg
let amp_db = loop_db - db(beta_1m)
meas ac ota_ugf when amp_db=0 fall=1
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf/1e6
let ota_ugf_mhz = ota_ugf/1e6
print pm_deg
print ugf_mhz
print ota_ugf_mhz
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* common-mode loop between CMO and CMI
echo "common-mode loop gain"
alter @vprobec[acmag] = 1
ac dec 40 10k 10g
let ctv = -v(cmo)/v(cmi)
alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 1
ac dec 40 10k 10g
let cti = (1 + i(vprobec))/(-i(vprobec))
let cloop = (ac3.ctv*cti - 1)/(ac3.ctv + cti + 2)
let cloop_db = db(cloop)
let cloop_ph = 180/pi*cph(cloop)
meas ac cm_ugf when cloop_db=0 fall=1
meas ac cm_ph_ugf find cloop_ph at=cm_ugf
let cm_pm_deg = 180 + cm_ph_ugf
let cm_ugf_mhz = cm_ugf/1e6
print cm_pm_deg
print cm_ugf_mhz
alter @iprobec[acmag] = 0

* static transfer of the second OTA
echo "static differential transfer"
* The input difference is only microvolts, so tighten the voltage tolerance for its derivative.
option vntol=1e-10
tran 50n 30.5u 0.5u 50n
linearize doutp doutn vid vcm
let gain = abs(deriv(doutp-doutn)/deriv(vid))
let ramp = ((time ge 2.5u) and (time le 10.3u)) or ((time ge 12.5u) and (time le 30.3u))
let inside = ramp and (abs(doutp-vcm) le 0.31) and (abs(doutn-vcm) le 0.31)
let npoints = mean(inside)*length(inside)
let gain_min_db = db(vecmin(gain*inside + 1e9*(1-inside)))
let cm_error_mv = 1000*vecmax(abs((doutp+doutn)/2-vcm)*(ramp and (abs(doutp-vcm) le 0.45) and (abs(doutn-vcm) le 0.45)))

echo "results"
print npoints
print gain_min_db
print cm_error_mv
.endc
.end
