* divider_trim : trim steps of the divider alone at 1.62 V
* The hysteresis segment stays in, as it is while released, and the code
* is swept on vcode.

vvcore vcore 0 dc 1.62
vcode  code  0 dc 0
bb0 b0 0 v = 1.62 * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1 0 v = 1.62 * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2 0 v = 1.62 * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3 0 v = 1.62 * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))

xdivider vcore 0 tap hseg b0 b1 b2 b3 hacbor_divider

.control
set num_threads=1
dc vcode 0 15 1
* thresholds at the rail for a 1.000 V reference
let fall = 1.62 / v(tap)
let step = (fall[1,15] - fall[0,14]) * 1000
let step_min = vecmin(step)
let step_max = vecmax(step)
let fall_8 = fall[8]
echo "fall_code8_v = $&fall_8"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
.endc
.end
