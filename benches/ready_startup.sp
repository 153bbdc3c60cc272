* ready_startup : readiness loop start-up on 10 us and 1 ms VDDA ramps
* The loop current is read from the body of R1 (xrpt1) and its settling from
* the drop across R1 at pt_r. The kick current is the drain current of the
* BSIM4 device inside the kit's subcircuit of xsu_pull. Settling is counted
* from the ramp's end, and reads 0 where the loop was already within 2 % of
* its final value when VDDA reached its top.

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param ramp=10u

vvdda   vdda       0 pwl(0 0 {ramp} {vdd})
vvcore  vcore_src  0 dc {vcore}
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

.control
set num_threads=1

* -----------------------------------------------------------------------------
* 10 us ramp
* -----------------------------------------------------------------------------
save xdut.xout.pt_r @r.xdut.xout.xrpt1.rbody[i] @m.xdut.xout.xsu_pull.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5n 50u 0 20n

* final drop and current
let final = -1
let loop = -1
meas tran final avg v(xdut.xout.pt_r) from=45u to=50u
meas tran loop avg @r.xdut.xout.xrpt1.rbody[i] from=45u to=50u
if final < 10m
  echo "error: the loop has not started after the 10 us ramp"
  quit 1
end
if loop <= 0
  echo "error: no current in R1 after the 10 us ramp"
  quit 1
end

* last point outside the 2 % band
let outside = abs(v(xdut.xout.pt_r) - final) gt (0.02 * final)
let settled_at = vecmax(time * outside)
if settled_at >= 45u
  echo "error: the loop is still outside 2 % in the final window, 10 us ramp"
  quit 1
end
let settle_10us = (settled_at - 10u) * 1e6
if settle_10us < 0
  let settle_10us = 0
end

* kick current before and after settling
let kick = abs(@m.xdut.xout.xsu_pull.msky130_fd_pr__nfet_g5v0d10v5[id])
let kick_peak = -1
let kick_after = -1
meas tran kick_peak max kick from=0 to=$&settled_at
meas tran kick_after max kick from=$&settled_at to=50u
if kick_peak < 1n
  echo "error: xsu_pull never conducts on the 10 us ramp, so its current is not read"
  quit 1
end
if kick_after < 0
  echo "error: no kick current after settling, 10 us ramp"
  quit 1
end
let loop_na = loop * 1e9
let kick_10us = kick_after * 1e9
let peak_10us = kick_peak * 1e9
echo "loop_na = $&loop_na"
echo "settle_10us_us = $&settle_10us"
echo "kick_peak_na_10us = $&peak_10us"
echo "kick_na_10us = $&kick_10us"

* -----------------------------------------------------------------------------
* 1 ms ramp
* -----------------------------------------------------------------------------
alterparam ramp=1m
reset
* At ff_hot the solver spent about 100 s on the first 10 mV of this ramp with
* the default 1 uV node tolerance. 100 uV is under a tenth of the 2 % band (1.2 mV at ss_cold).
option vntol=100u
save xdut.xout.pt_r vdda @m.xdut.xout.xsu_pull.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 1.03m 0 500n

let final = -1
meas tran final avg v(xdut.xout.pt_r) from=1.02m to=1.03m
if final < 10m
  echo "error: the loop has not started after the 1 ms ramp"
  quit 1
end

let outside = abs(v(xdut.xout.pt_r) - final) gt (0.02 * final)
let settled_at = vecmax(time * outside)
if settled_at >= 1.02m
  echo "error: the loop is still outside 2 % in the final window, 1 ms ramp"
  quit 1
end
let settle_1ms = (settled_at - 1m) * 1e6
if settle_1ms < 0
  let settle_1ms = 0
end
let settle_vdda = -1
meas tran settle_vdda find v(vdda) at=$&settled_at

let kick = abs(@m.xdut.xout.xsu_pull.msky130_fd_pr__nfet_g5v0d10v5[id])
let kick_peak = -1
let kick_after = -1
meas tran kick_peak max kick from=0 to=$&settled_at
meas tran kick_after max kick from=$&settled_at to=1.03m
if kick_peak < 1n
  echo "error: xsu_pull never conducts on the 1 ms ramp, so its current is not read"
  quit 1
end
if kick_after < 0
  echo "error: no kick current after settling, 1 ms ramp"
  quit 1
end
if settle_vdda < 0
  echo "error: no VDDA level at settling, 1 ms ramp"
  quit 1
end
let kick_1ms = kick_after * 1e9
let peak_1ms = kick_peak * 1e9

echo "settle_1ms_us = $&settle_1ms"
echo "settle_1ms_vdda_v = $&settle_vdda"
echo "kick_peak_na_1ms = $&peak_1ms"
echo "kick_na_1ms = $&kick_1ms"
.endc
.end
