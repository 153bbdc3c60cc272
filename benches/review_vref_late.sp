* review_vref_late : VREF rising over 1 ms with the core rail below threshold

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_rest=1.19 vdda_run={vdd}

vvdda  vdda      0 pwl(0 0 10u {vdda_run})
vvcore vcore_src 0 pwl(0 0 15u 0 20u {v_rest})
vvref   vref_src   0 pwl(0 0 30u 0 1030u 1.0)
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

.control
set num_threads=1
save rst_n tm_rst_n vref

tran 50n 1060u 0 500n
meas tran held max v(rst_n) from=0 to=1060u
meas tran tm_held max v(tm_rst_n) from=25u to=1060u
echo "held_v = $&held"
echo "tm_held_v = $&tm_held"

alterparam v_rest = 1.45
reset
tran 50n 1060u 0 500n
meas tran held_145 max v(rst_n) from=0 to=1060u
echo "held_145_v = $&held_145"

* VDDA held below the monitor's trip, core rail up
alterparam v_rest = 1.8
alterparam vdda_run = 2.6
reset
tran 50n 1060u 0 500n
meas tran held_low_vdda max v(rst_n) from=0 to=1060u
echo "held_low_vdda_v = $&held_low_vdda"
.endc
.end
