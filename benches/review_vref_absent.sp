* review_vref_absent : power-on ramps with VREF at 0 V through 10 kOhm

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param t_ramp=10u

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 20u 0 {20u+t_ramp} 1.8)
vvref   vref_src   0 dc 0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

.control
set num_threads=1
save rst_n tm_rst_n vdda xdut.xout.ready

* With VREF absent READY never rises, so the latch is held tripped and sees no
* edge, and the runs keep their own steps. Each run fails if READY passes half
* of VDDA by 0.25 V, since no comb is placed for it. The margin keeps the
* first nanoseconds, with both at 0 V, from counting.

* core rail ramp of 10 us
tran 5n 60u 0 50n
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2 - 0.25
let ready_high = 10
meas tran ready_high max ready_gap from=0 to=60u
if ready_high gt 0
  echo "error: READY rose with VREF absent, 10 us ramp"
end
meas tran fast_held max v(rst_n) from=0 to=60u
meas tran fast_tm max v(tm_rst_n) from=25u to=60u
echo "fast_held_v = $&fast_held"
echo "fast_tm_max_v = $&fast_tm"

* core rail ramp of 1 ms
alterparam t_ramp = 1m
reset
tran 50n 1050u 0 500n
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2 - 0.25
let ready_high = 10
meas tran ready_high max ready_gap from=0 to=1050u
if ready_high gt 0
  echo "error: READY rose with VREF absent, 1 ms ramp"
end
meas tran slow_held max v(rst_n) from=0 to=1050u
echo "slow_held_v = $&slow_held"
.endc
.end
