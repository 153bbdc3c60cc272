* =============================================================================
* hacbor_divider.spice : trimmed core-rail divider with tap filter
* =============================================================================
* Unit resistor: res_high_po w=0.69 l=6.3, about 3.48 kOhm. Counts at TRIM=1000b:
* Rt = 44 units, Rb = 71 units (hysteresis segment 3.5 units included),
* so the falling trip is VREF*(1 + 44/71) = 1.620 V and one LSB is half a unit.

* -----------------------------------------------------------------------------
* Run of four units
* -----------------------------------------------------------------------------
.subckt hacbor_divider_run4 a b vssa
xr1 a  n1 vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ unit, w=0.69 for matching
xr2 n1 n2 vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ unit
xr3 n2 n3 vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ unit
xr4 n3 b  vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ unit
.ends hacbor_divider_run4

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
.subckt hacbor_divider vcore vssa tap hseg trim0 trim1 trim2 trim3

* trim segments, shorted while their bit is low
xs3  vcore t3  vssa hacbor_divider_run4  $ bit 3, 8 LSB
xs2a t3    s2  vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ bit 2, 4 LSB
xs2b s2    t2  vssa sky130_fd_pr__res_high_po w=0.69 l=6.3
xs1  t2    t1  vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ bit 1, 2 LSB
xs0a t1    t0  vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ bit 0, two units in parallel
xs0b t1    t0  vssa sky130_fd_pr__res_high_po w=0.69 l=6.3

* shorting switches, source at the upper end near VCORE
* Their on-resistance is weighted 8:4:2:1 like the segments, so the switch
* resistance is linear in the code and every step stays equal.
xm3 t3 trim3 vcore vcore sky130_fd_pr__pfet_01v8 w=9  l=0.15 ad=2.61  as=2.61  pd=18.58  ps=18.58   $ about 400 ohm on
xm2 t2 trim2 t3    vcore sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22  as=5.22  pd=36.58  ps=36.58   $ about 200 ohm on
xm1 t1 trim1 t2    vcore sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58  ps=72.58   $ about 100 ohm on
xm0 t0 trim0 t1    vcore sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ about 50 ohm on

* fixed part of Rt, 40 units
xt1  t0  a1  vssa hacbor_divider_run4
xt2  a1  a2  vssa hacbor_divider_run4
xt3  a2  a3  vssa hacbor_divider_run4
xt4  a3  a4  vssa hacbor_divider_run4
xt5  a4  a5  vssa hacbor_divider_run4
xt6  a5  a6  vssa hacbor_divider_run4
xt7  a6  a7  vssa hacbor_divider_run4
xt8  a7  a8  vssa hacbor_divider_run4
xt9  a8  a9  vssa hacbor_divider_run4
xt10 a9  tap vssa hacbor_divider_run4

* Rb above the hysteresis segment, 67.5 units
xb1  tap b1  vssa hacbor_divider_run4
xb2  b1  b2  vssa hacbor_divider_run4
xb3  b2  b3  vssa hacbor_divider_run4
xb4  b3  b4  vssa hacbor_divider_run4
xb5  b4  b5  vssa hacbor_divider_run4
xb6  b5  b6  vssa hacbor_divider_run4
xb7  b6  b7  vssa hacbor_divider_run4
xb8  b7  b8  vssa hacbor_divider_run4
xb9  b8  b9  vssa hacbor_divider_run4
xb10 b9  b10 vssa hacbor_divider_run4
xb11 b10 b11 vssa hacbor_divider_run4
xb12 b11 b12 vssa hacbor_divider_run4
xb13 b12 b13 vssa hacbor_divider_run4
xb14 b13 b14 vssa hacbor_divider_run4
xb15 b14 b15 vssa hacbor_divider_run4
xb16 b15 b16 vssa hacbor_divider_run4
xb17 b16 b17 vssa sky130_fd_pr__res_high_po w=0.69 l=6.3
xb18 b17 b18 vssa sky130_fd_pr__res_high_po w=0.69 l=6.3
xb19 b18 b19 vssa sky130_fd_pr__res_high_po w=0.69 l=6.3
xb20 b19 hseg vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ half unit, two in parallel
xb21 b19 hseg vssa sky130_fd_pr__res_high_po w=0.69 l=6.3

* hysteresis segment, 3.5 units, shorted by hacbor_hyst while tripped
xh1 hseg h1   vssa sky130_fd_pr__res_high_po w=0.69 l=6.3
xh2 h1   h2   vssa sky130_fd_pr__res_high_po w=0.69 l=6.3
xh3 h2   h3   vssa sky130_fd_pr__res_high_po w=0.69 l=6.3
xh4 h3   vssa vssa sky130_fd_pr__res_high_po w=0.69 l=6.3  $ half unit, two in parallel
xh5 h3   vssa vssa sky130_fd_pr__res_high_po w=0.69 l=6.3

* tap filter, 0.84 MHz with the 94 kOhm Thevenin resistance
* Four 15.5 um units keep the area of one 31 um plate, above the 30 um
* that the kit draws as one unit.
xcf1 tap vssa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ 2 pF in all, 120x down at 100 MHz
xcf2 tap vssa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf3 tap vssa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf4 tap vssa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends hacbor_divider
