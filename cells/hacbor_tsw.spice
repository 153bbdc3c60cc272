* =============================================================================
* hacbor_tsw.spice : reference and test-mode transmission gates
* =============================================================================
.subckt hacbor_tsw vdda vssa vref vref_int inn out pad follow followb ext_on ext_onb
+ int_on int_onb refout refoutb

* Near 1.0 V the PMOS halves barely conduct at ss_cold and 3.0 V, so the NMOS
* halves are sized to carry the signal alone.

* -----------------------------------------------------------------------------
* TG1 vref to inn, external reference
* -----------------------------------------------------------------------------
* With REF_SEL high the VREF pin may sit at VSSA while inn is held near 1.0 V by
* VREF_INT's 450 kOhm, so the open gate's leakage shows at the rail. L=2 keeps
* it near 30 pA at ff, 125 C, a tenth of the budget, where L=0.5 leaked 0.6 nA.
* The on-resistance, about that of the 10 kOhm reference source, only drives
* a gate.
xtg1_n  vref ext_on  inn  vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to the NMOS for charge balance
xtg1_p  vref ext_onb inn  vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* TG2 out to inn, follower feedback
* -----------------------------------------------------------------------------
* drives only the amplifier gate
xtg2_n  out  follow  inn  vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched width for charge balance
xtg2_p  out  followb inn  vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* TG3 out to pad, follower output
* -----------------------------------------------------------------------------
* low resistance into the 5 pF pad, keeps its pole above the loop bandwidth
xtg3_n  out  follow  pad  vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* half width, adds little at 1.0 V and keeps the out node light
xtg3_p  out  followb pad  vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* -----------------------------------------------------------------------------
* TG4 vref_int to inn, on-chip reference
* -----------------------------------------------------------------------------
* in series with VREF_INT's 450 kOhm into a gate, so any size passes; narrow
* and long to keep VREF_INT light when open
xtg4_n  vref_int int_on  inn  vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same size, so the pair's charge cancels
xtg4_p  vref_int int_onb inn  vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* TG5 vref_int to pad, characterisation reading
* -----------------------------------------------------------------------------
* PAD may be tied to VSSA in the field. Narrow and long keeps the open gate's
* leakage from VREF_INT far below 0.4 nA, and some 50 kOhm on adds little to
* the 450 kOhm source ahead of a 1 GOhm meter.
xtg5_n  vref_int refout  pad  vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same size as the NMOS, its junction leakage into VREF_INT kept small
xtg5_p  vref_int refoutb pad  vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hacbor_tsw
