* ramp_fast_int : core rail from 0 to 1.8 V in 10 us, on the on-chip reference
* The deck is that of ramp_fast, with REF_SEL strapped high and VREF tied to VSSA.

.include benches/ramp_fast.sp
.param ref_sel=1
.end
