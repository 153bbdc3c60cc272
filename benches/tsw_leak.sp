* tsw_leak : leakage of the open reference gates in on-chip reference mode
* VREF_INT is a 1.000 V source behind its 450 kOhm, closed onto INN through
* TG4. Each open gate's share is the change of an operating point when its
* far side moves from INN's level to the rail it may be tied to.

* -----------------------------------------------------------------------------
* Cases, one a step of vcase
* -----------------------------------------------------------------------------
* 0  VREF pin at VSSA, OUT and PAD at the levels of INN and VREF_INT
* 1  VREF pin at 1.0 V, so TG1's channel carries nothing
* 2  OUT at VSSA
* 3  OUT at VDDA
* 4  PAD tied to VSSA
* 5  external mode, 100 nA drawn through TG1 from the VREF pin at 1.0 V
* 6  VREF_INT on PAD through TG5, PAD left to a 1 GOhm meter
vcase case 0 dc 0
.func in_case(n) { abs(v(case) - n) < 0.5 }

* supplies and gate drivers of the VDDA logic
vvdda    vdda         0 dc {vdd}
bext_on  ext_on_src   0 v = in_case(5) ? {vdd} : 0
bext_onb ext_onb_src  0 v = in_case(5) ? 0 : {vdd}
bint_on  int_on_src   0 v = in_case(5) ? 0 : {vdd}
bint_onb int_onb_src  0 v = in_case(5) ? {vdd} : 0
rext_on  ext_on_src   ext_on   1k
rext_onb ext_onb_src  ext_onb  1k
rint_on  int_on_src   int_on   1k
rint_onb int_onb_src  int_onb  1k
brefout  refout_src   0 v = in_case(6) ? {vdd} : 0
brefoutb refoutb_src  0 v = in_case(6) ? 0 : {vdd}
rrefout  refout_src   refout   1k
rrefoutb refoutb_src  refoutb  1k
rfollow  follow       0        1k
rfollowb followb      vdda     1k

* on-chip reference and its source resistance
vvref_int vref_int_src 0 dc 1.0
rvref_int vref_int_src vref_int 450k

* external pin, amplifier output and pad
bvref vref_src 0 v = (in_case(1) || in_case(5)) ? 1.0 : 0
bout  out_src  0 v = in_case(2) ? 0 : (in_case(3) ? {vdd} : 1.0)
rvref vref_src vref 10k
rout  out_src  out  1k

* pad held through 10 Ohm, or left to the meter alone
bpad  pad 0 i = in_case(6) ? 0 : (v(pad) - (in_case(4) ? 0 : 1.0)) / 10
rmeter pad 0 1g
cpad  pad 0 5p

xdut vdda 0 vref vref_int inn out pad follow followb ext_on ext_onb
+ int_on int_onb refout refoutb hacbor_tsw

* amplifier gate and the test current
cinn inn 0 0.2p
binn inn 0 i = in_case(5) ? 100n : 0

* Leakage of tens of pA moves INN by microvolts, so the tolerances sit well
* below that and gmin below the junctions' own leakage.
.options reltol=1e-7 vntol=1e-12 abstol=1e-16 gmin=1e-16

.control
set num_threads=1
dc vcase 0 6 1

* The tap is 1/1.62 of the rail, so an error at INN is 1.62 times larger there.
let inn = v(inn)
let int = v(vref_int)
let tg1_rail = 1.62 * (inn[0] - inn[1]) * 1000
let tg2_low_rail = 1.62 * (inn[2] - inn[0]) * 1000
let tg2_high_rail = 1.62 * (inn[3] - inn[0]) * 1000
let inn_rail = 1.62 * (inn[0] - 1.0) * 1000
let tg5_leak = (int[0] - int[4]) / 450k * 1e9
let tg1_ron = (v(vref)[5] - inn[5]) / 100n / 1000
let pad = v(pad)
let tg5_ron = (int[6] - pad[6]) / (pad[6] / 1g) / 1000
let pad_error = (pad[6] - 1.0) * 1000
echo "tg1_rail_mv = $&tg1_rail"
echo "tg2_out_low_rail_mv = $&tg2_low_rail"
echo "tg2_out_high_rail_mv = $&tg2_high_rail"
echo "inn_rail_mv = $&inn_rail"
echo "tg5_leak_na = $&tg5_leak"
echo "tg1_ron_kohm = $&tg1_ron"
echo "tg5_ron_kohm = $&tg5_ron"
echo "pad_reading_error_mv = $&pad_error"
.endc
.end
