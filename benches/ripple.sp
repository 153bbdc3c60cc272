* ripple : 100 MHz, 150 mV pp sine on the core rail at 1.68 V

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param t_core=0
.csparam t_core={t_core}

* power-up, settle at 1.68 V, then 5 us of ripple from 45 us, all but the
* power-up t_core later
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_dc  0 pwl(0 0 {15u+t_core} 0 {25u+t_core} 1.8 {35u+t_core} 1.8 {40u+t_core} 1.68)
vrip   vcore_src vcore_dc sin(0 0.075 100meg {45u+t_core})
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n vcore half xdut.tap

let t_before = 44u + t_core
let t_start = 45u + t_core
let t_end = 50u + t_core
let t_stop = 50.5u + t_core
tran 0.2n $&t_stop 0 1n
meas tran trough min v(vcore) from=$&t_start to=$&t_end
meas tran rst_low min v(rst_n) from=$&t_before to=$&t_stop
meas tran tap_min min v(xdut.tap) from=$&t_start to=$&t_end
meas tran tap_max max v(xdut.tap) from=$&t_start to=$&t_end

* no assertion can be counted unless RST_N was released first
meas tran rst_before find v(rst_n) at=$&t_before
meas tran half_before find v(half) at=$&t_before
if rst_before < half_before
  echo "error: RST_N was not released before the ripple"
end

* count the falling edges of rst_n through VDDA/2 after t_before
let low = v(rst_n) lt v(half)
let n = length(low)
let count = 0
let k = 1
while k < n
  if time[k] > t_before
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
