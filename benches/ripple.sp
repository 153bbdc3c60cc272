* ripple : 100 MHz, 150 mV pp sine on the core rail at 1.68 V

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

* power-up, settle at 1.68 V, then 5 us of ripple from 45 us
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_dc  0 pwl(0 0 15u 0 25u 1.8 35u 1.8 40u 1.68)
vrip   vcore_src vcore_dc sin(0 0.075 100meg 45u)
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n vcore half xdut.tap

tran 0.2n 50.5u 0 1n
meas tran trough min v(vcore) from=45u to=50u
meas tran rst_low min v(rst_n) from=44u to=50.5u
meas tran tap_min min v(xdut.tap) from=45u to=50u
meas tran tap_max max v(xdut.tap) from=45u to=50u

* count the falling edges of rst_n through VDDA/2 after 44 us
let low = v(rst_n) lt v(half)
let n = length(low)
let count = 0
let k = 1
while k < n
  if time[k] > 44u
    if low[k] > low[k - 1]
      let count = count + 1
    end
  end
  let k = k + 1
end
let tap_pp = (tap_max - tap_min) * 1000
echo "trough_v = $&trough"
echo "tap_pp_mv = $&tap_pp"
echo "rst_min_v = $&rst_low"
echo "asserts = $&count"
.endc
.end
