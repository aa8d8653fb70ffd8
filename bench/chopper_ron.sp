* chopper_ron: on-resistance of each of the four ccia_chopper gates from 0.3 V to 1.3 V, and the worst

vsup vdd 0 {vdd}

* one chopper held in phase 1, the other in phase 2, a and b of both at the channel level
xphase1 ch ch c1 d1 vdd 0 0 vdd vdd 0 ccia_chopper
xphase2 ch ch c2 d2 0 vdd vdd 0 vdd 0 ccia_chopper
vch ch 0 0.8

* 10 mV across every closed gate; the open gate beside it on the same c or d carries only leakage
vac c1 ch 10m
vbd d1 ch 10m
vbc c2 ch 10m
vad d2 ch 10m

.control
set num_threads=1
dc vch 0.3 1.3 0.01
let ron_ac = 0.01/abs(i(vac))
let ron_bd = 0.01/abs(i(vbd))
let ron_bc = 0.01/abs(i(vbc))
let ron_ad = 0.01/abs(i(vad))
let level = v(ch)

let ron_ac_max_ohm = vecmax(ron_ac)
let ron_bd_max_ohm = vecmax(ron_bd)
let ron_bc_max_ohm = vecmax(ron_bc)
let ron_ad_max_ohm = vecmax(ron_ad)
echo "ron_ac_max_ohm = $&ron_ac_max_ohm"
echo "ron_bd_max_ohm = $&ron_bd_max_ohm"
echo "ron_bc_max_ohm = $&ron_bc_max_ohm"
echo "ron_ad_max_ohm = $&ron_ad_max_ohm"

* worst gate and level over the sweep, and the largest difference between two gates at one level
let ron_max = -1
let v_max = -1
let ron_spread = 0
let k = 0
dowhile k < length(level)
  let gates = vector(4)
  let gates[0] = ron_ac[k]
  let gates[1] = ron_bd[k]
  let gates[2] = ron_bc[k]
  let gates[3] = ron_ad[k]
  let worst = vecmax(gates)
  if worst > ron_max
    let ron_max = worst
    let v_max = level[k]
  end
  if worst - vecmin(gates) > ron_spread
    let ron_spread = worst - vecmin(gates)
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max"
echo "ron_at_max_v = $&v_max"
echo "ron_spread_ohm = $&ron_spread"
.endc

.end
