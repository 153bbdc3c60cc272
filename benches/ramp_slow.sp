* ramp_slow : core rail from 0 to 1.8 V in 1 ms with VDDA up

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 20u 0 1020u 1.8)
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

* step bound through the power-up, where READY rises and the latch sees it
* A pulse of equal levels puts breakpoints 5 ns apart for its 2000 periods
* and nowhere else. The rest of the run keeps the 500 ns step.
vbreak  break      0 pulse(0 0 0 5n 5n 5n 20n 2000)
rbreak  break      0 1meg

.control
set num_threads=1
save rst_n vcore half

tran 10n 1040u 0 500n
meas tran t_15 when v(vcore)=1.5 rise=1
meas tran held max v(rst_n) from=0 to=$&t_15
meas tran release find v(vcore) when v(rst_n)=v(half) rise=1 from=20u
echo "held_v = $&held"
echo "release_v = $&release"
.endc
.end
