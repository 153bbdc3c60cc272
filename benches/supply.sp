* supply : mean rail currents in normal mode at the steady core rail

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

* power-up, core rail to vcore, average over 50 to 60 us
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u {vcore})
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

.control
set num_threads=1
save vvdda#branch vvcore#branch rst_n

* The hold latch sees READY's rise and the release, so the step is
* held to 5 ns over the whole run.
tran 5n 60u 0 5n
meas tran idda avg i(vvdda) from=50u to=60u
meas tran icore avg i(vvcore) from=50u to=60u
meas tran rst_v min v(rst_n) from=50u to=60u
let idda_ua = -idda * 1e6
let icore_ua = -icore * 1e6
echo "rst_n_v = $&rst_v"
echo "idda_ua = $&idda_ua"
echo "icore_ua = $&icore_ua"
.endc
.end
