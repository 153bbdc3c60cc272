* =============================================================================
* hacbor_vmon.spice : VDDA monitor for the readiness logic
* =============================================================================

.subckt hacbor_vmon vdda vssa vref vbp vdda_ok

* -----------------------------------------------------------------------------
* VDDA string
* -----------------------------------------------------------------------------
* 56 units of about 63 kohm, 0.94 uA at 3.3 V. The tap sits 20 units above
* VSSA, so the falling trip is 2.80 VREF. xr1 is the hysteresis unit, shorted
* while VDDA_OK is low, which moves the rising trip to 55/19 VREF.
xr1   s1    vssa  vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr2   s2    s1    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr3   s3    s2    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr4   s4    s3    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr5   s5    s4    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr6   s6    s5    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr7   s7    s6    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr8   s8    s7    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr9   s9    s8    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr10  s10   s9    vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr11  s11   s10   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr12  s12   s11   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr13  s13   s12   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr14  s14   s13   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr15  s15   s14   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr16  s16   s15   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr17  s17   s16   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr18  s18   s17   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr19  s19   s18   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr20  tap   s19   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr21  t21   tap   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr22  t22   t21   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr23  t23   t22   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr24  t24   t23   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr25  t25   t24   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr26  t26   t25   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr27  t27   t26   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr28  t28   t27   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr29  t29   t28   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr30  t30   t29   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr31  t31   t30   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr32  t32   t31   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr33  t33   t32   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr34  t34   t33   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr35  t35   t34   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr36  t36   t35   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr37  t37   t36   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr38  t38   t37   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr39  t39   t38   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr40  t40   t39   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr41  t41   t40   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr42  t42   t41   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr43  t43   t42   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr44  t44   t43   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr45  t45   t44   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr46  t46   t45   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr47  t47   t46   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr48  t48   t47   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr49  t49   t48   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr50  t50   t49   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr51  t51   t50   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr52  t52   t51   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr53  t53   t52   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr54  t54   t53   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr55  t55   t54   vssa sky130_fd_pr__res_high_po w=0.35 l=62
xr56  vdda  t55   vssa sky130_fd_pr__res_high_po w=0.35 l=62

* hysteresis switch, about 1.5 kohm on against a 63 kohm unit
xhys_sw s1 short vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* comparator
* -----------------------------------------------------------------------------
* L=8 halves the unit copy, about 0.2 uA at tt, for the current budget
xtail   tail   vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1  l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58

* PMOS pair, so the 1.0 V input leaves the tail 0.4 V at 2.70 V, ss and
* -40 C. W=16 L=8 keeps the offset sigma near 2 mV, which is 6 mV at VDDA.
* The well is on the tail, as in the VREF_OK comparator.
xref    first  vref   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtap    mirror tap    tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load, low W/L so that it adds little input offset
xmir_d  mirror mirror vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4  l=8 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmir_o  first  mirror vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4  l=8 ad=1.16 as=1.16 pd=8.58  ps=8.58

* second stage at the mirror's current density, small gate for speed
xgain   second first  vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
* load equal to the tail
xload   second vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1  l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* current sensor
* -----------------------------------------------------------------------------
* idle is pulled low only while the tap half of the pair carries current,
* which it does in both decisions whenever the tail runs. The sink copies the
* mirror twice over against a source of about a fifth of the tail.
xsen_n  idle   mirror vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=8  ad=2.32   as=2.32   pd=16.58 ps=16.58
xsen_p  idle   vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* power-up defaults
* Both inputs of the output gate start at VDDA through these capacitors. With
* VBP still at VDDA no device pulls them, and they would otherwise sit at 0 V
* and read as a decided, live comparator.
xc_second second vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc_idle   idle   vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* -----------------------------------------------------------------------------
* output
* -----------------------------------------------------------------------------
* vdda_ok = NOR(second, idle), PMOS doubled for the series pair
xok_pa  ok_mid  idle    vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xok_pb  vdda_ok second  ok_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xok_na  vdda_ok second  vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_nb  vdda_ok idle    vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drive, logic size
xsh_p   short   vdda_ok vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_n   short   vdda_ok vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* wire load estimates
* -----------------------------------------------------------------------------

cw_tap     tap     vssa 10f
cw_s1      s1      vssa 3f
cw_tail    tail    vssa 3f
cw_first   first   vssa 3f
cw_mirror  mirror  vssa 3f
cw_second  second  vssa 3f
cw_idle    idle    vssa 3f
cw_ok_mid  ok_mid  vssa 2f
cw_vdda_ok vdda_ok vssa 3f
cw_short   short   vssa 3f

.ends hacbor_vmon
