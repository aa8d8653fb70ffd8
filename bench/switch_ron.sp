* switch_ron: on-resistance of one closed ccia_chopper gate from 0.3 V to 1.3 V

vsup vdd 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* channel level and 10 mV across the a-c gate
vch a 0 0.8
vsense c a 10m
vtieb b a 0
vtied d a 0

xdut a b c d p1 p1b p2 p2b vdd 0 ccia_chopper

.control
set num_threads=1
dc vch 0.3 1.3 0.01
let ron = 0.01/abs(i(vsense))
let vch_sweep = v(a)

* worst point of the sweep
let ron_max = -1
let v_max = -1
let k = 0
dowhile k < length(ron)
  if ron[k] > ron_max
    let ron_max = ron[k]
    let v_max = vch_sweep[k]
  end
  let k = k + 1
end

echo "ron_max_ohm = $&ron_max"
echo "ron_at_max_v = $&v_max"
.endc

.end
