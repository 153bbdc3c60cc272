=======================================
HACBOR brown-out and power-on reset
=======================================

1 Description
=============

HACBOR holds the reset output RST_N low while the 1.8 V core rail VCORE of a
SKY130 chip lies below its falling threshold of 1.620 V, and releases it once
VCORE rises about 32 mV above that threshold. It runs from the 3.0 to 3.6 V
analog rail VDDA and compares a res_high_po divider on VCORE with an
external 1.000 V reference VREF in a two-stage amplifier. A production
tester trims the threshold in 16 steps of about 6.9 mV through a test mode
entered by a key on two pins, in which the same amplifier drives the divider
tap onto PAD as a unity follower. RST_N and the test-mode controller's reset
stay asserted while VDDA is below the VDDA monitor's trip of about 2.80 V,
and while the bias or VREF is not ready.

2 Block diagram
===============

The IP is the analog core ``hacbor_core`` and the test-mode controller
``hacbor_tmctl`` on VCORE, joined as below. The SystemVerilog top ``hacbor``
joins the controller with the real-number model of the core under the same
pins.

::

                      VDDA                                         VDDA
                        |                                            |
     VCORE --+--[ hacbor_divider ]--tap--+--(+)                +-----------+
             |      Rt | trim | Rb       |    hacbor_amp --cmp-->| hacbor_out|--> RST_N
             |         |      |          +--(-)   |            | latch,    |
             |   TRIM[3:0]  hseg--[hacbor_hyst]   |            | blanking, |--> TM_RST_N
             |                           |        |            | READY     |      |
     VREF ---+-------------------[ hacbor_tsw ]---+--> PAD     +-----------+      |
             |                         FOLLOW         hacbor_bias (VBP, VBPC, VBN)|
             +-------------------------------------- hacbor_vmon (VDDA_OK)        |
                                                                                  |
     TM_CLK, TM_DAT, TRIM_PIN[3:0] --> [ hacbor_tmctl ] --> TEST, FOLLOW, FORCE, <-+
                                                            TRIM[3:0] (via hacbor_ls)

3 Pins
======

The pins of ``hacbor`` are given below.

=============  ============  =========  ================================================
Pin            Domain        Direction  Function
=============  ============  =========  ================================================
VDDA           3.0 to 3.6 V  supply     analog rail
VSSA           0 V           ground     ground and the one substrate tie
VCORE          0 to 2.0 V    supply     monitored rail, divider and test-mode logic
VREF           1.000 V       input      reference, settled before VCORE passes 1.2 V
TRIM_PIN[3:0]  VCORE         input      trim code from fuses or tie-offs, 1000b untrimmed
TM_CLK         VCORE         input      test-mode clock, tied low in the field
TM_DAT         VCORE         input      test-mode data, tied low in the field
PAD            analog        output     follower output in test mode, high impedance otherwise
RST_N          VDDA          output     reset, active low, push-pull into 1 pF
REF_SEL        VDDA          input      static strap, high selects the on-chip reference VREF_INT
=============  ============  =========  ================================================

4 Absolute maximum ratings
==========================

No stress run has been made, so no rating beyond the levels below is given.
They are the highest levels applied to the IP in its sign-off runs.

==================  ===============  ===========================================
Quantity            Highest applied  Run
==================  ===============  ===========================================
VDDA                3.6 V            ff_hot corner and the VREF_OK supply rows
VCORE               2.0 V            ff_hot corner, benches with a steady VCORE
VREF                1.0 V            every bench
Temperature         -40 to 125 C     ss_cold and ff_hot corners, trimmed rows
==================  ===============  ===========================================

5 Recommended operating conditions
==================================

The characteristics of section 6 hold under the conditions below.

==================================  ================  ===========================
Quantity                            Range             Note
==================================  ================  ===========================
VDDA                                3.0 to 3.6 V      3.3 V typical
VCORE                               0 to 2.0 V        monitored, any ramp rate
VREF                                1.000 V           source of 10 kOhm or less
VREF settled                        before VCORE      a late VREF holds reset
                                    passes 1.2 V
Junction temperature                -40 to 125 C
RST_N load                          1 pF
PAD load in test mode               5 pF
TM_CLK frequency                    10 MHz or less    section 7
==================================  ================  ===========================

6 Electrical characteristics
============================

The figures below come from the whole ``signoff run signoff/hacbor.toml``
at commit 13dd14a, unless the table names another run. Minimum and maximum
are taken over the tt, ss_cold (ss, -40 C, VDDA 3.0 V, VCORE 1.7 V) and
ff_hot (ff, 125 C, VDDA 3.6 V, VCORE 2.0 V) corners of transistors and
passives, and over the mismatch samples where a row has them. Typical is tt
at 27 C and 3.3 V, the mean of the samples where a row has them. The View
column gives what was simulated:

- E is ``hacbor_core`` with the amplifier, the bias, the hysteresis switch,
  the divider and the test switches extracted from their layout (Magic,
  capacitance only) and the other blocks (the level shifters, the output
  stage and the VDDA monitor) as schematic transistors with junction areas
  and estimated wire loads.
- M is the real-number model ``hacbor_model`` in Icarus.
- C is ``hacbor_tmctl`` in d_cosim (Icarus) against E in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 34 7 9 9 9 16 6

   * - Parameter
     - Unit
     - Min
     - Typ
     - Max
     - Limit
     - View
   * - Falling threshold, code 1000b, 16 samples a corner
     - V
     - 1.6122
     - 1.6210
     - 1.6298
     - 1.575 to 1.665
     - E
   * - Falling threshold error after trim, -40, 27 and 125 C, 16 samples at tt
     - mV
     - -2.51
     - 0.49
     - 3.32
     - -12 to 12
     - E
   * - Hysteresis (rising minus falling threshold)
     - mV
     - 31.8
     - 32.2
     - 32.3
     - 20 to 45
     - E
   * - Trim step at the rail, from the divider ratios at 1.62 V
     - mV
     - 6.80
     - 6.82 to 6.93
     - 6.97
     - 6.5 to 7.5
     - E
   * - Reset assertion, 1.70 to 1.55 V step with a 10 ns edge
     - us
     - 0.266
     - 0.325
     - 0.385
     - 1.5 max
     - E
   * - Assertions at 1.68 V with 150 mV pp at 100 MHz on VCORE
     -
     - 0
     - 0
     - 0
     - 0
     - E
   * - Threshold shift, 300 mV pp at 1 MHz on VDDA, tt only
     - mV
     -
     - 0.103
     -
     - -5 to 5
     - E
   * - Release time, 0 to 1.8 V ramp in 10 us, from the ramp's start
     - us
     - 9.55
     - 9.63
     - 9.72
     - 11 max
     - E
   * - VCORE at release, 10 us ramp
     - V
     - 1.718
     - 1.734
     - 1.749
     - 1.595 min
     - E
   * - VCORE at release, 0 to 1.8 V ramp in 1 ms, tt only
     - V
     -
     - 1.655
     -
     - 1.595 to 1.710
     - E
   * - Highest RST_N while VCORE is below 1.5 V, 10 us and 1 ms ramps
     - V
     -
     - 0.005
     - 0.006
     - 0.3 max
     - E
   * - Bias settling after a 10 us VDDA ramp
     - us
     - 11.3
     - 13.0
     - 14.9
     - 20 max
     - E
   * - Readiness-loop settling after the end of a 10 us VDDA ramp
     - us
     - 6.8
     - 9.4
     - 12.0
     - 20 max
     - E
   * - Readiness-loop settling after the end of a 1 ms VDDA ramp
     - us
     - 0
     - 0
     - 0
     - 20 max
     - E
   * - Readiness-loop current
     - nA
     - 146
     - 200
     - 276
     - 100 to 500
     - E
   * - Start-up kick current after the loop has settled
     - nA
     -
     - 0.000001
     - 0.0017
     - 1 max
     - E
   * - VREF_OK trip, VREF rising at 1 mV/us, VDDA 3.0 to 3.6 V
     - V
     - 0.899
     - 0.901
     - 0.905
     - 0.80 to 0.95
     - E
   * - VDDA falling trip of the monitor, 0.5 mV/us, 16 samples a corner
     - V
     - 2.781
     - 2.797
     - 2.806
     - 2.70 to 2.90
     - E
   * - VDDA rising trip of the monitor, 0.5 mV/us, 16 samples a corner
     - V
     - 2.880
     - 2.895
     - 2.906
     - 2.95 max
     - E
   * - VDDA monitor hysteresis, 16 samples a corner
     - mV
     - 95.6
     - 98.1
     - 100.4
     - 30 to 150
     - E
   * - VDDA monitor current, VDDA at the corner supply
     - uA
     - 1.11
     - 1.35
     - 1.69
     - 3 max
     - E
   * - VDDA monitor current without its string
     - uA
     - 0.31
     - 0.41
     - 0.60
     - 1.5 max
     - E
   * - Highest RST_N, VDDA falling at 3.3 V/ms from the trip to 1.0 V, VCORE 1.8 V
     - V
     -
     - 0.000002
     - 0.000004
     - 0.3 max
     - E
   * - Reset assertion, VDDA step from 3.3 to 2.5 V in 10 ns
     - us
     - 0.612
     - 0.788
     - 1.007
     - 2 max
     - E
   * - Lowest RST_N, 300 mV pp at 1 MHz on VDDA around 3.15 V
     - V
     - 3.000
     - 3.000
     - 3.000
     - 2.7 min
     - E
   * - TM_RST_N fall after READY falls in a VDDA dip, VCORE 1.8 V
     - ns
     - 1.41
     - 1.57
     - 1.84
     - 50 max
     - E
   * - VDDA current, normal mode, tt only, 13.8 without the bandgap and 6.94
       for the bandgap (section 6.1, 0b0bb9b)
     - uA
     -
     - 20.7
     -
     - 60 max
     - E
   * - VCORE current, normal mode, tt only
     - uA
     -
     - 4.48
     -
     - 6 max
     - E
   * - Follower phase margin into 5 pF
     - deg
     - 76.6
     - 81.6
     - 87.0
     - 55 min
     - E
   * - PAD at code 1000b set by the controller, VCORE 1.620 V
     - V
     - 0.99920
     - 0.99923
     - 0.99946
     - 0.975 to 1.025
     - C
   * - PAD at code 0111b set by the controller, VCORE 1.620 V
     - V
     - 1.0035
     - 1.0035
     - 1.0037
     - 0.979 to 1.029
     - C
   * - PAD at code 0111b minus PAD at code 1000b, nominal die
     - mV
     - 4.262
     - 4.293
     - 4.313
     - 4.0 to 4.65
     - C
   * - Reset assertion, 1.70 to 1.55 V step, 8 us after word 00h
     - us
     - 0.262
     - 0.327
     - 0.392
     - 1.5 max
     - C
   * - Model minus transistors, falling threshold, codes 0000b, 1000b, 1111b
     - mV
     - 0.221
     - 0.292
     - 0.292
     - -3 to 3
     - M, E
   * - Model minus transistors, RST_N release after READY returns from a VDDA dip
     - us
     - 0.108
     - 0.173
     - 0.231
     - -0.3 to 0.3
     - M, E

RST_N and TM_RST_N are held asserted while READY is low. READY is BIAS_OK
AND VREF_OK AND VDDA_OK: the bias current above about 0.4 of its value, VREF
above the VREF_OK trip, and VDDA above the monitor's trip. The monitor
compares a tap at 20/56 of VDDA with VREF, so its trips scale with VREF. A
low READY forces the hold latch to the tripped state and holds the blanking
timer, so RST_N is released one blanking time (1.5 to 4.6 us) after READY
returns. The monitor holds RST_N low on a slow VDDA fall down to 1.0 V. A
drop of VDDA from 3.3 V straight to 1.0 V in 100 ns at ss and -40 C leaves
its output where it was, because no thick-oxide device conducts there, and
the drop that the monitor is shown to follow ends at 1.5 V. With VDDA below
the trip and VREF rising after VCORE has passed 1.2 V, which section 5
excludes, RST_N can be released while VREF lies between the VREF_OK trip
and VDDA/2.80.

The model's error at each code is given below, from the same run.

=======  ==========  ==========  ==========
Code     tt (mV)     ss_cold     ff_hot
=======  ==========  ==========  ==========
0000b    0.058       0.040       0.021
1000b    0.292       0.249       0.147
1111b    0.228       0.249       0.221
=======  ==========  ==========  ==========

``make model-sweep`` (seed 1, after the whole run at commit 13dd14a) trims
10,000 dies drawn on the model at 27 C as the tester procedure does. Each
die's amplifier offset is drawn from the spread of the trim bench's 16
samples and its divider units from the kit's res_high_po mismatch. No die
lies outside +/-6 mV at -40, 27 or 125 C. The worst die reads -4.62 mV at
125 C, and the mean plus three standard deviations reaches 6.38 mV. The
distribution is close to uniform (the step's quantisation), so the
three-sigma figure overstates its tails.

6.1 On-chip reference
---------------------

With REF_SEL strapped high the amplifier and the VDDA monitor take VREF_INT
from the bandgap hacbor_bgr, VREF_OK is ignored and the VREF pin may be tied
to VSSA. With REF_SEL low the bandgap runs but nothing depends on it. The
figures below come from ``signoff sim signoff/hacbor.toml BENCH`` at commit
0b0bb9b on the schematic bandgap, over 16 mismatch samples at each corner
where a row has them (S). The kit gives the vertical PNP no mismatch, so
the samples vary the MOS devices and resistors only, and the PNP's process
spread is carried by the corners alone. The mode is not yet qualified: the
rows marked unmet are listed in signoff/pending.

=============================================  ========  ========  ========  =========
Quantity                                       Min       Typ       Max       Note
=============================================  ========  ========  ========  =========
VREF_INT at 27 C (V)                           0.9926    1.000     1.0100    S
VREF_INT from -40 to 125 C, from 27 C (mV)     -2.25     -2.21     0         nominal
VREF_INT from VDDA 3.0 to 3.6 V (mV)           -0.021    0.018     0.042
Bandgap current from VDDA at tt (uA)                     6.94
VREF_INT noise, 0.1 Hz to 1 MHz (uV rms)                 383                 estimate
Settling after a 10 us VDDA ramp (us)          10.9                23.5      S, unmet
Falling threshold, code 1000b (V)              1.5914              1.6311    S, unmet
Response, 1.70 to 1.55 V step (us)             0.286               0.411
Source resistance of VREF_INT (MOhm)                     1.36
=============================================  ========  ========  ========  =========

The curve below (``doc/hacbor_vref_int.png``, from ``bgr_dc`` at the
nominal sample) gives VREF_INT over temperature at the three corners.

.. image:: hacbor_vref_int.png

7 Test mode
===========

The test-mode controller on VCORE shifts TM_DAT on each rising edge of
TM_CLK, most significant bit first. While idle it compares the last 16 bits
with the key 5A69h, and it arms only when all sixteen key bits arrived after
the last controller reset, arm or exit. Each nibble of the key holds both
edges, so inputs tied low never arm it. Each 8-bit word after the key takes
effect on its own eighth edge, with the fields below. A controller reset
(TM_RST_N low, which follows any natural trip, an absent VDDA or an unready
bias or VREF) clears every field.

=====  ========  ===========================================================
Bit    Field     Effect
=====  ========  ===========================================================
7      TEST      holds the reset latch and enables the test switches
6      FOLLOW    drives the divider tap onto PAD, taken only while TEST is
                 already set from an earlier word
5      FORCE     forced trip
4      OVERRIDE  the trim code comes from CODE instead of TRIM_PIN
3:0    CODE      override trim code
=====  ========  ===========================================================

With OVERRIDE clear the CODE bits carry commands. CODE bit 0 (word 81h)
places VREF_INT on PAD in the on-chip reference mode. It is taken only while
TEST is already set from an earlier word and never with FOLLOW, and it
clears with TEST, on any word that does not carry it and on a controller
reset. The reading is for characterisation and needs a meter of at least
1 GOhm and a wait of ten time constants of VREF_INT's source (about
1.4 MOhm) with the pad's load, 75 us with 5 pF. A 1 GOhm meter reads
VREF_INT about 1.4 mV low.

Word 00h clears every field and returns the controller to idle on its eighth
edge, so TM_CLK may stop after it. The reset latch then stays closed for a
blanking time while the amplifier returns from the follower level. With
TEST set, FORCE moves the divider to the rising-threshold tap, so the
follower reads the rising threshold. Without TEST a forced trip asserts
RST_N and releases it as soon as FORCE clears.

7.1 Timing
----------

The tester's timing is given below. Setup and hold follow from the input
delays of 45 to 55 ns that the controller's constraints give TM_DAT against
a 100 ns TM_CLK, under which the routed controller has no negative slack at
the slow and fast corners with a 5% derate. The waits are those of the
d_cosim bench ``testmode``, which meets its rows at every corner with them.

==========================================  ==========  ====================================
Quantity                                    Value       Source
==========================================  ==========  ====================================
TM_CLK frequency                            10 MHz max  flow constraints
TM_DAT setup before rising TM_CLK           45 ns min   flow constraints
TM_DAT hold after rising TM_CLK             45 ns min   flow constraints
TM_CLK and TM_DAT edges in the bench        5 ns        ``testmode``
One word at 10 MHz                          0.8 us
PAD reading after a code word               4 to 5 us   ``testmode``, 1 us average
First reading after VCORE reaches 1.620 V   10 us       ``testmode``
Blanking after word 00h, ff_hot             1.75 us     ``testmode``
Blanking after word 00h, tt                 3.11 us     ``testmode``
Blanking after word 00h, ss_cold            5.09 us     ``testmode``
==========================================  ==========  ====================================

The follower output creeps by about 30 uV with a time constant near 2 us
after VCORE is lowered, which sets the wait before the first reading.

8 Tester procedure
==================

The trim code is chosen at 27 C with VDDA at 3.3 V from follower readings.
The steps and their pass limits are given below. Every limit is a row of the
``testmode`` bench or of the specification.

1. Apply VDDA = 3.3 V, VREF = 1.000 V through the tester's source and
   VCORE = 1.8 V, and wait until RST_N is high.
2. Send the key 5A69h and the word 80h (TEST), then C0h (TEST and FOLLOW).
   The latch now holds the released state.
3. Lower VCORE to 1.620 V and wait 20 us.
4. Send D8h (TEST, FOLLOW, OVERRIDE, code 1000b), wait 20 us and read PAD.
5. Send D7h (code 0111b), wait 20 us and read PAD again. Record the
   difference from the reading of step 4.
6. Read PAD in the same way at the other fourteen codes (words D0h to DFh)
   and pass the table of all sixteen readings, a code and a reading a line,
   to ``scripts/trim_search.py`` (``--vref`` gives the tester's VREF,
   1.000 V by default). It prints the code whose reading lies closest to
   VREF and fails on a missing, garbled, out-of-range or non-monotonic
   reading.
7. Raise VCORE to 1.8 V, send 00h, which clears TEST and FOLLOW, and program
   the chosen code into TRIM_PIN.
8. Lower VCORE from 1.70 V at 0.1 mV/us or slower and record the level at
   which RST_N falls.

The die passes when every check below holds.

======================================  ===================  ==================================
Check                                   Pass                 A fail points to
======================================  ===================  ==================================
PAD at code 1000b (step 4)              0.975 to 1.025 V     offset or divider beyond the trim
                                                             range
Chosen code (step 6)                    0001b to 1110b       threshold at an end of the range;
                                                             the best code may lie outside it
Falling threshold (step 8)              1.608 to 1.632 V     the programmed code, the fuses
======================================  ===================  ==================================

The difference of step 5 is recorded without a pass limit. It is the 4-unit
trim segment less the 2, 1 and 0.5-unit segments, so it carries the mismatch
of all four, and dies that trim within the limits above were seen outside
the nominal die's window of 4.0 to 4.65 mV of section 6.

The readings must be taken with the latch holding the released state, so
VCORE is lowered only after TEST is set. At 1.620 V the comparator sits at
its decision point, and a latch captured there could hold HYST on and shift
every reading by the hysteresis.

8.1 On-chip reference mode
--------------------------

With REF_SEL strapped high the trim code is chosen by the comparator itself,
because a meter on PAD would load VREF_INT. The test level is half a trim
step above the threshold, so the highest code that does not trip lies
within half a step of 1.620 V. The procedure at 27 C and VDDA = 3.3 V is
given below.

1. Apply VDDA = 3.3 V and VCORE = 1.8 V, with REF_SEL high and VREF tied to
   VSSA or left open, and wait until RST_N is high.
2. Start with code 0000b. For each bit from bit 3 down, take the code with
   that bit added as the trial code.
3. Send the key 5A69h and the word 1xh with OVERRIDE set, TEST clear and the
   trial code (for example 18h for 1000b), so TRIM follows the trial code.
4. Lower VCORE to 1.62345 V, wait 10 us and read RST_N. If RST_N stays
   high, keep the bit.
5. Raise VCORE to 1.8 V. A trip has reset the controller and cleared the
   code, so key in again before the next trial.
6. After four trials, program the kept code into TRIM_PIN and check the
   falling threshold as in step 8 above.

``scripts/trim_search.py --comparator`` chooses the code from a table of
trip answers and fails on a missing or garbled answer or on answers that
are not monotonic in the code. Four answers always fit some monotonic
order, so a broken trim segment shows only in the threshold check of step
6.

9 Area
======

The drawn blocks have the areas below, from their own sign-off runs at
commit 8156879 (``signoff run signoff/CELL.toml``). The other blocks are not
drawn, and their areas are estimates: the summed device area of each (gate
and diffusion, resistor body with 4 um of heads, MIM plate) times 2.4 to
3.4, the ratio of drawn to device area of hacbor_bias and hacbor_amp. The
controller's area is the die of its routed run in the stock flow at commit
06af55f, 2,024 um2 of cells on 3,416 um2 of core.

==============  ================  ==================  ============================
Block           Area (um2)        Wiring capacitance  Source
==============  ================  ==================  ============================
hacbor_amp      5,115             504 fF              drawn
hacbor_bias     8,329             376 fF              drawn
hacbor_hyst     34                3.1 fF              drawn
hacbor_divider  5,444             389 fF              drawn, 148.3 x 36.7 um
hacbor_tsw      170               26 fF               drawn, 10.5 x 16.2 um
hacbor_vmon     4,300 to 6,100                        estimate
hacbor_ls (3)   220 to 320                            estimate
hacbor_out      28,000 to 39,000                      estimate
hacbor_tmctl    6,400                                 routed die, 80 x 80 um
==============  ================  ==================  ============================

About two thirds of the device area of hacbor_out is res_high_po
(w=0.35, l=200 units) in the readiness loop and the VREF_OK level, and most
of that of hacbor_vmon is its string of 56 units of w=0.35 l=62.

10 Curves
=========

The curves below are drawn by ``make plots`` (scripts/plot_datasheet.py)
from the run at commit 13dd14a and from ``make model-sweep`` after it.

.. figure:: hacbor_threshold.png

   Falling threshold at code 1000b over 16 samples at each corner (left),
   and the trimmed error of 16 samples at tt from -40 to 125 C (right).

.. figure:: hacbor_sweep.png

   Trimmed error of 10,000 dies drawn on the model at -40, 27 and 125 C.

.. figure:: hacbor_ramp_10us.png

   RST_N on a 0 to 1.8 V core-rail ramp in 10 us at three corners.

.. figure:: hacbor_follower_loop.png

   Loop gain and phase of the test-mode follower into 5 pF.

The drawn blocks are shown below (``make plots``, scripts/render_layout.py).

.. figure:: hacbor_amp_layout.png

   hacbor_amp, 5,115 um2.

.. figure:: hacbor_bias_layout.png

   hacbor_bias, 8,329 um2.

.. figure:: hacbor_hyst_layout.png

   hacbor_hyst, 34 um2.

.. figure:: hacbor_divider_layout.png

   hacbor_divider, 5,444 um2: the interleaved unit row with its end
   dummies, the trim switches in their own well (left) and Cf as four MIM
   units (right).

.. figure:: hacbor_tsw_layout.png

   hacbor_tsw, 170 um2: the NMOS halves of TG1, TG2 and TG3 in one tie ring
   (bottom) and the PMOS halves in one n-well (top).
