* Trim DAC span at the modulator core
.include ../circuits/sdm_core.spice
.param vdd=1.8
.include modulator.inc
.include trimcode.inc
.param cal=1

* clock held in p1, integrators in reset, input on VCM
vclk clk_s 0 {vdd}
rclk clk_s clk 100
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
rinp inp vcm 100
rinn inn vcm 100

.control
* Take the reset OTA1 output, which equals its input-referred offset, at each code
foreach code 0 1 2 4 8 16 31 32 63
  alterparam code = $code
  reset
  op
  let offset = (v(xdut.u1p) - v(xdut.u1n)) * 1000
  set offset_$code = "$&offset"
end
echo offsets_mv $offset_0 $offset_1 $offset_2 $offset_4 $offset_8 $offset_16 $offset_31 $offset_32 $offset_63

* Span from the centre, signed, positive where a higher code lowers the ones-density
let centre = ($offset_31 + $offset_32) / 2
let low_side = $offset_0 - centre
let high_side = centre - $offset_63
let range_mv = (low_side + high_side - abs(low_side - high_side)) / 2
let step_mv = ($offset_0 - $offset_63) / 63

* Compare each lower bit's weight with its binary value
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
print range_mv step_mv weight_error_lsb
.endc
.end
