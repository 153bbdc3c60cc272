* bgr_dc : bandgap VREF_INT at 27 C, over temperature and supply, current, noise
* The bandgap runs on the bias, loaded as in hacbor_core: the VDDA monitor's
* pair gate (W=16 L=8), the reference switch's gate (about 0.1 pF) and one
* NAND input on BGR_OK. Every figure of this deck is read at 27 C, whatever
* the corner's own temperature, except the drift which sweeps -40 to 125 C
* and VREF_INT at the corner, which the model takes.

vvdda  vdda     0 dc {vdd} ac 1
vmon   vdda     vdda_bgr dc 0

xbias  vdda     0 vbp vbpc vbn bias_ok hacbor_bias
xdut   vdda_bgr 0 vbp vref_int bgr_ok hacbor_bgr

* loads on VREF_INT: the monitor's pair device, its source at the monitor's
* tail level, and the switch's gate
vmtail mtail    0 dc 1.8
xmon   mdrain   vref_int mtail mtail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
rmdr   mdrain   0 1meg
csw    vref_int 0 0.1p
* next stage on BGR_OK and wires, as in hacbor_core
xnext_p next bgr_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext_n next bgr_ok 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_bgr_ok bgr_ok 0 5f
cw_vbp     vbp     0 20f
cw_vbpc    vbpc    0 20f
cw_vbn     vbn     0 10f

.control
set num_threads=1
set failed = 0
save vref_int bgr_ok xdut.b xdut.e8 vmon#branch @r.xdut.xrsu.rbody[i] vdda

* -----------------------------------------------------------------------------
* VREF_INT at the corner's own temperature and supply, for the model. It runs
* first: the runs below set the temperature to 27 C.
* -----------------------------------------------------------------------------
op
let vcorner = v(vref_int)
echo "vref_corner_v = $&vcorner"

* -----------------------------------------------------------------------------
* temperature, -40 to 125 C in 1 C steps at the corner supply
* -----------------------------------------------------------------------------
dc temp -40 125 1

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata bgr_temp_curve.txt v(vref_int)

let v27 = -1
meas dc v27 find v(vref_int) at=27
meas dc vmax max v(vref_int)
meas dc vmin min v(vref_int)
meas dc ok_min min v(bgr_ok)
let dmax = (vmax - v27) * 1000
let dmin = (vmin - v27) * 1000
* the larger deviation, with its sign
if abs(dmax) > abs(dmin)
  let drift = dmax
else
  let drift = dmin
end
let r0 = v(xdut.b) - v(xdut.e8)
meas dc r0_27 find r0 at=27
meas dc r0_m40 find r0 at=-40
meas dc r0_125 find r0 at=125
let r0_27_mv = r0_27 * 1000
let r0_m40_mv = r0_m40 * 1000
let r0_125_mv = r0_125 * 1000
let ok_low = 0
if ok_min < 2.5
  let ok_low = 1
end
echo "vref_27_v = $&v27"
echo "drift_mv = $&drift"
echo "drift_hi_mv = $&dmax"
echo "drift_lo_mv = $&dmin"
echo "r0_27_mv = $&r0_27_mv"
echo "r0_m40_mv = $&r0_m40_mv"
echo "r0_125_mv = $&r0_125_mv"
echo "bgr_ok_low_over_temp = $&ok_low"

* -----------------------------------------------------------------------------
* at 27 C: supply 3.0 to 3.6 V, current, start-up branch
* -----------------------------------------------------------------------------
option temp=27
* each op makes a plot of its own, so the first reading crosses as a variable
alter vvdda dc = 3.0
op
let s30 = v(vref_int)
set s30 = $&s30
alter vvdda dc = 3.6
op
let s36 = v(vref_int)
let shift = (s36 - $s30) * 1000
echo "supply_shift_mv = $&shift"

alter vvdda dc = 3.3
op
let idda = vmon#branch * 1e6
let isu = abs(@r.xdut.xrsu.rbody[i]) * 1e9
echo "idda_ua = $&idda"
echo "startup_na = $&isu"
let vref_op = v(vref_int)
echo "vref_op_27_v = $&vref_op"

* -----------------------------------------------------------------------------
* noise at 27 C, 3.3 V: output noise of VREF_INT, an estimate
* -----------------------------------------------------------------------------
* every vector is saved for the noise runs, so that the spectrum and the
* resistors' own terms (thermal and 1/f of res_high_po) are there
delete all
noise v(vref_int) vvdda dec 20 0.1 1meg 1
* the integrated plot is current after the analysis
let n_uv = onoise_total * 1e6
echo "noise_01hz_1meg_uv = $&n_uv"
setplot previous
* points at 0.1 Hz times 10^(k/20): 10 Hz at k = 40, 1 kHz at k = 80
let d10 = onoise_spectrum[40] * 1e9
let d1k = onoise_spectrum[80] * 1e9
let r2_1k = onoise_r.xdut.xr2_1.rbody[80] * 1e9
echo "noise_density_10_nv = $&d10"
echo "noise_density_1k_nv = $&d1k"
echo "noise_r2_unit_1k_nv = $&r2_1k"
noise v(vref_int) vvdda dec 20 10 1meg 1
let n_10 = onoise_total * 1e6
echo "noise_10hz_1meg_uv = $&n_10"


if $failed = 1
  echo "error: a measure did not find its event"
end
.endc
.end
