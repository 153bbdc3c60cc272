* ramp_slow_int : core rail from 0 to 1.8 V in 1 ms, on the on-chip reference
* The deck is that of ramp_slow, with REF_SEL strapped high and VREF tied to VSSA.

.include benches/ramp_slow.sp
.param ref_sel=1
.end
