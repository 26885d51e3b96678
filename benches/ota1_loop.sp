* OTA1 loop gains in the integration phase and static gain over the swing
.include ../circuits/bias.spice
.include ../circuits/trimref.spice
.include ../circuits/trimdac.spice
.include ../circuits/integrator1.spice

.param vdd=1.8
.param vcm={vdd/2}
.param code=32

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

* trim code of the loop's DAC
vt5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt5 t5_s trim5 1k
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
rt4 t4_s trim4 1k
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt3 t3_s trim3 1k
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
rt2 t2_s trim2 1k
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1_s trim1 1k
vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
rt0 t0_s trim0 1k

* bias block, trim reference and trim DAC on the folding nodes
xbias vdd 0 en ib1 ib2 ibr bg bias
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
xtrimdac vdd 0 en iref trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn trimdac

* integrator 1 with both loops opened by Tian probes
xint1 vdd 0 en inp inn vcm vrefp vrefn low high high low low high low high
+ high low low high low outp outn fbp fbn cmo cmi foldp foldn ib1 integrator1
vprobep fbp outp dc 0 ac 0
vproben fbn outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
vprobec cmi cmo dc 0 ac 0
iprobec 0 cmo dc 0 ac 0

* The summing nodes have no DC path in p2. Each is servoed through 1 Gohm to VREFP plus its own
* side's output error, which holds the inputs where the top plates leave them and acts only below 1 kHz.
bservop servop 0 v = v(vrefp) + v(outp) - v(vcm)
bservon servon 0 v = v(vrefp) + v(outn) - v(vcm)
rservop servop xint1.suma 1g
rservon servon xint1.sumb 1g

* next stage: the open input switches of integrator 2 and 15 fF of wire
xsw2np outp low vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2pp outp high vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2nn outn low vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2pn outn high vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xcwn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74

* OTA1 alone for the static transfer, on its own bias, trim reference and DAC at code 32
* Its servo is a DC loop of very high gain that no operating-point method converges, so this
* copy is powered down at the operating point and enabled 100 ns into the transient.
ven_d en_d_s 0 pwl(0 0 0.1u 0 0.11u {vdd})
ren_d en_d_s en_d 1k
xbiasd vdd 0 en_d ibd ibd2 ibdr bgd bias
xdioded2 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtrimrefd vdd 0 en_d vrefp vrefn ibdr irefd trimref
xtrimdacd vdd 0 en_d irefd high low low low low low dfoldp dfoldn trimdac

* A slow servo sets the input so that the output difference follows vtarget. It closes
* the loop at about 80 MHz, and the target ramps over 10 us, so each point is static.
* The inputs sit at VREFP, as they do in the core. Only the ramps are judged, from 2 us
* after each turn of the target.
* The input difference is only a few millivolts, so vid carries it in millivolts and the
* derivative stays well above ngspice's voltage tolerance.
vtarget target 0 pwl(0 0 0.5u 0 10.5u 0.9 30.5u -0.9)
eodiff odiff 0 doutp doutn 1
eservo servo 0 target odiff 1000
rservo servo vid 1k
cservo vid 0 1n
einp dinp_s vrefp vid 0 0.5m
einn dinn_s vrefp vid 0 -0.5m
rdinp dinp_s dinp 100
rdinn dinn_s dinn 100
xdut vdd 0 en_d dinp dinn doutp doutn dfoldp dfoldn dcm dcm vcm ibd ota1

.control
set num_threads=1
save outp outn fbp fbn cmo cmi xint1.suma xint1.sumb doutp doutn vid vcm
save vprobep#branch vproben#branch vprobec#branch

* Take the output common mode at both ends and the centre of the trim code
echo "output common mode over the trim code"
let cm_dac_error_mv = 0
foreach trim 0 63 32
  alterparam code = $trim
  reset
  op
  let error = abs(1000*((v(outp)+v(outn))/2 - v(vcm)))
  echo "code $trim: output common mode error $&error mV"
  if error > cm_dac_error_mv
    let cm_dac_error_mv = error
  end
end
print cm_dac_error_mv

* operating point at code 32: outputs must sit at VCM
echo "operating point"
let ocm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
print ocm_err_mv

* differential loop, voltage then current injection
echo "differential loop gain"
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
ac dec 40 10k 10g
let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
let beta = (v(xint1.suma)-v(xint1.sumb))/(v(fbp)-v(fbn))
set voltage_plot = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = -0.5
ac dec 40 10k 10g
let ti = ((0.5 + i(vprobep)) - (-0.5 + i(vproben)))/(i(vproben) - i(vprobep))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph at=ugf
let beta_mag = mag({$voltage_plot}.beta)
meas ac beta_1m find beta_mag at=1meg
let amp_db = loop_db - db(beta_1m)
meas ac ota_ugf when amp_db=0 fall=1
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf/1e6
let ota_ugf_mhz = ota_ugf/1e6
print pm_deg
print ugf_mhz
print ota_ugf_mhz
set wr_singlescale
wrdata ota1_loop_gain.txt loop_db loop_ph
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* common-mode loop between CMO and CMI
echo "common-mode loop gain"
alter @vprobec[acmag] = 1
ac dec 40 10k 10g
let ctv = -v(cmo)/v(cmi)
set cm_voltage_plot = $curplot
alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 1
ac dec 40 10k 10g
let cti = (1 + i(vprobec))/(-i(vprobec))
let cloop = ({$cm_voltage_plot}.ctv*cti - 1)/({$cm_voltage_plot}.ctv + cti + 2)
let cloop_db = db(cloop)
let cloop_ph = 180/pi*cph(cloop)
meas ac cm_ugf when cloop_db=0 fall=1
meas ac cm_ph_ugf find cloop_ph at=cm_ugf
let cm_pm_deg = 180 + cm_ph_ugf
let cm_ugf_mhz = cm_ugf/1e6
print cm_pm_deg
print cm_ugf_mhz
alter @iprobec[acmag] = 0

* static transfer of OTA1 alone
echo "static differential transfer"
tran 50n 30.5u 0.5u 50n
linearize doutp doutn vid vcm
let gain = 1000*abs(deriv(doutp-doutn)/deriv(vid))
let ramp = ((time ge 2.5u) and (time le 10.3u)) or ((time ge 12.5u) and (time le 30.3u))
let inside = ramp and (abs(doutp-vcm) le 0.41) and (abs(doutn-vcm) le 0.41)
let npoints = mean(inside)*length(inside)
let gain_min_db = db(vecmin(gain*inside + 1e9*(1-inside)))
let cm_error_mv = 1000*vecmax(abs((doutp+doutn)/2-vcm)*(ramp and (abs(doutp-vcm) le 0.45) and (abs(doutn-vcm) le 0.45)))

* Leave the figures unprinted when the ramps never cross the swing, so the rows fail
echo "results"
print npoints
if npoints < 100
  echo "error: only $&npoints points of the ramps lie inside the swing"
else
  print gain_min_db
  print cm_error_mv
end
.endc
.end
