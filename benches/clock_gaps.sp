Clock generator phase gaps with switch loads
* Sign-off supplies vdd, temperature and models. The includes serve hand runs.
.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/ota.spice
.option method=gear

* Supplies, the generator on its own
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vcm cm 0 {vdd/2}

* Bench clock, 100 MHz, 100 ps edges through 100 ohm, p1 follows CLK high
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clksrc clk 100

* CAL high for cycles 1 to 7, then low from the middle of p2 in cycle 7
vcal calsrc 0 pwl(0 {vdd} 69.5n {vdd} 69.6n 0)
rcal calsrc cal 100

xdut vdd 0 clk d cal p1 p1b p2 p2b p1d p1db p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb clkd clockgen

* Comparator on P1, input sign flipped every cycle so that D toggles
vinp inpsrc 0 pulse({vdd/2+10m} {vdd/2-10m} 8.5n 100p 100p 9.9n 20n)
vinn innsrc 0 pulse({vdd/2-10m} {vdd/2+10m} 8.5n 100p 100p 9.9n 20n)
rinp inpsrc inp 1k
rinn innsrc inn 1k
xcmp aux 0 inp inn p1 d db comparator

* Start the operating point from the p2 levels of the phase lines. With CLK low the SR latch
* holds either state, so the operating point is taken with its outputs held, which the
* transient then releases.
.nodeset v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0 v(p1d)=0 v(p1db)={vdd} v(p1din)=0 v(p1dinb)={vdd}
+ v(p1dcal)=0 v(p1dcalb)={vdd}
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

* Switch gate loads: both integrators with their real switches, powered down
* Powered down, each OTA parks its outputs at VCM and the switches see the levels they
* work at, so every phase line carries its real gate capacitance.
vrefp refp 0 {vdd/2+0.3}
vrefn refn 0 {vdd/2-0.3}
vlow low 0 0
xint1 aux 0 low cm cm cm refp refn p1 p1b p2 p2b p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb low
+ u1p u1n u1p u1n cm1 cm1 fold1p fold1n ib1 integrator1
xint2 aux 0 low u1p u1n cm refp refn p1 p1b p2 p2b p1d p1db p2dp p2dpb p2dn p2dnb low
+ u2p u2n u2p u2n cm2 cm2 ib2 integrator2

* 20 fF of wire on every line
cw1 p1 0 20f
cw2 p1b 0 20f
cw3 p2 0 20f
cw4 p2b 0 20f
cw5 p1d 0 20f
cw6 p1db 0 20f
cw7 p1din 0 20f
cw8 p1dinb 0 20f
cw9 p1dcal 0 20f
cw10 p1dcalb 0 20f
cw11 p2dp 0 20f
cw12 p2dpb 0 20f
cw13 p2dn 0 20f
cw14 p2dnb 0 20f

* Logic gate load
.subckt clock_gaps_gate a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clock_gaps_gate

* CLKD and D each drive about 30 fF of logic
xg1 clkd aux 0 clock_gaps_gate
xg2 clkd aux 0 clock_gaps_gate
xg3 clkd aux 0 clock_gaps_gate
xg4 d aux 0 clock_gaps_gate
xg5 d aux 0 clock_gaps_gate
cwclkd clkd 0 10f
cwd d 0 10f

.control
set num_threads=1
save v(vdd) v(p1) v(p2) v(p1din) v(p1dcal) v(p2dp) v(p2dn) v(clkd) i(vdd) v(p1b) v(p2b) v(p1d) v(p1db) v(p1dinb) v(p1dcalb) v(p2dpb) v(p2dnb)
tran 5p 152n
let vh = 0.5*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* gated lines merged, only one of each pair is high in a cycle
let g1 = (v(p1din) + v(p1dcal) + abs(v(p1din) - v(p1dcal)))/2
let g2 = (v(p2dp) + v(p2dn) + abs(v(p2dp) - v(p2dn)))/2

let nomin = 1
let nomax = 0
let gapmin = 1
let p2dmax = 0
let p2hmin = 1
let p1hmin = 1
let camin = 1
let cbmin = 1

* walk cycles 3 to 14, CLK rises 0.5 ns after t0
let k = 3
while k <= 14
  let t0 = 0.5n + (k - 1)*10n
  let ta = t0 + 4n
  let tb = t0 + 9n
  meas tran p1r0 when v(p1)=$&vh rise=1 td=$&t0
  meas tran p1f when v(p1)=$&vh fall=1 td=$&ta
  meas tran g1f when g1=$&vh fall=1 td=$&ta
  meas tran p2r when v(p2)=$&vh rise=1 td=$&ta
  meas tran g2r when g2=$&vh rise=1 td=$&ta
  meas tran ckr when v(clkd)=$&vh rise=1 td=$&ta
  meas tran p2f when v(p2)=$&vh fall=1 td=$&tb
  meas tran g2f when g2=$&vh fall=1 td=$&tb
  meas tran p1r when v(p1)=$&vh rise=1 td=$&tb
  let no1 = p2r - p1f
  let no2 = p1r - p2f
  let gap1 = p2r - g1f
  let gap2 = p1r - g2f
  let dp2d = g2r - p2r
  let p2h = p2f - p2r
  let p1h = p1f - p1r0
  let ca = ckr - g2r
  let cb = p2f - ckr
  if no1 < nomin
    let nomin = no1
  end
  if no2 < nomin
    let nomin = no2
  end
  if no1 > nomax
    let nomax = no1
  end
  if no2 > nomax
    let nomax = no2
  end
  if gap1 < gapmin
    let gapmin = gap1
  end
  if gap2 < gapmin
    let gapmin = gap2
  end
  if dp2d > p2dmax
    let p2dmax = dp2d
  end
  if p2h < p2hmin
    let p2hmin = p2h
  end
  if p1h < p1hmin
    let p1hmin = p1h
  end
  if ca < camin
    let camin = ca
  end
  if cb < cbmin
    let cbmin = cb
  end
  let k = k + 1
end

* slowest 10-90 edge over the phase lines, the CAL lines while CAL is high
let edge = 0
foreach line p1 p1b p2 p2b p1d p1db p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb
  let t0 = 91n
  if ('$line' eq 'p1dcal') or ('$line' eq 'p1dcalb')
    let t0 = 31n
  end
  meas tran tr1 when v($line)=$&vlo rise=1 td=$&t0
  meas tran tr2 when v($line)=$&vhi rise=1 td=$&t0
  meas tran tf1 when v($line)=$&vhi fall=1 td=$&t0
  meas tran tf2 when v($line)=$&vlo fall=1 td=$&t0
  if tr2 - tr1 > edge
    let edge = tr2 - tr1
  end
  if tf2 - tf1 > edge
    let edge = tf2 - tf1
  end
end

meas tran iavg avg i(vdd) from=32n to=152n

let nominns = 1e9*nomin
let nomaxns = 1e9*nomax
let gapns = 1e9*gapmin
let p2dns = 1e9*p2dmax
let p2hns = 1e9*p2hmin
let p1hns = 1e9*p1hmin
let cans = 1e9*camin
let cbns = 1e9*cbmin
let edgeps = 1e12*edge
let pmw = -1e3*iavg*v(vdd)[0]
echo "nonoverlap_min_ns = $&nominns"
echo "nonoverlap_max_ns = $&nomaxns"
echo "gated_gap_ns = $&gapns"
echo "p2d_delay_ns = $&p2dns"
echo "p2_high_ns = $&p2hns"
echo "p1_high_ns = $&p1hns"
echo "clkd_after_p2d_ns = $&cans"
echo "clkd_before_p2_fall_ns = $&cbns"
echo "edge_max_ps = $&edgeps"
echo "power_mw = $&pmw"
.endc
.end
