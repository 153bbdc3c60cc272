* ripple_int : 100 MHz, 150 mV pp sine on the core rail at 1.68 V, on the on-chip reference
* The deck is that of ripple, with REF_SEL strapped high and VREF tied to VSSA.

.include benches/ripple.sp
.param ref_sel=1
.end
