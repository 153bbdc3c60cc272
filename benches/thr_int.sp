* thr_int : falling threshold at trim code 1000b, on the on-chip reference
* The deck is that of thr, with REF_SEL strapped high and VREF tied to VSSA.

* The core rail's stimulus starts 100 us late, after BGR_OK has risen.

.include benches/thr.sp
.param ref_sel=1
.param t_core=100u
.end
