* resp_int : reset assertion after a 1.70 to 1.55 V core-rail step, on the on-chip reference
* The deck is that of resp, with REF_SEL strapped high and VREF tied to VSSA.
* The core rail's stimulus starts 100 us late, after BGR_OK has risen.

.include benches/resp.sp
.param ref_sel=1
.param t_core=100u
.end
