* psrr_int : falling-threshold shift under 300 mV pp at 1 MHz on VDDA, on the on-chip reference
* The deck is that of psrr, with REF_SEL strapped high and VREF tied to VSSA.

* The core rail's stimulus and the ripple start 100 us late, after BGR_OK has
* risen.

.include benches/psrr.sp
.param ref_sel=1
.param t_core=100u
.end
