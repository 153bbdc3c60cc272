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

* step bound through the power-up and the release, where the latch sees
* READY rise and the clear input rise
* A pulse of equal levels puts breakpoints 5 ns apart over its window and
* nowhere else. The power-up comb covers 0 to 40 us, and the release comb
* 1 us either side of the point that a first run, without combs, finds for
* it. The rest of the run keeps the 500 ns step. Starts at 1 s lie beyond
* the run.
.param comb=5n powerup_at=1 release_at=1
vbreak  break      0 pulse(0 0 {powerup_at} {comb} {comb} {comb} {4*comb} {40u/(4*comb)})
vrelease release   0 pulse(0 0 {release_at-1u} {comb} {comb} {comb} {4*comb} {2u/(4*comb)})
rbreak  break      0 1meg
rrelease release   0 1meg

.control
set num_threads=1
save rst_n vcore half vdda xdut.xout.good

* locate the release by the comparator's good output, which does not depend
* on the latch
tran 10n 1040u 0 500n
let good_gap = v(xdut.xout.good) - v(vdda) / 2
meas tran good_up when good_gap=0 rise=1 from=100u
set release_located = "$&good_up"
alterparam powerup_at = 0
alterparam release_at = $&good_up
reset

tran 10n 1040u 0 500n
let good_gap = v(xdut.xout.good) - v(vdda) / 2
let good_up = -1
meas tran good_up when good_gap=0 rise=1 from=100u
meas tran t_release when v(rst_n)=v(half) rise=1 from=20u
if (abs(good_up - ($release_located)) gt 0.9u) | (abs(t_release - ($release_located)) gt 0.9u)
  echo "error: the release moved out of its comb"
end
meas tran t_15 when v(vcore)=1.5 rise=1
meas tran held max v(rst_n) from=0 to=$&t_15
meas tran release find v(vcore) when v(rst_n)=v(half) rise=1 from=20u
echo "held_v = $&held"
echo "release_v = $&release"
.endc
.end
