* psrr_int : falling-threshold shift under 300 mV pp at 1 MHz on VDDA, on the on-chip reference
* The deck is that of psrr, with REF_SEL strapped high and VREF tied to VSSA.

.include benches/psrr.sp
.param ref_sel=1
.end
