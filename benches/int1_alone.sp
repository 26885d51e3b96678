* First integrator alone: differential loop gain in the integration phase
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

* bias current into the IBIAS diode
ibias vdd ib dc 20u

* integration phase: p2 and p2d_p high, every p1 phase and RST low
vhigh high_s 0 {vdd}
rhigh high_s high 100
vlow low_s 0 0
rlow low_s low 100
rinp inp vcm 100
rinn inn vcm 100

* integrator 1 with both loops opened by Tian probes
xint1 vdd 0 en inp inn vcm vrefp vrefn low high high low low high low high
+ high low low high low outp outn fbp fbn cmo cmi foldp foldn ib integrator1
vprobep fbp outp dc 0 ac 0
vproben fbn outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
vprobec cmi cmo dc 0 ac 0

* The summing nodes have no DC path in p2. A servo holds each at VREFP plus its
* output's offset from VCM through 1 Gohm, which acts only below 1 kHz.
bservop servop 0 v = v(vrefp) + v(outp) - v(vcm)
rservop servop xint1.suma 1g
bservon servon 0 v = v(vrefp) + v(outn) - v(vcm)
rservon servon xint1.sumb 1g

* trim DAC output capacitance on the folding nodes, 20 fF each
xcfoldp foldp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcfoldn foldn 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* next stage: the open input switches of integrator 2 and 15 fF of wire
xsw2np outp low vcm 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw2pp outp high vcm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw2nn outn low vcm 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw2pn outn high vcm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcwp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xcwn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74

.control
set num_threads=1
save outp outn fbp fbn xint1.suma xint1.sumb vcm vrefp
save vprobep#branch vproben#branch

* operating point: outputs at VCM, summing nodes at VREFP
op
echo "operating point"
let ocm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let sum_error_mv = 1000*((v(xint1.suma)+v(xint1.sumb))/2 - v(vrefp))
print ocm_error_mv sum_error_mv

* differential loop, voltage then current injection
echo "differential loop gain"
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
ac dec 40 10k 10g
let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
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
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf/1e6

echo "results"
print pm_deg ugf_mhz
.endc
.end
