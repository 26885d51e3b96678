* Trim DAC span at the modulator core
.include ../circuits/sdm_core.spice
.param vdd=1.8
.include modulator.inc
.param cal=1
.param twake=3u
.param tcode=0.3u

* The transient starts from zero volts (uic) with EN low, so the core wakes as at power-up and
* settles before the first code. A DC operating point of the whole core failed gmin and source
* stepping in some mismatch samples and fell back to ngspice's transient one. The comparator's
* output latch starts in a set state, since it holds either state with the clock held low.

* enable after 20 ns of power-down, reset released at half the wake
ven en_s 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 {vdd} {twake/2} {vdd} {twake/2+1n} 0)
rrst rst_s rst 1k

* clock held low in p2, input on VCM
* A StrongARM held in p1 has a metastable operating point, so the clock stays low.
vclk clk_s 0 0
rclk clk_s clk 100
rinp inp vcm 100
rinn inn vcm 100

* codes 0 1 2 4 8 16 31 32 63, code 0 through the wake, then one code every tcode
vt5 t5_s 0 pwl(0 0 {twake+6*tcode} 0 {twake+6*tcode+1n} {vdd})
rt5 t5_s trim5 1k
vt4 t4_s 0 pwl(0 0 {twake+4*tcode} 0 {twake+4*tcode+1n} {vdd} {twake+6*tcode} {vdd} {twake+6*tcode+1n} 0
+ {twake+7*tcode} 0 {twake+7*tcode+1n} {vdd})
rt4 t4_s trim4 1k
vt3 t3_s 0 pwl(0 0 {twake+3*tcode} 0 {twake+3*tcode+1n} {vdd} {twake+4*tcode} {vdd} {twake+4*tcode+1n} 0
+ {twake+5*tcode} 0 {twake+5*tcode+1n} {vdd} {twake+6*tcode} {vdd} {twake+6*tcode+1n} 0
+ {twake+7*tcode} 0 {twake+7*tcode+1n} {vdd})
rt3 t3_s trim3 1k
vt2 t2_s 0 pwl(0 0 {twake+2*tcode} 0 {twake+2*tcode+1n} {vdd} {twake+3*tcode} {vdd} {twake+3*tcode+1n} 0
+ {twake+5*tcode} 0 {twake+5*tcode+1n} {vdd} {twake+6*tcode} {vdd} {twake+6*tcode+1n} 0
+ {twake+7*tcode} 0 {twake+7*tcode+1n} {vdd})
rt2 t2_s trim2 1k
vt1 t1_s 0 pwl(0 0 {twake+1*tcode} 0 {twake+1*tcode+1n} {vdd} {twake+2*tcode} {vdd} {twake+2*tcode+1n} 0
+ {twake+5*tcode} 0 {twake+5*tcode+1n} {vdd} {twake+6*tcode} {vdd} {twake+6*tcode+1n} 0
+ {twake+7*tcode} 0 {twake+7*tcode+1n} {vdd})
rt1 t1_s trim1 1k
vt0 t0_s 0 pwl(0 0 {twake} 0 {twake+1n} {vdd} {twake+1*tcode} {vdd} {twake+1*tcode+1n} 0
+ {twake+5*tcode} 0 {twake+5*tcode+1n} {vdd} {twake+6*tcode} {vdd} {twake+6*tcode+1n} 0
+ {twake+7*tcode} 0 {twake+7*tcode+1n} {vdd})
rt0 t0_s trim0 1k

* Servo each summing node of integrator 1 to VREFP plus its output's excursion from VCM.
* OTA1 is then in unity feedback at DC with its inputs near VREFP, as in p2, and the output
* difference is its input-referred offset with the trim current. With Ci1 the servo makes a
* lossy integrator whose offset settles in about 10 ns through 10 kohm.
esrvp srvp vrefp xdut.u1p vcm 1
esrvn srvn vrefp xdut.u1n vcm 1
rsrvp srvp xdut.xint1.suma 10k
rsrvn srvn xdut.xint1.sumb 10k

* give the summing nodes of integrator 2 a DC path
rsrv2p xdut.u2p xdut.xint2.suma 10k
rsrv2n xdut.u2n xdut.xint2.sumb 10k

* slot times for the control section
vtwake twake_n 0 {twake}
vtcode tcode_n 0 {tcode}

.save v(xdut.u1p) v(xdut.u1n) v(twake_n) v(tcode_n)
.option klu
.ic v(xdut.xcomp.q)=0 v(xdut.xcomp.qb)={vdd}
.tran 1n {twake+8*tcode} uic

.control
set num_threads=1
run

* resample on the 1 ns grid
linearize v(xdut.u1p) v(xdut.u1n) v(twake_n) v(tcode_n)
let offset = (v(xdut.u1p) - v(xdut.u1n)) * 1000
let first = v(twake_n)[0] / 1e-9
let width = v(tcode_n)[0] / 1e-9

* take each code's offset at the end of its slot, and 100 ns earlier to check the settling
let unsettled_uv = 0
let slot = 0
foreach code 0 1 2 4 8 16 31 32 63
  let last = first + slot * width - 2
  let value = offset[last]
  let drift = abs(value - offset[last - 100]) * 1000
  let unsettled_uv = (unsettled_uv + drift + abs(unsettled_uv - drift)) / 2
  set offset_$code = "$&value"
  let slot = slot + 1
end
echo offsets_mv $offset_0 $offset_1 $offset_2 $offset_4 $offset_8 $offset_16 $offset_31 $offset_32 $offset_63
echo "settling drift over the last 100 ns of a slot: $&unsettled_uv uV"

* span from the centre, signed, positive where a higher code lowers the ones-density
let centre = ($offset_31 + $offset_32) / 2
let offset_untrimmed_mv = abs(centre)
let low_side = $offset_0 - centre
let high_side = centre - $offset_63
let range_mv = (low_side + high_side - abs(low_side - high_side)) / 2
let step_mv = ($offset_0 - $offset_63) / 63

* compare each lower bit's weight with its binary value
let error_1 = abs(($offset_0 - $offset_1) / step_mv - 1)
let error_2 = abs(($offset_0 - $offset_2) / step_mv - 2)
let error_4 = abs(($offset_0 - $offset_4) / step_mv - 4)
let error_8 = abs(($offset_0 - $offset_8) / step_mv - 8)
let error_16 = abs(($offset_0 - $offset_16) / step_mv - 16)
let weight_error_lsb = error_1
let weight_error_lsb = (weight_error_lsb + error_2 + abs(weight_error_lsb - error_2)) / 2
let weight_error_lsb = (weight_error_lsb + error_4 + abs(weight_error_lsb - error_4)) / 2
let weight_error_lsb = (weight_error_lsb + error_8 + abs(weight_error_lsb - error_8)) / 2
let weight_error_lsb = (weight_error_lsb + error_16 + abs(weight_error_lsb - error_16)) / 2

* Print the figures only when every code settled to 2 uV, a hundredth of the smallest step,
* so that an unsettled run has no figures and fails.
if unsettled_uv < 2
  print range_mv step_mv weight_error_lsb offset_untrimmed_mv
else
  echo "offsets still moving at the end of a slot, no figures"
end
.endc
.end
