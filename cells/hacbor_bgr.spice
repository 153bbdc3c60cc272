* =============================================================================
* hacbor_bgr.spice : current-mode bandgap, VREF_INT and BGR_OK
* =============================================================================
* Written by scripts/gen_bgr.py from its sizes; edit the sizes there.
*
* VREF_INT = R2 (VEB1/R1 + VT ln 16 / R0) plus a curvature current through R3.
* The Q1 side runs twice the current of the Q8 side, so the PTAT voltage
* across R0 is VT ln 16, which lowers the gain from the amplifier's offset.
* Q1 is one unit PNP, Q8 eight units, a 3 x 3 common-centroid array with Q1
* in the centre. Q3, a tenth unit outside the array, carries a copy of the
* output current; R3 from each input node to its emitter adds VT ln(T) to
* the current, which cancels most of the curvature of VEB.
*
* PNP corners: the kit scales the PNP's IS (0.79, 1.00, 1.21) and BF (0.46,
* 1.13, 1.79) with the process corner (dkispp5x, dkbfpp5x), but gives it no
* mismatch, so mismatch samples vary only the MOS and resistors around it.
* Resistor lengths are unit counts: a device of N units has the value and
* the mismatch of N unit resistors in series.

.subckt hacbor_bgr vdda vssa vbp vref_int bgr_ok

* -----------------------------------------------------------------------------
* PMOS mirror
* -----------------------------------------------------------------------------
* 40 wide units of source degeneration a branch take the mirror's VT
* mismatch down by the degeneration. They lie over an n-well on VDDA, so
* that their own capacitance moves the sources with VDDA.
xrsa1    vdda   sa1    vdda sky130_fd_pr__res_high_po w=1.41 l=3327.0
xma1a    a      g      sa1    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1b    a      g      sa1    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1c    a      g      sa1    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1d    a      g      sa1    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsa2    vdda   sa2    vdda sky130_fd_pr__res_high_po w=1.41 l=3327.0
xma2a    a      g      sa2    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2b    a      g      sa2    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2c    a      g      sa2    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2d    a      g      sa2    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsb     vdda   sb     vdda sky130_fd_pr__res_high_po w=1.41 l=3327.0
xmba     b      g      sb     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbb     b      g      sb     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc     b      g      sb     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd     b      g      sb     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrso     vdda   so     vdda sky130_fd_pr__res_high_po w=1.41 l=3327.0
xmoa     vref_int g      so     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob     vref_int g      so     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoc     vref_int g      so     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmod     vref_int g      so     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsc     vdda   sc     vdda sky130_fd_pr__res_high_po w=1.41 l=3327.0
xmca     e3     g      sc     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb     e3     g      sc     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcc     e3     g      sc     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd     e3     g      sc     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* supply filter: the gate follows VDDA above the loop's bandwidth
xcg1     gz     vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2     gz     vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* zero on the pole of the amplifier's input nodes
xrz      g      gz     vdda sky130_fd_pr__res_high_po w=0.69 l=1150.11

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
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
* R1, one a branch into A and one into B
xr1a1    a      vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=3246.98
xr1a2    a      vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=3246.98
xr1b     b      vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=3246.98
* R0, strings in parallel
xr0a     b      e8     vssa sky130_fd_pr__res_high_po w=0.69 l=1931.29
xr0b     b      e8     vssa sky130_fd_pr__res_high_po w=0.69 l=1931.29
xr0c     b      e8     vssa sky130_fd_pr__res_high_po w=0.69 l=1931.29
xr0d     b      e8     vssa sky130_fd_pr__res_high_po w=0.69 l=1890.18
* R3, curvature
xr3a1    a      e3     vssa sky130_fd_pr__res_high_po w=0.69 l=718.4
xr3a2    a      e3     vssa sky130_fd_pr__res_high_po w=0.69 l=718.4
xr3b     b      e3     vssa sky130_fd_pr__res_high_po w=0.69 l=718.4
* R2
* R2, tapped for the gate detector
xr2a     vref_int vtap   vssa sky130_fd_pr__res_high_po w=0.69 l=1645.16
xr2b     vtap   vssa   vssa sky130_fd_pr__res_high_po w=0.69 l=1191.02
xcref    vref_int vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* -----------------------------------------------------------------------------
* Amplifier, symmetric OTA with a PMOS input pair
* -----------------------------------------------------------------------------
* A rise of A over B steers the pair's current to the B side, whose NMOS
* copy pulls g down and raises the core current.
* tail: one mirror unit over four times the degeneration (narrow units, for
* a fourth of the RC), an NMOS mirror,
* a PMOS diode and four copies, so the tail follows a core branch with the
* headroom of one VDS
xrtc     vdda   stc    vdda sky130_fd_pr__res_high_po w=0.35 l=3274.15
xmtc     tcn    g      stc    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd     tcn    tcn    vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnto     tcp    tcn    vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptd     tcp    tcp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila   tail   tcp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb   tail   tcp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailc   tail   tcp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaild   tail   tcp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wells on the tail, so that VDDA does not couple into A and B
xpa1     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb1     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa2     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb2     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa3     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb3     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa4     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb4     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa5     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb5     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa6     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb6     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa7     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb7     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa8     da     a      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb8     db     b      tail   tail   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
* long NMOS over degeneration, in strong inversion
xnda     da     da     xndas  vssa   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xndar    xndas  vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=502.88
xndb     db     db     xndbs  vssa   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xndbr    xndbs  vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=502.88
xnca1    pm     da     xnca1s vssa   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnca1r   xnca1s vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=502.88
xncb1    g      db     xncb1s vssa   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncb1r   xncb1s vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=502.88
xnca2    pm     da     xnca2s vssa   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnca2r   xnca2s vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=502.88
xncb2    g      db     xncb2s vssa   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncb2r   xncb2s vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=502.88
* top mirror: each side a replica of a core branch, so that pm sits at g
xrpd     vdda   spd    vdda sky130_fd_pr__res_high_po w=1.41 l=3327.0
xrpo     vdda   spo    vdda sky130_fd_pr__res_high_po w=1.41 l=3327.0
xpmda    pm     pm     spd    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmoa    g      pm     spo    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmdb    pm     pm     spd    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmob    g      pm     spo    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmdc    pm     pm     spd    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmoc    g      pm     spo    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmdd    pm     pm     spd    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmod    g      pm     spo    vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* R0 detector
* -----------------------------------------------------------------------------
* B on two devices against E8 on one: the E8 side wins once the drop
* across R0 exceeds n VT ln 2, about half of VT ln 8
xdtail   dtail  vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb1     dm     b      dtail  dtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb2     dm     b      dtail  dtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xde1     df     e8     dtail  dtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmd     dm     dm     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmo     df     dm     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ds high while the drop is short
xds      ds     df     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsl     ds     vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-up defaults: ds starts at VDDA, df at VSSA
xcds     ds     vdda   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdf     df     vssa   sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* -----------------------------------------------------------------------------
* Mirror sensor
* -----------------------------------------------------------------------------
* msen rises once a plain copy on g outruns an eighth of a bias unit
xmsp     msen   g      vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp     mbias  vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbd     mbias  mbias  vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbs     msen   mbias  vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip     msen_n msen   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin     msen_n msen   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Gate detector
* -----------------------------------------------------------------------------
* Falling VDDA takes g towards VSSA, where the OTA's copies leave
* saturation and the loop lets go. gn rises once g is below
* 0.42 of VREF_INT, before VREF_INT drops.
xgtail   gtail  vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgg      gm     g      gtail  gtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgr      gf     vtap   gtail  gtail  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmd     gm     gm     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmo     gf     gm     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gn high while g is below the tap
xgn      gn     gf     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnl     gn     vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* BGR_OK and the start-up
* -----------------------------------------------------------------------------
* ok_i = NOR(ds, msen_n) ends the start-up
xi1pa    ok_m   ds     vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1pb    ok_i   msen_n ok_m   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1na    ok_i   ds     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1nb    ok_i   msen_n vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p     okb    ok_i   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n     okb    ok_i   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The loop settles for tens of us after the start-up lets go (the OTA's
* own nodes, then a 6 us loop), so BGR_OK waits for a VBP current to
* charge two MIM units, and okb empties them at once
xdlp     dlys   vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdls     okd    okb    dlys   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlr     okd    okb    vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdly1   okd    vssa   sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcdly2   okd    vssa   sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xdlip    okdb   okd    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlin    okdb   okd    vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* BGR_OK = NOR(okdb, gn)
xi3pa    ok_o   okdb   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3pb    bgr_ok gn     ok_o   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3na    bgr_ok okdb   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3nb    bgr_ok gn     vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While BGR_OK is low, okb sinks a few uA from the mirror gate. Every
* branch rises and A stays above B, the sense in which the amplifier also
* pulls g down. Nothing is injected into the core, so the R0 drop that
* ends the start-up is made by the mirror's own current.
xsun     sud    okb    vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The pair's channels hold tens of pF from the tail to A and B, which the
* tail copy charges slowly. The start-up lifts the tail meanwhile.
xtb      tail   ok_i   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* and sets the OTA's loads near their level, equally on both sides
xpda     da     ok_i   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb     db     ok_i   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit in series, whose current the benches read
xrsu     g      sud    vssa sky130_fd_pr__res_high_po w=0.69 l=40.0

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
cw_gtail    gtail    vssa 3f
cw_gf       gf       vssa 3f
cw_gn       gn       vssa 3f
cw_vtap     vtap     vssa 3f
cw_tcn      tcn      vssa 2f
cw_tcp      tcp      vssa 2f
cw_ok_i     ok_i     vssa 3f
cw_okb      okb      vssa 3f
cw_msen     msen     vssa 3f
cw_msen_n   msen_n   vssa 2f
cw_mbias    mbias    vssa 2f
cw_ok_m     ok_m     vssa 2f
cw_ok_o     ok_o     vssa 2f
cw_okd      okd      vssa 2f
cw_okdb     okdb     vssa 2f
cw_dlys     dlys     vssa 2f
cw_bgr_ok   bgr_ok   vssa 3f
cw_vref_int vref_int vssa 10f

.ends hacbor_bgr
