* Wake from enable with the clock running
.param vdd=1.8
.param vcm={vdd/2}
.param ten=20n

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

* running clock, enable step, reset and calibration held
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 100
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_s en 1k
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
vcal cal_s 0 {vdd}
rcal cal_s cal 1k
vhigh high_s 0 {vdd}
rhigh high_s high 1k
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
xcomp vdd 0 u2p u2n p1 d db comparator

.save v(clk) i(vib1) i(vib2) i(vibr) v(u1p) v(u1n) v(u2p) v(u2n)
.option klu
.tran 1n 3u

.control
set num_threads=1
run

* Take the reference current 1 us after enable
meas tran iref_at_1us find i(vibr) at=1.021u
let ibias_ua = iref_at_1us * 1e6
print ibias_ua

* Write the waveforms for the post script
set wr_singlescale
wrdata wake.txt v(clk) i(vib1) i(vib2) i(vibr) v(u1p) v(u1n) v(u2p) v(u2n)
.endc
.end
