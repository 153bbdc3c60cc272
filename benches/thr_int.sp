* thr_int : falling threshold at trim code 1000b, on the on-chip reference
* The deck is that of thr, with REF_SEL strapped high and VREF tied to VSSA.

.include benches/thr.sp
.param ref_sel=1
.end
