* startup : bias start-up after a 10 us VDDA ramp
* The bias current is read as the drop across the beta-multiplier resistor,
* which is proportional to it.

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 dc {vcore}
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

.control
set num_threads=1
save xdut.xbias.nr xdut.bias_ok rst_n

tran 5n 50u 0 20n
meas tran final avg v(xdut.xbias.nr) from=45u to=50u
let outside = abs(v(xdut.xbias.nr) - final) gt (0.02 * final)
let settle = vecmax(time * outside) * 1e6
let final_mv = final * 1000
echo "resistor_mv = $&final_mv"
echo "settle_us = $&settle"
.endc
.end
