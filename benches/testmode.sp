* testmode : key, follower readings, VREF_INT on PAD and exit through the
* controller in d_cosim

.include cells/hacbor_core.spice

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* Each word takes 0.8 us at 10 MHz and acts on its eighth rising edge. The
* follower output creeps some 30 uV, with a time constant of about 2 us, after
* the rail is lowered, so the first reading comes 10 us after the rail reaches
* 1.620 V. A code change settles within 2 us at every corner, and each word is
* read 5 us after it. Word 81h swaps FOLLOW for REFOUT, and PAD is read after
* ten time constants of VREF_INT's source with the pad and the meter, about
* 75 us. The exit blanking lasts 1.8 to 5.1 us over the corners, so the step
* comes 8 us after word 00h. The run is made with REF_SEL low and high.
.param settle      = 5u
.param t_check     = 27u
.param t_key       = 28u
.param t_lower     = 31.5u
.param t_trim_1000 = {t_lower + 6.2u}
.param t_trim_0111 = {t_trim_1000 + 0.8u + settle}
.param t_raise     = {t_trim_0111 + 0.8u + settle}
.param t_refout    = {t_raise + 2u}
.param t_exit      = {t_refout + 0.8u + 75u}
.param t_step      = {t_exit + 0.8u + 8u}
.param t_stop      = {t_step + 5u}

.csparam t_check     = {t_check}
.csparam t_key       = {t_key}
.csparam t_trim_1000 = {t_trim_1000}
.csparam t_trim_0111 = {t_trim_0111}
.csparam t_raise     = {t_raise}
.csparam t_refout    = {t_refout}
.csparam t_exit      = {t_exit}
.csparam t_step      = {t_step}
.csparam t_stop      = {t_stop}

* -----------------------------------------------------------------------------
* Monitor and supplies
* -----------------------------------------------------------------------------
xdut vdda 0 vcore vref test follow force trim0 trim1 trim2 trim3 pad rst_n tm_rst_n
+ ref_sel refout hacbor_core

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 {t_lower} 1.8 {t_lower + 2u} 1.62
+ {t_raise} 1.62 {t_raise + 1u} 1.8 {t_exit + 1.8u} 1.8 {t_exit + 2.8u} 1.70
+ {t_step} 1.70 {t_step + 10n} 1.55)
* A board that straps REF_SEL high ties VREF to VSSA.
vvref  vref_src  0 dc {1.0 - ref_sel}
bref_sel ref_sel_drv 0 v = {ref_sel} * v(vdda)
rref_sel ref_sel_drv ref_sel 1k
vhalf  half      0 dc {vdd/2}
rvcore vcore_src vcore 10
rvref  vref_src  vref  10k

* breakpoint combs
* Each pulse of equal levels puts a breakpoint every comb seconds over its
* window and none elsewhere. The windows hold the TEST and FOLLOW edges of
* words 80h and C0h, and word 00h through the exit blanking to the assertion
* after the step. The power-up has none, because the controller's outputs at
* t_check are all that is read across it, and with TM_CLK idle until t_key a
* flip of the latch there could not move them.
.param comb=5n
.param comb_exit = {t_exit + 0.25u}
.param comb_span = {t_step + 1.75u - comb_exit}
vcomb1 comb1 0 pulse(0 0 {t_key + 1.35u} {comb} {comb} {comb} {4*comb} {2.8u/(4*comb)})
vcomb2 comb2 0 pulse(0 0 {comb_exit} {comb} {comb} {comb} {4*comb} {comb_span/(4*comb)})
rcomb1 comb1 0 1meg
rcomb2 comb2 0 1meg

* pad and a 1 GOhm meter
cpad pad      0 5p
rpad pad      0 1G
crst rst_n    0 1p
ctm  tm_rst_n 0 20f

* -----------------------------------------------------------------------------
* Tester
* -----------------------------------------------------------------------------
* Both sources are rewritten from the word list before the run, with 5 ns
* edges.
vtm_clk tm_clk_src 0 pwl(0 0 1m 0)
vtm_dat tm_dat_src 0 pwl(0 0 1m 0)
rtm_clk tm_clk_src tm_clk 1k
rtm_dat tm_dat_src tm_dat 1k
ctm_clk tm_clk 0 10f
ctm_dat tm_dat 0 10f

* trim pins 1000b
rpin3 vcore trim_pin3 1k
rpin2 trim_pin2 0 1k
rpin1 trim_pin1 0 1k
rpin0 trim_pin0 0 1k
cpin3 trim_pin3 0 10f
cpin2 trim_pin2 0 10f
cpin1 trim_pin1 0 10f
cpin0 trim_pin0 0 10f

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------
* The bridges switch at one level. A band between in_low and in_high passes x,
* and Icarus takes both 0 to x and x to 1 as rising edges, so every TM_CLK
* edge clocked the controller twice. vcore_up is the controller's supply, so
* its flops reset when VCORE comes up while TM_RST_N is low.
aincore [vcore tm_clk tm_dat tm_rst_n trim_pin3 trim_pin2 trim_pin1 trim_pin0]
+ [vcore_up clk_in dat_in rst_n_in pin3_in pin2_in pin1_in pin0_in] core_input
.model core_input adc_bridge(in_low=0.9 in_high=0.9)

actl [vcore_up clk_in dat_in rst_n_in pin3_in pin2_in pin1_in pin0_in]
+ [test_out follow_out force_out trim3_out trim2_out trim1_out trim0_out refout_out] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hacbor_tmctl"]

* An unknown output sits at 0.5 between the valid levels 0 and 1.
aoutcore [test_out follow_out force_out trim3_out trim2_out trim1_out trim0_out refout_out]
+ [test_bit follow_bit force_bit trim3_bit trim2_bit trim1_bit trim0_bit refout_bit] core_output
.model core_output dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

* Standard-cell drive: the bridge level times the core rail, through 1 kOhm.
btest   test_drv   0 v = v(vcore_src) * v(test_bit)
bfollow follow_drv 0 v = v(vcore_src) * v(follow_bit)
bforce  force_drv  0 v = v(vcore_src) * v(force_bit)
btrim3  trim3_drv  0 v = v(vcore_src) * v(trim3_bit)
btrim2  trim2_drv  0 v = v(vcore_src) * v(trim2_bit)
btrim1  trim1_drv  0 v = v(vcore_src) * v(trim1_bit)
btrim0  trim0_drv  0 v = v(vcore_src) * v(trim0_bit)
brefout refout_drv 0 v = v(vcore_src) * v(refout_bit)
rtest   test_drv   test   1k
rfollow follow_drv follow 1k
rforce  force_drv  force  1k
rtrim3  trim3_drv  trim3  1k
rtrim2  trim2_drv  trim2  1k
rtrim1  trim1_drv  trim1  1k
rtrim0  trim0_drv  trim0  1k
rrefout refout_drv refout 1k

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Tester words
* -----------------------------------------------------------------------------
* key 5A69h, 80h and C0h in one burst, then D8h, D7h, 81h and 00h, MSB
* first. Data changes on the falling edge of TM_CLK and is taken on the rising
* edge.
compose words values 90 105 128 192 216 215 129 0
let starts = vector(8)
let starts[0] = t_key
let starts[1] = t_key + 0.8u
let starts[2] = t_key + 1.6u
let starts[3] = t_key + 2.4u
let starts[4] = t_trim_1000
let starts[5] = t_trim_0111
let starts[6] = t_refout
let starts[7] = t_exit

let clock = vector(2 + 8 * 8 * 8)
let data  = vector(2 + 8 * 8 * 4)
let clock[0] = 0
let clock[1] = 0
let data[0]  = 0
let data[1]  = 0
let c = 2
let d = 2
let level = 0
let w = 0
while w lt 8
  let b = 0
  while b lt 8
    let edge = starts[w] + b * 100n
    let bit  = floor(words[w] / 2^(7 - b)) % 2
    let data[d]     = edge - 2.5n
    let data[d + 1] = level
    let data[d + 2] = edge + 2.5n
    let data[d + 3] = 1.8 * bit
    let level = 1.8 * bit
    let d = d + 4
    let clock[c]     = edge + 47.5n
    let clock[c + 1] = 0
    let clock[c + 2] = edge + 52.5n
    let clock[c + 3] = 1.8
    let clock[c + 4] = edge + 97.5n
    let clock[c + 5] = 1.8
    let clock[c + 6] = edge + 102.5n
    let clock[c + 7] = 0
    let c = c + 8
    let b = b + 1
  end
  let w = w + 1
end
alter @vtm_clk[pwl] = clock
alter @vtm_dat[pwl] = data

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
save pad rst_n tm_rst_n half xdut.xout.enable xdut.vref_int
+ test_bit follow_bit force_bit trim3_bit trim2_bit trim1_bit trim0_bit refout_bit
tran 10n $&t_stop 0 50n

* -----------------------------------------------------------------------------
* Outputs known before the key
* -----------------------------------------------------------------------------
meas tran tm_up    when v(tm_rst_n)=0.9 rise=1
meas tran test_0   find v(test_bit)   at=$&t_check
meas tran follow_0 find v(follow_bit) at=$&t_check
meas tran force_0  find v(force_bit)  at=$&t_check
meas tran trim3_0  find v(trim3_bit)  at=$&t_check
meas tran trim2_0  find v(trim2_bit)  at=$&t_check
meas tran trim1_0  find v(trim1_bit)  at=$&t_check
meas tran trim0_0  find v(trim0_bit)  at=$&t_check
meas tran refout_0 find v(refout_bit) at=$&t_check
let levels = vector(8)
let levels[0] = test_0
let levels[1] = follow_0
let levels[2] = force_0
let levels[3] = trim3_0
let levels[4] = trim2_0
let levels[5] = trim1_0
let levels[6] = trim0_0
let levels[7] = refout_0
let unknown = (abs(levels) gt 0.01) * (abs(levels - 1) gt 0.01)
let unknown_count = mean(unknown) * length(unknown)
if tm_up gt t_check
  echo "Error: TM_RST_N rose after the check before the key"
end

* -----------------------------------------------------------------------------
* Follower readings
* -----------------------------------------------------------------------------
* Each output gets its own binary weight, so one figure holds the whole state.
let state = v(test_bit) + 2 * v(follow_bit) + 4 * v(force_bit) + 8 * v(trim3_bit)
+ + 16 * v(trim2_bit) + 32 * v(trim1_bit) + 64 * v(trim0_bit) + 128 * v(refout_bit)
let from_1000 = t_trim_0111 - 1u
let from_0111 = t_raise - 1u
meas tran reading_1000 avg v(pad) from=$&from_1000 to=$&t_trim_0111
meas tran reading_0111 avg v(pad) from=$&from_0111 to=$&t_raise
meas tran state_1000   find state at=$&t_trim_0111
meas tran state_0111   find state at=$&t_raise
meas tran tm_held      min v(tm_rst_n) from=$&t_check to=$&t_step
if abs(state_1000 - 11) gt 0.01
  echo "Error: TEST, FOLLOW and code 1000b were not set for the first reading"
end
if abs(state_0111 - 115) gt 0.01
  echo "Error: TEST, FOLLOW and code 0111b were not set for the second reading"
end
if tm_held lt 0.9
  echo "Error: TM_RST_N fell during test mode"
end
let step = (reading_0111 - reading_1000) * 1000

* -----------------------------------------------------------------------------
* VREF_INT on PAD
* -----------------------------------------------------------------------------
* VREF_INT is read at its own node while TG5 is still open, and PAD in the
* last microsecond before word 00h.
let open_from = t_refout - 1u
let pad_from  = t_exit - 1u
meas tran vref_int_open avg v(xdut.vref_int) from=$&open_from to=$&t_refout
meas tran refout_pad    avg v(pad) from=$&pad_from to=$&t_exit
meas tran state_refout  find state at=$&t_exit
if abs(state_refout - 137) gt 0.01
  echo "Error: TEST and REFOUT with the pin code 1000b were not set for the VREF_INT reading"
end
let refout_err = (refout_pad - vref_int_open) * 1000

* -----------------------------------------------------------------------------
* Exit and step
* -----------------------------------------------------------------------------
meas tran test_off  when v(test_bit)=0.5 fall=1 from=$&t_exit
meas tran blank_end when v(xdut.xout.enable)=v(half) rise=1 from=$&t_exit
meas tran released  find v(rst_n) at=$&t_step
meas tran t_assert  when v(rst_n)=v(half) fall=1 from=$&t_step
let half_level = v(half)[0]
if test_off gt t_exit + 0.8u
  echo "Error: word 00h did not clear TEST"
end
if blank_end gt t_step
  echo "Error: the exit blanking outlasted the wait before the step"
end
if released lt half_level
  echo "Error: RST_N was not released before the step"
end
if t_assert gt t_step + 1.75u
  echo "Error: RST_N fell after the comb of the step"
end
let blanking = (blank_end - test_off) * 1e6
let delay = (t_assert - t_step) * 1e6

echo "unknown_before_key = $&unknown_count"
echo "reading_1000_v = $&reading_1000"
echo "reading_0111_v = $&reading_0111"
echo "step_mv = $&step"
echo "vref_int_v = $&vref_int_open"
echo "refout_pad_v = $&refout_pad"
echo "refout_err_mv = $&refout_err"
echo "exit_blanking_us = $&blanking"
echo "exit_delay_us = $&delay"
.endc
.end
