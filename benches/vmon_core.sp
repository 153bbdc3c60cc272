* vmon_core : RST_N through VDDA decay, step and ripple, core rail at 1.8 V

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_top={vdd} t_edge=50u t_fall={(vdd-0.9)/3.3k} v_low=0.9 a_ripple=0

* VDDA up in 10 us, held to t_edge, then down to v_low in t_fall, with an
* optional 1 MHz sine in series
vvdda   vdda      ripple pwl(0 0 10u {v_top} {t_edge} {v_top} {t_edge+t_fall} {v_low})
vripple ripple    0      sin(0 {a_ripple} 1meg 10u)
vvcore  vcore_src 0      pwl(0 0 15u 0 25u 1.8)
vvref   vref_src  0      dc 1.0
vtest   test_cmd  0      dc 0
vfollow follow_cmd 0     dc 0
vforce  force_cmd 0      dc 0
bhalf   half      0      v = v(vdda) / 2
.csparam decay_end  = {t_edge + t_fall}
.csparam locate_end = {t_edge + (vdd - 2.6) / 3.3k}

* breakpoint comb
* A pulse of equal levels puts a breakpoint every comb seconds for the window
* that starts 1 us before its edge, and none elsewhere. An edge at 1 s lies
* beyond the run.
.param comb=5n window=2u edge1=1
vcomb1  comb1     0      pulse(0 0 {edge1-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
rcomb1  comb1     0      1meg

.control
set num_threads=1
save rst_n vdda half xdut.xout.ready
set failed = 0

* The figures are read from 40 us, after READY's rise and its blanking, so
* the combs cover the edges after that alone. The ripple run has none,
* because READY stays high through it.

* -----------------------------------------------------------------------------
* decay at 3.3 V/ms
* -----------------------------------------------------------------------------
* A short run at 200 ns steps locates READY's fall, which comes before VDDA
* reaches 2.6 V, and the decay runs again with that edge combed. Away from the
* comb the decay keeps 100 ns steps, and it ends with the ramp at 0.9 V.
tran 10n $&locate_end 0 200n
let ready_fall = -1
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2
meas tran ready_fall when ready_gap=0 fall=1 from=50u
set fall_at = "$&ready_fall"
if ready_fall gt 0
  alterparam edge1 = $&ready_fall
end
reset
tran 10n $&decay_end 0 100n
let released = -1
let t_assert = -1
let t_end = -1
let assert_vdda = -1
let ready_fall = -1
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2
meas tran ready_fall when ready_gap=0 fall=1 from=50u
if abs(ready_fall - ($fall_at)) gt 0.9u
  echo "error: READY's fall in the decay moved out of its comb"
end
meas tran released min v(rst_n) from=45u to=50u
meas tran t_assert when v(rst_n)=v(half) fall=1 from=50u
meas tran assert_vdda find v(vdda) when v(rst_n)=v(half) fall=1 from=50u
meas tran t_end when v(vdda)=1.0 fall=1 from=50u
if released < 2.7 | t_assert < 0 | t_end < 0
  echo "error: RST_N was not released before the decay, or not asserted in it"
  set failed = 1
else
  let t_from = t_assert + 1u
  let decay_max = 10
  meas tran decay_max max v(rst_n) from=$&t_from to=$&t_end
  echo "decay_released_v = $&released"
  echo "decay_assert_vdda_v = $&assert_vdda"
  echo "decay_rst_max_v = $&decay_max"
end

* -----------------------------------------------------------------------------
* step from 3.3 to 2.5 V in 10 ns
* -----------------------------------------------------------------------------
* The comb covers the step and the assertion after it, and the run keeps
* 50 ns steps elsewhere.
alterparam v_top = 3.3
alterparam t_fall = 10n
alterparam v_low = 2.5
alterparam edge1 = 50.9u
reset
tran 1n 55u 0 50n
let released = -1
let t_assert = -1
meas tran released min v(rst_n) from=45u to=50u
meas tran t_assert when v(rst_n)=v(half) fall=1 from=50u
if released < 2.7 | t_assert < 0
  echo "error: RST_N was not released before the step, or not asserted after it"
  set failed = 1
else
  let step_delay = (t_assert - 50u) * 1e6
  if t_assert gt 51.9u
    echo "error: RST_N fell after the comb of the step"
  end
  echo "step_released_v = $&released"
  echo "step_delay_us = $&step_delay"
end

* -----------------------------------------------------------------------------
* 300 mV pp at 1 MHz about 3.15 V
* -----------------------------------------------------------------------------
alterparam v_top = 3.15
alterparam t_edge = 1
alterparam a_ripple = 0.15
alterparam edge1 = 1
reset
tran 2n 70u 0 20n
let trough = 10
let ripple_min = -1
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2
let ready_gap_min = -10
meas tran ready_gap_min min ready_gap from=40u to=70u
if ready_gap_min lt 0
  echo "error: READY fell in the ripple, where no comb is placed"
end
meas tran trough min v(vdda) from=40u to=70u
meas tran ripple_min min v(rst_n) from=40u to=70u
if trough > 3.01 | ripple_min < 0
  echo "error: the ripple did not reach its trough, or RST_N was not read"
  set failed = 1
else
  echo "ripple_trough_v = $&trough"
  echo "ripple_rst_min_v = $&ripple_min"
end

if $failed = 1
  echo "error: a measure did not find its event"
end
.endc
.end
