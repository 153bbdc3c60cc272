* divider_trim : trim steps of the divider alone at 1.62 V
* The code is swept on vcode in both states of the hysteresis switch, which
* loads hseg as in the top: HYST low (released, segment in) and HYST at VDDA
* (tripped, segment shorted).

.include cells/hacbor_hyst.spice

vvcore vcore 0 dc 1.62
vcode  code  0 dc 0
.param hyst_on=0
vhyst  hyst  0 dc {hyst_on * vdd}
bb0 b0 0 v = 1.62 * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1 0 v = 1.62 * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2 0 v = 1.62 * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3 0 v = 1.62 * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))

xdivider vcore 0 tap hseg b0 b1 b2 b3 hacbor_divider
xhyst    hseg hyst 0 hacbor_hyst

.control
set num_threads=1

* released, thresholds at the rail for a 1.000 V reference
dc vcode 0 15 1
let fall = 1.62 / v(tap)
let step = (fall[1,15] - fall[0,14]) * 1000
let fall_min = vecmin(step)
let fall_max = vecmax(step)
let fall_8 = fall[8]
set fall_min = $&fall_min
set fall_max = $&fall_max
set fall_8 = $&fall_8

* tripped
alterparam hyst_on = 1
reset
dc vcode 0 15 1
let rise = 1.62 / v(tap)
let rstep = (rise[1,15] - rise[0,14]) * 1000
let rise_min = vecmin(rstep)
let rise_max = vecmax(rstep)

let step_min = $fall_min
if rise_min < step_min
  let step_min = rise_min
end
let step_max = $fall_max
if rise_max > step_max
  let step_max = rise_max
end
echo "fall_code8_v = $fall_8"
echo "fall_step_min_mv = $fall_min"
echo "fall_step_max_mv = $fall_max"
echo "rise_step_min_mv = $&rise_min"
echo "rise_step_max_mv = $&rise_max"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
.endc
.end
