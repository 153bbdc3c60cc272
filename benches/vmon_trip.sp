* vmon_trip : VDDA monitor trips, hysteresis and current
* A coarse pass at 10 mV/us finds both trips, then a second pass crosses each
* at 0.5 mV/us. The monitor runs on the drawn bias, loaded by one NAND input of
* hacbor_out.

.param f_hi=3.0 f_lo=2.55 t_f=45u r_lo=2.65 r_hi=3.05 t_r=40u

* power-up, fall, rise, back to the corner supply. Only the coarse pass goes
* on to a decay to 0.9 V at 10 mV/us, a second power-up and a drop to 1.5 V
* in 100 ns. At 1.5 V, ss and -40 C the pair carries no current while the
* bias still runs, so the drop reads the current sensor.
vvdda  vdda     0 pwl(0 0 10u {vdd} 30u {vdd} 35u {f_hi} 40u {f_hi} {40u+t_f} {f_lo}
+ {45u+t_f} {f_lo} {50u+t_f} {r_lo} {55u+t_f} {r_lo} {55u+t_f+t_r} {r_hi}
+ {60u+t_f+t_r} {r_hi} {65u+t_f+t_r} {vdd} 195u {vdd} {195u+(vdd-0.9)*100u} 0.9
+ 475u 0.9 480u {vdd} 520u {vdd} 520.1u 1.5)
vmon   vdda     vdda_mon dc 0
vvref  vref_src 0 dc 1.0
rvref  vref_src vref 10k
bhalf  half     0 v = v(vdda) / 2

xbias  vdda     0 vbp vbpc vbn bias_ok hacbor_bias
xdut   vdda_mon 0 vref vbp vdda_ok hacbor_vmon

* next stage and wires, as in hacbor_core
xnext_p next vdda_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext_n next vdda_ok 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vdda_ok vdda_ok 0 5f
cw_vbp     vbp     0 20f
cw_vbpc    vbpc    0 20f
cw_vbn     vbn     0 10f

.control
set num_threads=1
save vdda vdda_ok half vmon#branch @r.xdut.xr56.rbody[i]
set failed = 0

* -----------------------------------------------------------------------------
* coarse pass, 10 mV/us
* -----------------------------------------------------------------------------
tran 20n 570u 0 100n

* VDDA_OK must stay low through the power-up ramp from 1.0 to 2.4 V
let t_lo = -1
let t_hi = -1
let powerup_max = -1
meas tran t_lo when v(vdda)=1.0 rise=1
meas tran t_hi when v(vdda)=2.4 rise=1
if t_lo < 0 | t_hi < 0
  echo "error: the power-up ramp was not found"
  set failed = 1
else
  meas tran powerup_max max v(vdda_ok) from=$&t_lo to=$&t_hi
end

* and through the decay, from its own fall to VDDA at 1.0 V
let t_trip = -1
let t_end = -1
let decay_max = -1
meas tran t_trip when v(vdda_ok)=v(half) fall=1 from=195u
meas tran t_end when v(vdda)=1.0 fall=1 from=195u
if t_trip < 0 | t_end < 0
  echo "error: VDDA_OK did not fall in the decay, or VDDA never reached 1.0 V"
  set failed = 1
else
  let t_from = t_trip + 2u
  meas tran decay_max max v(vdda_ok) from=$&t_from to=$&t_end
end

* and after the drop, once it was high again
let back_min = -1
let drop_max = -1
meas tran back_min min v(vdda_ok) from=510u to=520u
meas tran drop_max max v(vdda_ok) from=525u to=570u
if back_min < 2.7
  echo "error: VDDA_OK not high again before the drop"
  set failed = 1
  let drop_max = -1
end

* coarse trips
let fall_coarse = -1
let rise_coarse = -1
meas tran fall_coarse find v(vdda) when v(vdda_ok)=v(half) fall=1 from=30u
meas tran rise_coarse find v(vdda) when v(vdda_ok)=v(half) rise=1 from=90u
if fall_coarse < 0 | rise_coarse < 0
  echo "error: the coarse pass missed a trip"
  set failed = 1
end

* currents in the OK state at the corner supply
let i_total = 1
let i_string = 1
meas tran i_total avg vmon#branch from=180u to=195u
meas tran i_string avg @r.xdut.xr56.rbody[i] from=180u to=195u
let idda_ua = i_total * 1e6
let icmp_ua = (i_total - abs(i_string)) * 1e6
let istring_ua = abs(i_string) * 1e6
echo "powerup_ok_max_v = $&powerup_max"
echo "decay_ok_max_v = $&decay_max"
echo "drop_ok_max_v = $&drop_max"
echo "fall_coarse_v = $&fall_coarse"
echo "rise_coarse_v = $&rise_coarse"
echo "istring_ua = $&istring_ua"
echo "idda_ua = $&idda_ua"
echo "icmp_ua = $&icmp_ua"

* -----------------------------------------------------------------------------
* fine pass, 0.5 mV/us
* -----------------------------------------------------------------------------
* The coarse crossings lag the trips by some 20 mV, so each window opens
* 50 mV on the far side of its coarse crossing.
let a = fall_coarse + 0.05
let b = fall_coarse - 0.01
let c = rise_coarse - 0.05
let d = rise_coarse + 0.01
alterparam f_hi = $&a
alterparam f_lo = $&b
alterparam r_lo = $&c
alterparam r_hi = $&d
alterparam t_f = 120u
alterparam t_r = 120u
reset
tran 20n 305u 0 100n
let fall_v = -1
let rise_v = -1
meas tran fall_v find v(vdda) when v(vdda_ok)=v(half) fall=1 from=30u
meas tran rise_v find v(vdda) when v(vdda_ok)=v(half) rise=1 from=165u
if fall_v < 0 | rise_v < 0
  echo "error: the fine pass missed a trip"
  set failed = 1
else
  let hyst = (rise_v - fall_v) * 1000
  echo "fall_v = $&fall_v"
  echo "rise_v = $&rise_v"
  echo "hyst_mv = $&hyst"
end

if $failed = 1
  echo "error: a measure did not find its event"
end
.endc
.end
