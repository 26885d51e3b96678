* Trim reference and DAC return loop gains, unit current
.include ../circuits/trimref.spice
.include ../circuits/trimdac.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 100

* bench references, each instance through its own 500 ohm
Vrefp refp_src 0 {vdd/2+0.3}
Vrefn refn_src 0 {vdd/2-0.3}
Rrefp1 refp_src vrefp1 500
Rrefn1 refn_src vrefn1 500
Rrefp2 refp_src vrefp2 500
Rrefn2 refn_src vrefn2 500
Rrefp3 refp_src vrefp3 500
Rrefn3 refn_src vrefn3 500

* stand in for the bias block with a 10 uA PMOS mirror per instance
Ibias1 pbias1 0 10u
xbp1 pbias1 pbias1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo1 ibias1 pbias1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibias2 pbias2 0 10u
xbp2 pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo2 ibias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibias3 pbias3 0 10u
xbp3 pbias3 pbias3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo3 ibias3 pbias3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive code 32 through 100 ohm
Vhigh bit_high 0 {vdd}
Rt5 bit_high t5 100
Rt4 0 t4 100
Rt3 0 t3 100
Rt2 0 t2 100
Rt1 0 t1 100
Rt0 0 t0 100

* whole reference into the DAC, outputs held 0.2 V below VDD as on the folding nodes
xref vdd 0 en vrefp1 vrefn1 ibias1 iref1 trimref
xdac1 vdd 0 en iref1 t5 t4 t3 t2 t1 t0 outp1 outn1 trimdac
Voutp1 outp1 0 {vdd-0.2}
Voutn1 outn1 0 {vdd-0.2}

* The loop of trimref closes inside the cell, so build a second copy from its two
* parts and put the Tian probe where SENSE meets the amplifier input.
xamp vdd 0 en sense_amp vrefp2 ibias2 gate2 trimref_amp
xpass vdd 0 en gate2 sense2 vrefn2 iref2 trimref_pass
Vprobe sense_amp sense2 dc 0 ac 1
Iprobe 0 sense_amp dc 0 ac 0
xdac2 vdd 0 en iref2 t5 t4 t3 t2 t1 t0 outp2 outn2 trimdac
Voutp2 outp2 0 {vdd-0.2}
Voutn2 outn2 0 {vdd-0.2}

* The return loop of trimdac also closes inside the cell. A third DAC sets up the gate line,
* and a second return built from its two parts gets the probe at RETG.
xref3 vdd 0 en vrefp3 vrefn3 ibias3 iref3 trimref
xdac3 vdd 0 en iref3 t5 t4 t3 t2 t1 t0 outp3 outn3 trimdac
Voutp3 outp3 0 {vdd-0.2}
Voutn3 outn3 0 {vdd-0.2}
xretamp vdd 0 iref3 foldp foldn retx retg_amp trimdac_return_amp
xretmirror vdd 0 en iref3 retg retx foldp foldn trimdac_return_mirror
Vprobe3 retg retg_amp dc 0 ac 0
Iprobe3 0 retg dc 0 ac 0

* stand in for the folding nodes: 1/gm of the OTA1 cascode and its capacitance
Vfold fold_src 0 {vdd-0.2}
Rfoldp fold_src foldp 360
Rfoldn fold_src foldn 360
Cfoldp foldp 0 400f
Cfoldn foldn 0 400f

.control
set num_threads=1
set width=200
save i(voutp1) i(voutn1) v(sense_amp) i(vprobe) v(retg) i(vprobe3)

* Take the unit current from the difference at code 32, which is one unit. The sum is what
* the common-mode return leaves on the folding nodes, in percent of the 63 units.
echo "measuring unit current"
op
let iu_na = 1e9*abs(i(voutp1)-i(voutn1))
let cm_residual_pct = abs(100*(i(voutp1)+i(voutn1))/(63e-9*iu_na))
echo "iu_na = $&iu_na"
echo "cm_residual_pct = $&cm_residual_pct"

* inject voltage, then current
echo "running loop gain"
ac dec 40 10 1g
set vplot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
set iplot = $curplot

* combine the two runs into the loop gain
let vx1 = {$vplot}.v(sense_amp)
let ix1 = {$vplot}.i(vprobe)
let vx2 = {$iplot}.v(sense_amp)
let ix2 = {$iplot}.i(vprobe)
let tloop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let tmag = abs(tloop)
let tphase = 180/pi*cph(tloop)
meas ac ugf when tmag=1 fall=1
meas ac phase_at_ugf find tphase when tmag=1 fall=1
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
let gain_db = db(tmag[0])
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&gain_db"

* return loop, voltage then current
echo "running return loop gain"
alter iprobe acmag=0
alter vprobe3 acmag=1
ac dec 40 10 1g
set vplot = $curplot
alter vprobe3 acmag=0
alter iprobe3 acmag=1
ac dec 40 10 1g
set iplot = $curplot
let vx1 = {$vplot}.v(retg)
let ix1 = {$vplot}.i(vprobe3)
let vx2 = {$iplot}.v(retg)
let ix2 = {$iplot}.i(vprobe3)
let tloop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let tmag = abs(tloop)
let tphase = 180/pi*cph(tloop)
meas ac return_ugf when tmag=1 fall=1
meas ac return_phase_at_ugf find tphase when tmag=1 fall=1
let return_pm_deg = 180 + return_phase_at_ugf
let return_gain_db = db(tmag[0])
echo "return_pm_deg = $&return_pm_deg"
echo "return_dc_loop_gain_db = $&return_gain_db"
.endc

.end
