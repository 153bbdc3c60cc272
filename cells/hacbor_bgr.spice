* =============================================================================
* hacbor_bgr.spice : current-mode bandgap, VREF_INT = 1.000 V, and BGR_OK
* =============================================================================
* Written by scripts/gen_bgr.py from its counts; edit the counts there.
*
* VREF_INT = R2 (VEB1/R1 + VT ln 8 / R0) plus a curvature current through R3.
* Q1 is one unit PNP, Q8 eight units, a 3 x 3 common-centroid array with Q1
* in the centre. Q3, a tenth unit outside the array, carries a
* copy of the (temperature-flat) output current; R3 from each input node to
* its emitter adds VT ln(T) to the current, which cancels most of the
* curvature of VEB (Malcovati's correction).
*
* PNP corners: the kit scales the PNP's IS (0.79, 1.00, 1.21) and BF (0.46,
* 1.13, 1.79) with the process corner (dkispp5x, dkbfpp5x), but gives it no
* mismatch, so mismatch samples vary only the MOS and resistors around it.

.subckt hacbor_bgr vdda vssa vbp vref_int bgr_ok

* -----------------------------------------------------------------------------
* PMOS mirror, four identical branches: A, B, VREF_INT, curvature
* -----------------------------------------------------------------------------
* each branch: 24 unit resistors of source degeneration from VDDA, which
* take the mirror's VT mismatch down by the degeneration, then
* 2 units W=4 L=20 in parallel. Gate g comes from the amplifier.
* branch 1, into a
xrs1_1   vdda   s1_1   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_2   s1_1   s1_2   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_3   s1_2   s1_3   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_4   s1_3   s1_4   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_5   s1_4   s1_5   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_6   s1_5   s1_6   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_7   s1_6   s1_7   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_8   s1_7   s1_8   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_9   s1_8   s1_9   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_10  s1_9   s1_10  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_11  s1_10  s1_11  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_12  s1_11  s1_12  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_13  s1_12  s1_13  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_14  s1_13  s1_14  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_15  s1_14  s1_15  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_16  s1_15  s1_16  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_17  s1_16  s1_17  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_18  s1_17  s1_18  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_19  s1_18  s1_19  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_20  s1_19  s1_20  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_21  s1_20  s1_21  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_22  s1_21  s1_22  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_23  s1_22  s1_23  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs1_24  s1_23  s1     vssa sky130_fd_pr__res_high_po w=0.69 l=40
xm1a     a      g      s1     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b     a      g      s1     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* branch 2, into b
xrs2_1   vdda   s2_1   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_2   s2_1   s2_2   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_3   s2_2   s2_3   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_4   s2_3   s2_4   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_5   s2_4   s2_5   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_6   s2_5   s2_6   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_7   s2_6   s2_7   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_8   s2_7   s2_8   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_9   s2_8   s2_9   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_10  s2_9   s2_10  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_11  s2_10  s2_11  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_12  s2_11  s2_12  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_13  s2_12  s2_13  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_14  s2_13  s2_14  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_15  s2_14  s2_15  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_16  s2_15  s2_16  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_17  s2_16  s2_17  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_18  s2_17  s2_18  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_19  s2_18  s2_19  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_20  s2_19  s2_20  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_21  s2_20  s2_21  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_22  s2_21  s2_22  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_23  s2_22  s2_23  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs2_24  s2_23  s2     vssa sky130_fd_pr__res_high_po w=0.69 l=40
xm2a     b      g      s2     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b     b      g      s2     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* branch 3, into vref_int
xrs3_1   vdda   s3_1   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_2   s3_1   s3_2   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_3   s3_2   s3_3   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_4   s3_3   s3_4   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_5   s3_4   s3_5   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_6   s3_5   s3_6   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_7   s3_6   s3_7   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_8   s3_7   s3_8   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_9   s3_8   s3_9   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_10  s3_9   s3_10  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_11  s3_10  s3_11  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_12  s3_11  s3_12  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_13  s3_12  s3_13  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_14  s3_13  s3_14  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_15  s3_14  s3_15  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_16  s3_15  s3_16  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_17  s3_16  s3_17  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_18  s3_17  s3_18  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_19  s3_18  s3_19  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_20  s3_19  s3_20  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_21  s3_20  s3_21  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_22  s3_21  s3_22  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_23  s3_22  s3_23  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs3_24  s3_23  s3     vssa sky130_fd_pr__res_high_po w=0.69 l=40
xm3a     vref_int g      s3     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b     vref_int g      s3     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* branch 4, into e3
xrs4_1   vdda   s4_1   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_2   s4_1   s4_2   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_3   s4_2   s4_3   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_4   s4_3   s4_4   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_5   s4_4   s4_5   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_6   s4_5   s4_6   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_7   s4_6   s4_7   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_8   s4_7   s4_8   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_9   s4_8   s4_9   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_10  s4_9   s4_10  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_11  s4_10  s4_11  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_12  s4_11  s4_12  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_13  s4_12  s4_13  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_14  s4_13  s4_14  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_15  s4_14  s4_15  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_16  s4_15  s4_16  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_17  s4_16  s4_17  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_18  s4_17  s4_18  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_19  s4_18  s4_19  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_20  s4_19  s4_20  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_21  s4_20  s4_21  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_22  s4_21  s4_22  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_23  s4_22  s4_23  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrs4_24  s4_23  s4     vssa sky130_fd_pr__res_high_po w=0.69 l=40
xm4a     e3     g      s4     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b     e3     g      s4     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* supply filter: the gate follows VDDA above the loop's bandwidth
* 6 MIM units of 30 x 30 um, about 11 pF, the loop's dominant pole
xcg1     g      vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2     g      vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg3     g      vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg4     g      vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg5     g      vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg6     g      vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* PNPs, collector and base on VSSA. Each unit is its own instance.
xq1      vssa   vssa   a      sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3      vssa   vssa   e3     sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1 on each side, 79 units
xr1a_1   a      r1a_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_2   r1a_1  r1a_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_3   r1a_2  r1a_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_4   r1a_3  r1a_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_5   r1a_4  r1a_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_6   r1a_5  r1a_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_7   r1a_6  r1a_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_8   r1a_7  r1a_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_9   r1a_8  r1a_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_10  r1a_9  r1a_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_11  r1a_10 r1a_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_12  r1a_11 r1a_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_13  r1a_12 r1a_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_14  r1a_13 r1a_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_15  r1a_14 r1a_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_16  r1a_15 r1a_16 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_17  r1a_16 r1a_17 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_18  r1a_17 r1a_18 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_19  r1a_18 r1a_19 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_20  r1a_19 r1a_20 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_21  r1a_20 r1a_21 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_22  r1a_21 r1a_22 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_23  r1a_22 r1a_23 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_24  r1a_23 r1a_24 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_25  r1a_24 r1a_25 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_26  r1a_25 r1a_26 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_27  r1a_26 r1a_27 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_28  r1a_27 r1a_28 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_29  r1a_28 r1a_29 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_30  r1a_29 r1a_30 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_31  r1a_30 r1a_31 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_32  r1a_31 r1a_32 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_33  r1a_32 r1a_33 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_34  r1a_33 r1a_34 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_35  r1a_34 r1a_35 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_36  r1a_35 r1a_36 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_37  r1a_36 r1a_37 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_38  r1a_37 r1a_38 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_39  r1a_38 r1a_39 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_40  r1a_39 r1a_40 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_41  r1a_40 r1a_41 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_42  r1a_41 r1a_42 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_43  r1a_42 r1a_43 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_44  r1a_43 r1a_44 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_45  r1a_44 r1a_45 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_46  r1a_45 r1a_46 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_47  r1a_46 r1a_47 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_48  r1a_47 r1a_48 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_49  r1a_48 r1a_49 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_50  r1a_49 r1a_50 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_51  r1a_50 r1a_51 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_52  r1a_51 r1a_52 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_53  r1a_52 r1a_53 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_54  r1a_53 r1a_54 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_55  r1a_54 r1a_55 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_56  r1a_55 r1a_56 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_57  r1a_56 r1a_57 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_58  r1a_57 r1a_58 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_59  r1a_58 r1a_59 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_60  r1a_59 r1a_60 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_61  r1a_60 r1a_61 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_62  r1a_61 r1a_62 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_63  r1a_62 r1a_63 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_64  r1a_63 r1a_64 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_65  r1a_64 r1a_65 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_66  r1a_65 r1a_66 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_67  r1a_66 r1a_67 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_68  r1a_67 r1a_68 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_69  r1a_68 r1a_69 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_70  r1a_69 r1a_70 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_71  r1a_70 r1a_71 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_72  r1a_71 r1a_72 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_73  r1a_72 r1a_73 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_74  r1a_73 r1a_74 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_75  r1a_74 r1a_75 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_76  r1a_75 r1a_76 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_77  r1a_76 r1a_77 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_78  r1a_77 r1a_78 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1a_79  r1a_78 vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_1   b      r1b_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_2   r1b_1  r1b_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_3   r1b_2  r1b_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_4   r1b_3  r1b_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_5   r1b_4  r1b_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_6   r1b_5  r1b_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_7   r1b_6  r1b_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_8   r1b_7  r1b_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_9   r1b_8  r1b_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_10  r1b_9  r1b_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_11  r1b_10 r1b_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_12  r1b_11 r1b_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_13  r1b_12 r1b_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_14  r1b_13 r1b_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_15  r1b_14 r1b_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_16  r1b_15 r1b_16 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_17  r1b_16 r1b_17 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_18  r1b_17 r1b_18 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_19  r1b_18 r1b_19 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_20  r1b_19 r1b_20 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_21  r1b_20 r1b_21 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_22  r1b_21 r1b_22 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_23  r1b_22 r1b_23 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_24  r1b_23 r1b_24 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_25  r1b_24 r1b_25 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_26  r1b_25 r1b_26 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_27  r1b_26 r1b_27 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_28  r1b_27 r1b_28 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_29  r1b_28 r1b_29 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_30  r1b_29 r1b_30 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_31  r1b_30 r1b_31 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_32  r1b_31 r1b_32 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_33  r1b_32 r1b_33 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_34  r1b_33 r1b_34 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_35  r1b_34 r1b_35 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_36  r1b_35 r1b_36 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_37  r1b_36 r1b_37 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_38  r1b_37 r1b_38 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_39  r1b_38 r1b_39 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_40  r1b_39 r1b_40 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_41  r1b_40 r1b_41 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_42  r1b_41 r1b_42 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_43  r1b_42 r1b_43 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_44  r1b_43 r1b_44 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_45  r1b_44 r1b_45 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_46  r1b_45 r1b_46 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_47  r1b_46 r1b_47 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_48  r1b_47 r1b_48 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_49  r1b_48 r1b_49 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_50  r1b_49 r1b_50 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_51  r1b_50 r1b_51 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_52  r1b_51 r1b_52 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_53  r1b_52 r1b_53 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_54  r1b_53 r1b_54 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_55  r1b_54 r1b_55 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_56  r1b_55 r1b_56 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_57  r1b_56 r1b_57 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_58  r1b_57 r1b_58 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_59  r1b_58 r1b_59 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_60  r1b_59 r1b_60 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_61  r1b_60 r1b_61 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_62  r1b_61 r1b_62 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_63  r1b_62 r1b_63 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_64  r1b_63 r1b_64 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_65  r1b_64 r1b_65 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_66  r1b_65 r1b_66 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_67  r1b_66 r1b_67 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_68  r1b_67 r1b_68 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_69  r1b_68 r1b_69 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_70  r1b_69 r1b_70 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_71  r1b_70 r1b_71 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_72  r1b_71 r1b_72 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_73  r1b_72 r1b_73 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_74  r1b_73 r1b_74 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_75  r1b_74 r1b_75 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_76  r1b_75 r1b_76 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_77  r1b_76 r1b_77 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_78  r1b_77 r1b_78 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr1b_79  r1b_78 vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=40
* R0, 2 strings of 16 units in parallel
xr0a_1   b      r0a_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_2   r0a_1  r0a_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_3   r0a_2  r0a_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_4   r0a_3  r0a_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_5   r0a_4  r0a_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_6   r0a_5  r0a_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_7   r0a_6  r0a_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_8   r0a_7  r0a_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_9   r0a_8  r0a_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_10  r0a_9  r0a_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_11  r0a_10 r0a_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_12  r0a_11 r0a_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_13  r0a_12 r0a_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_14  r0a_13 r0a_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_15  r0a_14 r0a_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0a_16  r0a_15 e8     vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_1   b      r0b_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_2   r0b_1  r0b_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_3   r0b_2  r0b_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_4   r0b_3  r0b_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_5   r0b_4  r0b_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_6   r0b_5  r0b_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_7   r0b_6  r0b_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_8   r0b_7  r0b_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_9   r0b_8  r0b_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_10  r0b_9  r0b_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_11  r0b_10 r0b_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_12  r0b_11 r0b_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_13  r0b_12 r0b_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_14  r0b_13 r0b_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_15  r0b_14 r0b_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr0b_16  r0b_15 e8     vssa sky130_fd_pr__res_high_po w=0.69 l=40
* R3, curvature, 17 units from each side to Q3
xr3a_1   a      r3a_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_2   r3a_1  r3a_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_3   r3a_2  r3a_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_4   r3a_3  r3a_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_5   r3a_4  r3a_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_6   r3a_5  r3a_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_7   r3a_6  r3a_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_8   r3a_7  r3a_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_9   r3a_8  r3a_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_10  r3a_9  r3a_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_11  r3a_10 r3a_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_12  r3a_11 r3a_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_13  r3a_12 r3a_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_14  r3a_13 r3a_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_15  r3a_14 r3a_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_16  r3a_15 r3a_16 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3a_17  r3a_16 e3     vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_1   b      r3b_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_2   r3b_1  r3b_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_3   r3b_2  r3b_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_4   r3b_3  r3b_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_5   r3b_4  r3b_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_6   r3b_5  r3b_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_7   r3b_6  r3b_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_8   r3b_7  r3b_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_9   r3b_8  r3b_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_10  r3b_9  r3b_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_11  r3b_10 r3b_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_12  r3b_11 r3b_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_13  r3b_12 r3b_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_14  r3b_13 r3b_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_15  r3b_14 r3b_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_16  r3b_15 r3b_16 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr3b_17  r3b_16 e3     vssa sky130_fd_pr__res_high_po w=0.69 l=40
* R2, 70 units in series and segments of [2, 5] units in parallel, 70.7000 units
xr2_1    vref_int r2_1   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_2    r2_1   r2_2   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_3    r2_2   r2_3   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_4    r2_3   r2_4   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_5    r2_4   r2_5   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_6    r2_5   r2_6   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_7    r2_6   r2_7   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_8    r2_7   r2_8   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_9    r2_8   r2_9   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_10   r2_9   r2_10  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_11   r2_10  r2_11  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_12   r2_11  r2_12  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_13   r2_12  r2_13  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_14   r2_13  r2_14  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_15   r2_14  r2_15  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_16   r2_15  r2_16  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_17   r2_16  r2_17  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_18   r2_17  r2_18  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_19   r2_18  r2_19  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_20   r2_19  r2_20  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_21   r2_20  r2_21  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_22   r2_21  r2_22  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_23   r2_22  r2_23  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_24   r2_23  r2_24  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_25   r2_24  r2_25  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_26   r2_25  r2_26  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_27   r2_26  r2_27  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_28   r2_27  r2_28  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_29   r2_28  r2_29  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_30   r2_29  r2_30  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_31   r2_30  r2_31  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_32   r2_31  r2_32  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_33   r2_32  r2_33  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_34   r2_33  r2_34  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_35   r2_34  r2_35  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_36   r2_35  r2_36  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_37   r2_36  r2_37  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_38   r2_37  r2_38  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_39   r2_38  r2_39  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_40   r2_39  r2_40  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_41   r2_40  r2_41  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_42   r2_41  r2_42  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_43   r2_42  r2_43  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_44   r2_43  r2_44  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_45   r2_44  r2_45  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_46   r2_45  r2_46  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_47   r2_46  r2_47  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_48   r2_47  r2_48  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_49   r2_48  r2_49  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_50   r2_49  r2_50  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_51   r2_50  r2_51  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_52   r2_51  r2_52  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_53   r2_52  r2_53  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_54   r2_53  r2_54  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_55   r2_54  r2_55  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_56   r2_55  r2_56  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_57   r2_56  r2_57  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_58   r2_57  r2_58  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_59   r2_58  r2_59  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_60   r2_59  r2_60  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_61   r2_60  r2_61  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_62   r2_61  r2_62  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_63   r2_62  r2_63  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_64   r2_63  r2_64  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_65   r2_64  r2_65  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_66   r2_65  r2_66  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_67   r2_66  r2_67  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_68   r2_67  r2_68  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_69   r2_68  r2_69  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2_70   r2_69  r2f1   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2f1_1  r2f1   r2f2   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2f1_2  r2f1   r2f2   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2f2_1  r2f2   vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2f2_2  r2f2   vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2f2_3  r2f2   vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2f2_4  r2f2   vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xr2f2_5  r2f2   vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=40
xcref    vref_int vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* -----------------------------------------------------------------------------
* Amplifier, symmetric OTA with a PMOS input pair
* -----------------------------------------------------------------------------
* A rise of A over B steers the pair's current to the B side, whose NMOS
* copy pulls g down and raises the core current.
* tail, half a bias unit, about 0.5 uA
xtail    tail   vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, 2 units W=50 L=20 a side, wells on vdda
xpa1     da     a      tail   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb1     db     b      tail   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa2     da     a      tail   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb2     db     b      tail   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
* NMOS mirrors: each device a stack of 1 units W=4 L=20, long and
* narrow so that they run in strong inversion; the copies are 3 stacks
xnda1    da     da     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb1    db     db     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnca1_1  pm     da     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb1_1  g      db     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnca2_1  pm     da     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb2_1  g      db     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnca3_1  pm     da     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb3_1  g      db     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top mirror: each side a replica of a core branch, so that pm sits at g
* and the copies see the same VDS at every supply
xrpd_1   vdda   spd_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_2   spd_1  spd_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_3   spd_2  spd_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_4   spd_3  spd_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_5   spd_4  spd_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_6   spd_5  spd_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_7   spd_6  spd_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_8   spd_7  spd_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_9   spd_8  spd_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_10  spd_9  spd_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_11  spd_10 spd_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_12  spd_11 spd_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_13  spd_12 spd_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_14  spd_13 spd_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_15  spd_14 spd_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_16  spd_15 spd_16 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_17  spd_16 spd_17 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_18  spd_17 spd_18 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_19  spd_18 spd_19 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_20  spd_19 spd_20 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_21  spd_20 spd_21 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_22  spd_21 spd_22 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_23  spd_22 spd_23 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpd_24  spd_23 spd    vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_1   vdda   spo_1  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_2   spo_1  spo_2  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_3   spo_2  spo_3  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_4   spo_3  spo_4  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_5   spo_4  spo_5  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_6   spo_5  spo_6  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_7   spo_6  spo_7  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_8   spo_7  spo_8  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_9   spo_8  spo_9  vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_10  spo_9  spo_10 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_11  spo_10 spo_11 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_12  spo_11 spo_12 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_13  spo_12 spo_13 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_14  spo_13 spo_14 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_15  spo_14 spo_15 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_16  spo_15 spo_16 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_17  spo_16 spo_17 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_18  spo_17 spo_18 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_19  spo_18 spo_19 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_20  spo_19 spo_20 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_21  spo_20 spo_21 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_22  spo_21 spo_22 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_23  spo_22 spo_23 vssa sky130_fd_pr__res_high_po w=0.69 l=40
xrpo_24  spo_23 spo    vssa sky130_fd_pr__res_high_po w=0.69 l=40
xpmda    pm     pm     spd    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmoa    g      pm     spo    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmdb    pm     pm     spd    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmob    g      pm     spo    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* R0 detector: BGR_OK and the start-up
* -----------------------------------------------------------------------------
* A PMOS pair compares B, on two units, with E8, on one: the E8 side wins
* once the drop across R0 exceeds n VT ln 2, about half of VT ln 8, and
* both are proportional to T.
xdtail   dtail  vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb1     dm     b      dtail  dtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb2     dm     b      dtail  dtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xde1     df     e8     dtail  dtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmd     dm     dm     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmo     df     dm     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, ds high while the drop is short of the threshold
xds      ds     df     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsl     ds     vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-up defaults: ds starts at VDDA, df at VSSA
xcds     ds     vdda   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdf     df     vssa   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* ok_i, internal, high when the drop is past the threshold
xi1p     ok_i   ds     vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n     ok_i   ds     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output buffer
xi2p     okb    ok_i   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n     okb    ok_i   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p     bgr_ok okb    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n     bgr_ok okb    vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up: while ok_i is low a vbp copy injects into A, which drives the
* amplifier towards more current; off (switch open) once ok_i is high
xsus     sus    vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsusw    sur    ok_i   sus    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one unit resistor in series, whose current the benches read
xrsu     sur    a      vssa sky130_fd_pr__res_high_po w=0.69 l=40

* -----------------------------------------------------------------------------
* wire load estimates
* -----------------------------------------------------------------------------
cw_g        g        vssa 20f
cw_a        a        vssa 10f
cw_b        b        vssa 10f
cw_e8       e8       vssa 10f
cw_e3       e3       vssa 5f
cw_tail     tail     vssa 5f
cw_da       da       vssa 3f
cw_db       db       vssa 3f
cw_pm       pm       vssa 3f
cw_dtail    dtail    vssa 3f
cw_df       df       vssa 3f
cw_ds       ds       vssa 3f
cw_ok_i     ok_i     vssa 3f
cw_okb      okb      vssa 2f
cw_bgr_ok   bgr_ok   vssa 3f
cw_vref_int vref_int vssa 10f

.ends hacbor_bgr
