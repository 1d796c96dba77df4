phases

.include $ROOT/benches/stimulus.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/core.sp

* supply, ramped from zero or steady
.param ramp=1 sa1=0 sb1=1 sa2=0 sb2=1
Vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1n {vdd})

* clock path loaded by both banks, N1 and N2 at ground
Xclock ckp ckn 0 benchclock fclk=2e9 amp=0.6
Xbuf ckp ckn vdd ck ckb vdd 0 clkbuf
Xdiv ck ckb i ib q qb vdd 0 divider
Xpg i ib q qb vdd p0 p1 p2 p3 vdd 0 phasegen
Xpd0 p0 g0 vdd 0 predrv
Xpd1 p1 g1 vdd 0 predrv
Xpd2 p2 g2 vdd 0 predrv
Xpd3 p3 g3 vdd 0 predrv
Xcore 0 0 g0 g1 g2 g3 vdd 0 core

* divider state at power-up, used with the steady supply
.ic v(xdiv.xl1.a)={vdd*sa1*(1-ramp)} v(xdiv.xl1.ab)={vdd*sb1*(1-ramp)}
.ic v(xdiv.xl2.a)={vdd*sa2*(1-ramp)} v(xdiv.xl2.ab)={vdd*sb2*(1-ramp)}

* device sized as a bank switch, for the threshold at 100 nA x W/L and 50 mV
Vtg tg 0 0
Vtd td 0 0.05
Xvt td tg 0 0 sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u

.control
set num_threads=1
let period = 1n
let step = period/64
let shift = 16
let margin = period/8
save i(vtd) v(vdd) v(xcore.s1_0) v(xcore.s1_1) v(xcore.s1_2) v(xcore.s1_3) v(xcore.s2_0) v(xcore.s2_1) v(xcore.s2_2) v(xcore.s2_3)
set gates = ( xcore.s1_0 xcore.s1_1 xcore.s1_2 xcore.s1_3 xcore.s2_0 xcore.s2_1 xcore.s2_2 xcore.s2_3 )
set nexts = ( xcore.s1_1 xcore.s1_2 xcore.s1_3 xcore.s1_0 xcore.s2_1 xcore.s2_2 xcore.s2_3 xcore.s2_0 )

* find the threshold at this corner
dc vtg 0 1 2m
let ith = -100n*200/0.13
meas dc vt when i(vtd)=$&ith > /dev/null
set threshold = "$&vt"
echo "vt_v = $threshold"

* start each divider state with a steady supply and check the order
* Each switch gate must repeat the previous one a quarter period later, and
* each phase must be high for 15 to 35 % of the time.
set errors = 0
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let s = $state
  let a1 = floor(s/8)
  let b1 = floor(s/4) - 2*floor(s/8)
  let a2 = floor(s/2) - 2*floor(s/4)
  let b2 = s - 2*floor(s/2)
  alterparam ramp=0
  alterparam sa1=$&a1
  alterparam sb1=$&b1
  alterparam sa2=$&a2
  alterparam sb2=$&b2
  reset
  tran $&step 2n 1n
  linearize
  let vh = 0.5*v(vdd)[0]
  let bad = 0
  foreach k 1 2 3 4 5 6 7 8
    let x = v($gates[$k]) gt vh
    let y = v($nexts[$k]) gt vh
    let n = length(x)
    let late = y[shift,n-1]
    let early = x[0,n-1-shift]
    let miss = mean(abs(late - early))
    let duty = mean(x)
    if miss > 0.2
      let bad = 1
    end
    if duty < 0.15
      let bad = 1
    end
    if duty > 0.35
      let bad = 1
    end
  end
  if bad > 0
    echo "state $state: wrong phase order"
  else
    echo "state $state: phase order correct"
  end
  let total = $errors + bad
  set errors = "$&total"
end
echo "order_errors = $errors"

* ramp the supply from zero and find when the phases become correct
* Each one-period window gets the same test, and startup_ns is the end of the
* last window that fails it.
alterparam ramp=1
alterparam sa1=0
alterparam sb1=0
alterparam sa2=0
alterparam sb2=0
reset
tran $&step 22n
set ramped = $curplot
linearize
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let window = 64
let last = floor(length(v(vdd))/window) - 1
set settled = 0
let w = 1
while w <= last
  let i0 = w*window
  let i1 = i0 + window - 1
  let bad = 0
  foreach k 1 2 3 4 5 6 7 8
    let x = v($gates[$k]) gt vh
    let y = v($nexts[$k]) gt vh
    let late = y[i0,i1]
    let early = x[i0-shift,i1-shift]
    let miss = mean(abs(late - early))
    let duty = mean(x[i0,i1])
    if miss > 0.2
      let bad = 1
    end
    if duty < 0.15
      let bad = 1
    end
    if duty > 0.35
      let bad = 1
    end
  end
  if bad > 0
    let ready = (i1 + 1)*step
    set settled = "$&ready"
  end
  let w = w + 1
end
let startup = $settled*1e9
echo "startup_ns = $&startup"

* measure gaps, duty and edges over the last periods
* A meas that finds no edge keeps the value it had, so each one starts from -1 and
* every miss is counted; the gap figures are withheld if any edge is missing.
setplot $ramped
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let v20 = 0.4*vh
let v80 = 1.6*vh
let gap_half = 1
let gap_vt = 1
let gap_most = -1
let duty_least = 1
let duty_most = 0
let edge_most = 0
let missed = 0
foreach j 0 1 2
  let t0 = 18n + $j*period
  foreach k 1 2 3 4 5 6 7 8
    let tfall = -1
    let trise = -1
    meas tran tfall when v($gates[$k])=$&vh fall=1 from=$&t0 > /dev/null
    let t1 = tfall - margin
    meas tran trise when v($nexts[$k])=$&vh rise=1 from=$&t1 > /dev/null
    let missed = missed + (tfall lt 0) + (trise lt 0)
    let gap = trise - tfall
    let gap_half = min(gap_half, gap)
    let gap_most = max(gap_most, gap)
    let tfall = -1
    let trise = -1
    meas tran tfall when v($gates[$k])=$threshold fall=1 from=$&t0 > /dev/null
    let t1 = tfall - margin
    meas tran trise when v($nexts[$k])=$threshold rise=1 from=$&t1 > /dev/null
    let missed = missed + (tfall lt 0) + (trise lt 0)
    let gap = trise - tfall
    let gap_vt = min(gap_vt, gap)
    let tup = -1
    let tdown = -1
    meas tran tup when v($gates[$k])=$&vh rise=1 from=$&t0 > /dev/null
    meas tran tdown when v($gates[$k])=$&vh fall=1 from=$&tup > /dev/null
    let missed = missed + (tup lt 0) + (tdown lt 0)
    let duty = (tdown - tup)/period
    let duty_least = min(duty_least, duty)
    let duty_most = max(duty_most, duty)
    let tlow = -1
    let thigh = -1
    meas tran tlow when v($gates[$k])=$&v20 rise=1 from=$&t0 > /dev/null
    meas tran thigh when v($gates[$k])=$&v80 rise=1 from=$&tlow > /dev/null
    let missed = missed + (tlow lt 0) + (thigh lt 0)
    let edge_most = max(edge_most, thigh - tlow)
    let tlow = -1
    let thigh = -1
    meas tran thigh when v($gates[$k])=$&v80 fall=1 from=$&t0 > /dev/null
    meas tran tlow when v($gates[$k])=$&v20 fall=1 from=$&thigh > /dev/null
    let missed = missed + (tlow lt 0) + (thigh lt 0)
    let edge_most = max(edge_most, tlow - thigh)
  end
end
if missed > 0
  echo "error: $&missed edge measurements found no edge, so no gap, duty or edge figure is given"
else
  let gap_ps = gap_half*1e12
  let gap_max_ps = gap_most*1e12
  let gap_vt_ps = gap_vt*1e12
  let duty_pct = duty_least*100
  let duty_max_pct = duty_most*100
  let edge_ps = edge_most*1e12
  echo "gap_ps = $&gap_ps"
  echo "gap_max_ps = $&gap_max_ps"
  echo "gap_vt_ps = $&gap_vt_ps"
  echo "duty_pct = $&duty_pct"
  echo "duty_max_pct = $&duty_max_pct"
  echo "edge_ps = $&edge_ps"
end
.endc
.end
