* =============================================================================
* hacbor_out.spice : reset latch, readiness and output drivers
* =============================================================================

.subckt hacbor_out vdda vssa vcore vref cmp test force vbp vbpc vbn bias_ok
+ vdda_ok rst_n hyst tm_rst_n ref_sel bgr_ok follow ext_on ext_onb int_on int_onb
+ vref_int vmon_ref

* -----------------------------------------------------------------------------
* comparator buffer
* -----------------------------------------------------------------------------

* L=2 limits the crowbar current while cmp sits near 1.0 V in test mode
xbuf_p  trip cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   ad=0.29   as=0.29   pd=2.58  ps=2.58
xbuf_n  trip cmp vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* logic size
xgood_p good trip vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58  ps=4.58
xgood_n good trip vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* readiness
* -----------------------------------------------------------------------------

* PTAT loop
* Weak-inversion beta multiplier, K = 8. Its current is nVt ln 8 over R1, so
* the PTAT term of the trip is a resistor ratio times nVt ln 8 and does not
* follow the sheet resistance. Each PMOS source is two W=2 L=20 devices in
* series, because current matching improves only with length and the model
* bins stop at L=20.
xpt_p1a    pt_p1s     pt_p       vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt_p1b    pt_p       pt_p       pt_p1s   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt_p2a    pt_p2s     pt_p       vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt_p2b    pt_n       pt_p       pt_p2s   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt_n1     pt_n       pt_n       vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k1     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k2     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k3     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k4     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k5     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k6     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k7     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt_k8     pt_kd      pt_n       pt_r     vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The cascode hides the drain capacitance of the K devices from pt_p, which
* must follow VDDA through xcpt. Without it pt_p lagged a 1 us VDDA step by
* 10 %, and the extra current lifted ref_tap by 0.16 V for some 5 us.
xpt_kc     pt_p       vbn        pt_kd    vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 1 pF to VDDA
xcpt       pt_p       vdda       sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* R1, about 370 kohm for 0.22 uA at tt
xrpt1      pt_r       rpt1       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrpt2      rpt1       vssa       vssa sky130_fd_pr__res_high_po w=0.35 l=200

* loop start-up
* pt_kick stays high while the loop carries no current and pulls pt_p low.
* Once pt_n is up the detector sinks far more than the trickle source.
xsu_src    pt_kick    vbp        vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_det    pt_kick    pt_n       vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsu_pull   pt_p       pt_kick    vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip level
* ref_tap is 0.70 of the diode voltage plus the PTAT current into Ra || Rb.
* The diode falls with temperature and process speed as the PTAT term rises,
* and Ra = 14 and Rb = 33 units balance the two at 0.89 V. The trip sits high
* in its window because a late VREF must still hold reset with VCORE at 1.45 V.
xref_srca  ref_srcs   pt_p       vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_srcb  ref_diode  pt_p       ref_srcs vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_inja  ref_injs   pt_p       vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_injb  ref_tap    pt_p       ref_injs vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=10 keeps the diode in weak inversion
xref_dio   ref_diode  ref_diode  vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrra1      ref_diode  rra1       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra2      rra1       rra2       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra3      rra2       rra3       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra4      rra3       rra4       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra5      rra4       rra5       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra6      rra5       rra6       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra7      rra6       rra7       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra8      rra7       rra8       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra9      rra8       rra9       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra10     rra9       rra10      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra11     rra10      rra11      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra12     rra11      rra12      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra13     rra12      rra13      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrra14     rra13      ref_tap    vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb1      ref_tap    rrb1       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb2      rrb1       rrb2       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb3      rrb2       rrb3       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb4      rrb3       rrb4       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb5      rrb4       rrb5       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb6      rrb5       rrb6       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb7      rrb6       rrb7       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb8      rrb7       rrb8       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb9      rrb8       rrb9       vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb10     rrb9       rrb10      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb11     rrb10      rrb11      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb12     rrb11      rrb12      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb13     rrb12      rrb13      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb14     rrb13      rrb14      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb15     rrb14      rrb15      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb16     rrb15      rrb16      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb17     rrb16      rrb17      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb18     rrb17      rrb18      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb19     rrb18      rrb19      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb20     rrb19      rrb20      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb21     rrb20      rrb21      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb22     rrb21      rrb22      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb23     rrb22      rrb23      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb24     rrb23      rrb24      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb25     rrb24      rrb25      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb26     rrb25      rrb26      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb27     rrb26      rrb27      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb28     rrb27      rrb28      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb29     rrb28      rrb29      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb30     rrb29      rrb30      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb31     rrb30      rrb31      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb32     rrb31      rrb32      vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrrb33     rrb32      vssa       vssa sky130_fd_pr__res_high_po w=0.35 l=200

* reference comparator
* W=1 L=4 sources of about 0.4 uA, since VREF_OK need not be fast
xcmp_tail  ref_tail   vbp        vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair and mirror sized for about 3 mV of offset sigma
* The pair has its own n-well on ref_tail. With the well on VDDA its
* gate-to-well capacitance coupled about 60 mV of a 1 us VDDA step into
* ref_tap.
xcmp_ref   ref_first  vref       ref_tail ref_tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_tap   ref_mirror ref_tap    ref_tail ref_tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_md    ref_mirror ref_mirror vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_mo    ref_first  ref_mirror vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage at the mirror density, load equal to the tail
xcmp_gain  ref_second ref_first  vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_load  ref_second vbp        vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squaring inverters
* L=1 limits the crowbar current on a slow reference ramp
xsq1_p  ref_square ref_second vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq1_n  ref_square ref_second vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
* vref_ok = NOR(ref_square, pt_kick), so a loop that has not started reads
* as an absent VREF. PMOS doubled for the series pair.
xsq2_pa vrok_mid   pt_kick    vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsq2_pb vref_ok    ref_square vrok_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsq2_na vref_ok    ref_square vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq2_nb vref_ok    pt_kick    vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready_n = NOT(bias_ok AND vdda_ok AND (ref_sel ? bgr_ok : vref_ok))
* The bandgap and its BGR_OK count only with REF_SEL high. With REF_SEL low
* the monitor and READY keep the external VREF, because the bandgap's output
* follows VDDA below about 2 V and its rejection of VDDA steps and ripple
* would otherwise reach RST_N in the default mode.
* NMOS widened for the stack of four
xrdy_pa ready_n  bias_ok  vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_pb ready_n  vdda_ok  vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* (ref_sel or bgr_ok low) in series with (ref_sel_n or vref_ok low), PMOS
* doubled
xrdy_pc rdy_pm   ref_sel  vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdy_pd rdy_pm   bgr_ok   vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdy_pe ready_n  ref_sel_n rdy_pm  vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdy_pf ready_n  vref_ok  rdy_pm   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdy_na ready_n  bias_ok  rdy_mid1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_nb rdy_mid1 vdda_ok  rdy_mid2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_nc rdy_mid2 ref_sel  rdy_mid3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_nd rdy_mid3 bgr_ok   vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_ne rdy_mid2 ref_sel_n rdy_mid4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_nf rdy_mid4 vref_ok  vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* logic size
xrdy_p  ready ready_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_n  ready ready_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* reference select
* -----------------------------------------------------------------------------

* ref_sel_n, logic size
xrs_p   ref_sel_n ref_sel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs_n   ref_sel_n ref_sel vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* monitor reference, VREF with REF_SEL low and VREF_INT with it high
* small, they drive only the monitor's pair gate
xvm_en  vref     ref_sel_n vmon_ref vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvm_ep  vref     ref_sel   vmon_ref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvm_in  vref_int ref_sel   vmon_ref vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvm_ip  vref_int ref_sel_n vmon_ref vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ext_on = NOR(follow, ref_sel), TG1, PMOS doubled for the series pair
xex_pa  ex_mid  follow  vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xex_pb  ext_on  ref_sel ex_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xex_na  ext_on  follow  vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xex_nb  ext_on  ref_sel vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexb_p  ext_onb ext_on  vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xexb_n  ext_onb ext_on  vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* int_on = NOR(follow, ref_sel_n), TG4
xin_pa  in_mid  follow    vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_pb  int_on  ref_sel_n in_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_na  int_on  follow    vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_nb  int_on  ref_sel_n vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinb_p  int_onb int_on    vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinb_n  int_onb int_on    vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* exit blanking timer
* -----------------------------------------------------------------------------

* test_n, logic size
xtst_p  test_n test vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtst_n  test_n test vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer_reset = NAND(test_n, ready) = test OR NOT ready, logic size
xtrs_pa timer_reset test_n vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrs_pb timer_reset ready  vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrs_na timer_reset test_n trs_mid vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrs_nb trs_mid     ready  vssa    vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charging source and ramp capacitor
* Unit source with its cascode gives 1 uA into about 2.1 pF, so the ramp
* reaches the detector threshold (about VDDA/2) some 3 us after reset ends.
xtmr_src  tmr_casc vbp  vdda  vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit cascode
xtmr_casc timer    vbpc tmr_casc vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=1 empties the ramp capacitor in a few ns
xtmr_rst  timer    timer_reset vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 32 x 32 um sets the 3 us delay
xtmr_cap  timer    vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ramp detector, L=1 limits the crowbar current on the slow ramp
xdet_p  done_n timer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet_n  done_n timer vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable = NOR(done_n, timer_reset), PMOS doubled for the series pair
xen_pa  en_mid  done_n      vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen_pb  enable  timer_reset en_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen_na  enable  done_n      vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_nb  enable  timer_reset vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* hold latch
* -----------------------------------------------------------------------------

* set_n = NAND(enable, trip), logic size
xset_pa set_n enable vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_pb set_n trip   vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_na set_n trip   set_mid vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_nb set_mid enable vssa  vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear_n = NAND(enable, good), logic size
xclr_pa clear_n enable vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclr_pb clear_n good   vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclr_na clear_n good   clr_mid vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr_nb clr_mid enable vssa    vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* q = NAND(set_n, q_b, ready), so a low ready forces the tripped state
* logic size
xq_pa   q     set_n vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_pb   q     q_b   vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_pc   q     ready vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_na   q     set_n q_mid1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_nb   q_mid1 q_b  q_mid2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_nc   q_mid2 ready vssa  vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* q_b = NAND(clear_n, q), logic size
xqb_pa  q_b   clear_n vdda  vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_pb  q_b   q       vdda  vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_na  q_b   clear_n qb_mid vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_nb  qb_mid q      vssa  vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* q_n buffers the latch from the output gates, logic size
xqn_p   q_n   q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn_n   q_n   q vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* rst_n driver
* -----------------------------------------------------------------------------

* release = NOR(q, force, ready_n), PMOS tripled for the series stack
xrel_pa rel_mid1 q       vdda     vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrel_pb rel_mid2 force   rel_mid1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrel_pc release  ready_n rel_mid2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrel_na release  q       vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrel_nb release  force   vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrel_nc release  ready_n vssa     vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predriver, sized for the output stage gates
xpre_p  release_n release vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_n  release_n release vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, W=8 and W=4 give a few ns edges into 1 pF
xdrv_p  rst_n     release_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv_n  rst_n     release_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* -----------------------------------------------------------------------------
* hyst driver
* -----------------------------------------------------------------------------

* force_test_n = NAND(force, test), logic size
xft_pa  force_test_n force vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xft_pb  force_test_n test  vdda   vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xft_na  force_test_n force ft_mid vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xft_nb  ft_mid       test  vssa   vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hyst = NAND(q_n, force_test_n, ready), logic size for a 20 fF gate
xhy_pa  hyst    q_n          vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhy_pb  hyst    force_test_n vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhy_pc  hyst    ready        vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhy_na  hyst    q_n          hy_mid1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhy_nb  hy_mid1 force_test_n hy_mid2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhy_nc  hy_mid2 ready        vssa    vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* tm_rst_n shifter
* -----------------------------------------------------------------------------

* tm_ok = NOR(q, ready_n), PMOS doubled for the series pair
xtok_pa tok_mid q       vdda    vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtok_pb tm_ok   ready_n tok_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtok_na tm_ok   q       vssa    vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtok_nb tm_ok   ready_n vssa    vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thick-oxide input pair on vcore
* The pull-up is gated by tm_ok rather than always on, because a weak
* always-on pull-up lags vcore on its ramp and lets tm_rst_n rise with vdda
* absent. Gated, it tracks vcore and draws no current once tm_ok is high. Its
* n-well is vcore because vdda can be absent while vcore is up.
* minimum width keeps tm_pull light
xtm_in  tm_pull tm_ok vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=1, several times stronger than the output PMOS while vcore ramps
xtm_pu  tm_pull tm_ok vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vcore output inverter, L=1 PMOS stays weaker than the pull-up
xtm_op  tm_rst_n tm_pull vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm_on  tm_rst_n tm_pull vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* wire load estimates
* -----------------------------------------------------------------------------

cw_trip         trip         vssa 4f
cw_good         good         vssa 3f
cw_pt_p         pt_p         vssa 8f
cw_pt_n         pt_n         vssa 10f
cw_pt_r         pt_r         vssa 3f
cw_pt_kd        pt_kd        vssa 8f
cw_pt_kick      pt_kick      vssa 3f
cw_ref_tap      ref_tap      vssa 10f
cw_ref_diode    ref_diode    vssa 4f
cw_ref_tail     ref_tail     vssa 3f
cw_ref_first    ref_first    vssa 3f
cw_ref_mirror   ref_mirror   vssa 3f
cw_ref_second   ref_second   vssa 3f
cw_ref_square   ref_square   vssa 2f
cw_vrok_mid     vrok_mid     vssa 2f
cw_vref_ok      vref_ok      vssa 3f
cw_ready_n      ready_n      vssa 6f
cw_rdy_pm       rdy_pm       vssa 2f
cw_vmon_ref     vmon_ref     vssa 5f
cw_ref_sel_n    ref_sel_n    vssa 4f
cw_ex_mid       ex_mid       vssa 2f
cw_ext_on       ext_on       vssa 3f
cw_ext_onb      ext_onb      vssa 3f
cw_in_mid       in_mid       vssa 2f
cw_int_on       int_on       vssa 3f
cw_int_onb      int_onb      vssa 3f
cw_ready        ready        vssa 6f
cw_test_n       test_n       vssa 3f
cw_timer_reset  timer_reset  vssa 4f
cw_timer        timer        vssa 5f
cw_done_n       done_n       vssa 2f
cw_enable       enable       vssa 4f
cw_set_n        set_n        vssa 2f
cw_clear_n      clear_n      vssa 2f
cw_q            q            vssa 5f
cw_q_b          q_b          vssa 2f
cw_q_n          q_n          vssa 3f
cw_release      release      vssa 3f
cw_release_n    release_n    vssa 3f
cw_force_test_n force_test_n vssa 2f
cw_tm_ok        tm_ok        vssa 5f
cw_tm_pull      tm_pull      vssa 3f

.ends hacbor_out
