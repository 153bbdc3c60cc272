* review_vref_ok : VREF level at which a released core rail lets RST_N go
* VREF rises at 1 mV/us. The 3 us blanking and the lag of the VREF_OK
* comparator put the reading about 13 mV above the static trip at tt.

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8)
vvref   vref_src   0 pwl(0 0 30u 0 1030u 1.0)
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n vref half

tran 50n 1040u 0 200n
meas tran vref_release find v(vref) when v(rst_n)=v(half) rise=1
echo "vref_release_v = $&vref_release"
.endc
.end
