* resp_int : reset assertion after a 1.70 to 1.55 V core-rail step, on the on-chip reference
* The deck is that of resp, with REF_SEL strapped high and VREF tied to VSSA.

.include benches/resp.sp
.param ref_sel=1
.end
