* review_tm_exit_near : clockless test-mode exit just above the falling trip

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_exit=1.625

* test mode from 40 us at 1.8 V, core rail lowered to v_exit in test mode,
* both controls fall together at 60 us
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 45u 1.8 50u {v_exit})
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 pwl(0 0 40u 0 40.01u 1 60u 1 60.01u 0)
vfollow follow_cmd 0 pwl(0 0 42u 0 42.01u 1 60u 1 60.01u 0)
vforce  force_cmd  0 dc 0

.control
set num_threads=1
save rst_n xdut.cmp

* The hold latch sees READY's rise and the TEST and FOLLOW edges, so every run
* holds the step to 5 ns.

tran 5n 80u 0 5n
meas tran exit_min min v(rst_n) from=60u to=80u
meas tran cmp_at_open find v(xdut.cmp) at=63u
echo "exit_rst_min_v = $&exit_min"
echo "cmp_3us_v = $&cmp_at_open"

alterparam v_exit = 1.64
reset
tran 5n 80u 0 5n
meas tran exit_min_164 min v(rst_n) from=60u to=80u
echo "exit_164_rst_min_v = $&exit_min_164"
.endc
.end
