* clkgen: dead time, phase skew and supply current of ccia_clkgen

vsup vdd 0 {vdd}

* 200 kHz clock with 2 ns edges through 1 kOhm
vclk clksrc 0 pulse(0 {vdd} 0.5u 2n 2n 2.498u 5u)
rclk clksrc clk 1k

* settle high for the first period, then low for the measured part
vsettle settle 0 pwl(0 {vdd} 5.9u {vdd} 6u 0)

xdut clk settle pi1 pi1b pi2 pi2b p1 p1b p2 p2b vdd 0 ccia_clkgen

* output chopper loads
cp1 p1 0 60f
cp1b p1b 0 60f
cp2 p2 0 60f
cp2b p2b 0 60f

* input and feedback chopper loads
cpi1 pi1 0 100f
cpi1b pi1b 0 100f
cpi2 pi2 0 100f
cpi2b pi2b 0 100f

.control
set num_threads=1
save v(clk) v(settle) v(p1) v(p1b) v(p2) v(p2b) v(pi1) v(pi1b) v(pi2) v(pi2b) i(vsup) v(vdd)
tran 0.1n 17u 0 0.1n

let supply = v(vdd)[0]
let vhalf = supply/2

* settle high: chopper phases held closed, output phases toggling
let pi1_low = -1
let pi2_low = -1
let p1_high = -1
let p1_low = -1
let p2_high = -1
let p2_low = -1
meas tran pi1_low min v(pi1) from=1u to=5.8u > /dev/null
meas tran pi2_low min v(pi2) from=1u to=5.8u > /dev/null
meas tran p1_high max v(p1) from=1u to=5.8u > /dev/null
meas tran p1_low min v(p1) from=1u to=5.8u > /dev/null
meas tran p2_high max v(p2) from=1u to=5.8u > /dev/null
meas tran p2_low min v(p2) from=1u to=5.8u > /dev/null
let settle_ok = 0
if pi1_low > 0.9*supply & pi2_low > 0.9*supply & p1_high > 0.9*supply & p2_high > 0.9*supply & p1_low < 0.1*supply & p2_low < 0.1*supply & p1_low > -1 & p2_low > -1
  let settle_ok = 1
end

* dead times, clk falling at 8 us and 13 us, rising at 10.5 us and 15.5 us
let dead = vector(8)
let skew = vector(16)
let failed = 0
let k = 0
foreach start 7u 12u
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  meas tran d1 trig v(p1) val=$&vhalf fall=1 td=$start targ v(p2) val=$&vhalf rise=1 td=$start > /dev/null
  meas tran d2 trig v(p2) val=$&vhalf fall=1 td=$start targ v(p1) val=$&vhalf rise=1 td=$start > /dev/null
  meas tran d3 trig v(pi1) val=$&vhalf fall=1 td=$start targ v(pi2) val=$&vhalf rise=1 td=$start > /dev/null
  meas tran d4 trig v(pi2) val=$&vhalf fall=1 td=$start targ v(pi1) val=$&vhalf rise=1 td=$start > /dev/null
  if d1 = -1 | d2 = -1 | d3 = -1 | d4 = -1
    let failed = failed + 1
  end
  let dead[k] = d1
  let dead[k+1] = d2
  let dead[k+2] = d3
  let dead[k+3] = d4
  let k = k + 4
end

* skew of each phase against its complement, both edges
let k = 0
foreach start 7u 12u
  foreach phase p1 p2 pi1 pi2
    let sfall = -1
    let srise = -1
    meas tran sfall when v($phase)=$&vhalf fall=1 td=$start > /dev/null
    meas tran srise when v($phase)=$&vhalf rise=1 td=$start > /dev/null
    let bfall = -1
    let brise = -1
    meas tran brise when v({$phase}b)=$&vhalf rise=1 td=$start > /dev/null
    meas tran bfall when v({$phase}b)=$&vhalf fall=1 td=$start > /dev/null
    if sfall = -1 | srise = -1 | bfall = -1 | brise = -1
      let failed = failed + 1
    end
    let skew[k] = abs(sfall - brise)
    let skew[k+1] = abs(srise - bfall)
    let k = k + 2
  end
end

* supply current over two whole periods
let iavg = 1
meas tran iavg avg i(vsup) from=7u to=17u > /dev/null
if iavg = 1
  let failed = failed + 1
end

let dead_min_ns = vecmin(dead)*1e9
let dead_max_ns = vecmax(dead)*1e9
let skew_max_ns = vecmax(skew)*1e9
let idd_ua = -iavg*1e6
if failed > 0
  let dead_min_ns = -1
  let dead_max_ns = -1
  let skew_max_ns = -1
  let idd_ua = -1
end

echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "idd_ua = $&idd_ua"
echo "settle_ok = $&settle_ok"
echo "meas_failed = $&failed"
.endc

.end
