=========================
HACBOR design review
=========================

The plan was reviewed before design work, and each finding below was
carried into the circuit or the benches. Cases C1 and C2 come from a second
reading of the plan. Every run named here is a bench of
``signoff/hacbor.toml`` on schematic transistors. The figures come from the
whole ``signoff run signoff/hacbor.toml`` at commit 07f9048, and each case
is a row of that configuration unless the table says otherwise.

1 Findings on the plan
======================

The table gives each finding with its failing case, its severity, the fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Cc on the first-stage output in normal mode delays the 1.70 to
       1.55 V step by 1.6 to 2.9 us and the 10 us ramp release to 11.1 to
       12.5 us.
     - serious
     - Cc and Rz are switched in by FOLLOW through an nfet counted in Rz.
       The first-stage node carries about 0.15 pF in normal mode.
     - ``resp``: 0.283 us at tt, 0.343 us at ss_cold, with the first-stage
       swing printed. ``ramp_fast``: 9.66 us at ss_cold.
   * - R2
     - On a 1 mV/us ramp the comparator lag adds 10 to 25 mV to the
       hysteresis and the trimmed error.
     - serious
     - R1, and threshold benches that cross at 0.1 mV/us after a coarse
       ramp.
     - ``review_lag`` (row ramp_lag): 0.83 mV at tt and 0.89 mV at ss_cold
       between 1 and 0.1 mV/us, against 2 mV.
   * - R3
     - The plan's gm1 and offset did not fit the kit, so the untrimmed
       budget was optimistic.
     - degrades margin
     - Budget restated to about 3 mV offset sigma at the tap.
     - ``trim`` prints the follower offset of each sample: sigma 3.1 mV
       over the 16 tt samples. ``thr``: 1.609 to 1.631 V over 48 samples.
       gm1 is 45.8 uS at tt from an operating point of the amplifier block
       (block run, not in CI).
   * - R4
     - With VDDA absent and VCORE up, TM_RST_N read released, so a stale
       FORCE or TEST could hold or blind the monitor.
     - serious
     - TM_RST_N = READY AND NOT trip through a VCORE stage with a
       thick-oxide input that defaults low. Its pull-up is gated
       (design notes 4.4).
     - ``review_power_order``: TM_RST_N at most 17 mV from the core ramp
       with VDDA absent until BIAS_OK, for 10 us and 1 ms VDDA ramps (15 mV
       for 1 ms), at most 77 uV during a 20 us VDDA drop,
       and a step after the late VDDA asserts RST_N in 0.26 us. The
       controller's own reset is not built yet (pending).
   * - R5
     - A tester that sends the exit word and stops TM_CLK left TEST set and
       the monitor blind.
     - serious
     - The latch stays closed about 3 us after TEST falls, timed by bias
       current into a MIM, so no clock is needed.
     - ``review_tm_exit``: no RST_N pulse on the exit at 1.8 V (lowest
       3.3 V) and 0.283 us response to a step after it. The exit word of
       the controller is not built yet (pending).
   * - R6
     - With VREF absent the comparator releases at VCORE near 0 V.
     - degrades
     - VREF_OK joins BIAS_OK in READY.
     - ``review_vref_absent``: RST_N at most 5.1 mV on the 10 us ramp and
       3.8 mV on the 1 ms ramp with VREF at 0 V.
   * - R7
     - A forced trip at 1.64 V lowered the tap and left RST_N asserted
       after FORCE fell.
     - degrades
     - HYST = q OR (FORCE AND TEST) OR NOT READY.
     - ``review_force``: RST_N is low while FORCE is high and high again
       0.026 us after FORCE falls.
   * - R8
     - The CPU estimate left out the model loads, faults and analog
       configurations.
     - degrades margin
     - The trim bench reads its codes by bisection in one ngspice session,
       threshold benches ramp coarse then fine, and the fault aims at the
       follower bench.
     - The CPU time of every bench is recorded in the README.
   * - R9
     - Binary shorting in Rb gave steps of 6.0 to 9.0 mV.
     - degrades the stretch row
     - Trim segments at the top of Rt, with switch widths weighted like the
       segments (design notes 1.1).
     - ``divider_steps``: 6.80 to 6.97 mV at the three corners.
       ``follower_steps``: 6.82 to 6.94 mV from follower readings at tt.

2 Cases from the second reading
===============================

The two cases below were found by reading the plan, and each was run at the
cause.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - VCORE at 1.5 V and VDDA rising in 10 us: nothing sets the hold
       latch, so it can power up released and RST_N rises at 1.5 V.
     - serious
     - The latch is forced tripped and the blanking timer held in reset
       while READY is low.
     - ``review_latch_state``: RST_N at most 7.4 mV with the latch preset
       released and preset tripped (uic start at VDDA = 1.2 V). With VCORE
       at 1.8 V the release comes 1.2 us after BIAS_OK, shorter than the
       3 us blanking because BIAS_OK rises while VDDA is near 1.6 V.
   * - C2
     - VREF_OK at about 0.7 V lets a late VREF release reset while the
       core rail sits at 1.19 V.
     - serious
     - VREF_OK trips between 0.80 and 0.95 V, from VDDA/6 plus a third of
       a diode voltage.
     - ``review_vref_ok``: 0.845, 0.880 and 0.920 V at ss_cold, tt and
       ff_hot, and 0.827 and 0.934 V at tt with VDDA at 3.0 and 3.6 V.
       ``review_vref_late``: RST_N at most 3.8 mV with the core rail at
       1.19 and 1.45 V. The 0.954 V at ss_cold with VDDA at 3.6 V is
       closed by L2 below.

3 Review of the plan as built
=============================

The plan as built (doc/architecture.rst) departs from the original plan in
the points of its section 6, so it was reviewed again with only the
specification and that plan. The findings and what was run for each are
given below. Figures marked as outside CI come from ``signoff sim`` of the
named bench at that corner.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Test or run, and result
   * - F1
     - The VREF_OK tap rises with VDDA, so at ss, -40 C and 3.6 V the trip
       could reach 1.0 V and hold reset for good, and fall to about 0.7 V
       at ff, 125 C and 3.0 V.
     - serious
     - Partly wrong and partly open. The trip stays below 1.0 V, but it
       leaves the 0.80 to 0.95 V window at the first crossing. Listed in
       pending.
     - ``review_vref_ok`` (outside CI): 0.954 V at ss_cold with VDDA at
       3.6 V and 0.813 V at ff_hot with VDDA at 3.0 V.
   * - F2
     - VREF rising late while VCORE rests at 1.45 V releases RST_N once
       VREF_OK is up and the tap still lies above VREF.
     - serious
     - Outside the pin rules, which require VREF settled before VCORE
       passes 1.2 V. The datasheet must state that rule (pending).
     - ``review_vref_late``: at most 3.8 mV on RST_N at tt with the core
       rail at 1.19 and 1.45 V. At 1.45 V the tt case holds by only a few
       millivolts of VREF_OK trip.
   * - F3
     - The compensation tie hangs Cc on the comparator in normal mode and
       slews the response.
     - serious
     - Wrong. The tie joins both ends of Rz and Cc to OUT, and the open
       FOLLOW switch keeps them off the first-stage node.
     - ``resp``: 0.283, 0.343 and 0.223 us at tt, ss_cold and ff_hot with
       the tie in place.
   * - F4
     - A thick-oxide TM_RST_N pull-up turns on late on a core ramp, so
       TM_RST_N follows VCORE from about 0.6 to 1.1 V.
     - serious
     - Wrong. The output inverter is thick-oxide too and switches no
       earlier than the pull-up.
     - ``review_power_order`` through a 10 us core ramp with VDDA absent:
       TM_RST_N at most 17 mV at tt (row), 21 mV at ss_cold and 10 mV at
       ff_hot (outside CI).
   * - F5
     - The separate quarter-unit cascode bias leaves the mirror bottoms
       near VDSAT, and the mirror is no longer the Sooch stack.
     - degrades
     - Fixed by the Sooch stack of L1 below.
     - ``make margins``, see L1.
   * - F6
     - A clockless exit 5 mV above the trip opens the latch while OUT is
       still near 1 V, which latches a reset.
     - minor
     - Wrong at nominal. Kept as two rows.
     - ``review_tm_exit_near``: RST_N stays at VDDA after exits at 1.625
       and 1.64 V at the three corners, and CMP is at the rail 3 us after
       the exit.
   * - F7
     - The pairing of switch widths with segments was ambiguous.
     - minor
     - Fixed in the plan, which now gives the table.
     - ``divider_steps``: 6.80 to 6.97 mV at the three corners.

A VDDA dip to 2.2 to 2.6 V, below the specified range, was raised as a case
nobody had shown. It is run as L3 below.

4 Review of the first landing
=============================

The landed circuit was read device by device and its benches rerun, with
extra runs at the crossings. The findings are repairs, given below with
their runs. Rows are figures of the whole ``make test`` run at commit
2b8cfaa, and ``make margins`` and ``make crossings`` ran outside CI at commit
de07175, with their tables in the design notes (3.8 and 7).

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Test or run, and result
   * - L1
     - The cascode gate came from a separate quarter-unit diode branch, so
       the bias was no Sooch stack, and no VDS minus VDSAT was printed.
     - degrades
     - Fixed. VBPC is made 3R below VBP in the reference branch, and the
       PMOS units grew to W=4 L=4.
     - ``make margins``: at least 120 mV over the seven corners of the
       crossings configuration (design notes 3.8). Rows
       ``bias_supply_shift`` and ``amp_supply_shift``: at most 0.18 and
       0.33% for a 100 mV drop of VDDA.
   * - L2
     - VREF_OK read 0.954 V at ss, -40 C and 3.6 V and 0.789 V at ff,
       125 C and 3.0 V, a spread wider than the window.
     - degrades
     - Fixed. The level comes from a PTAT loop and a diode, not from
       VDDA.
     - Row ``vref_ok_supply`` at every corner with VDDA at 3.0 and 3.6 V,
       and ``review_vref_ok`` at the seven corners of the crossings:
       0.893 to 0.910 V (design notes 4.6).
   * - L3
     - VDDA below its range was never run.
     - degrades
     - No fix was needed.
     - ``vdda_dip`` rows at tt and ss_cold: with VCORE at 1.55 V RST_N
       stays below 10 uV through the dip and the decay, and TM_RST_N stays
       below 15 mV while READY is low (design notes 4.12).
   * - L4
     - Extraction can merge mismatch draws.
     - minor
     - Every unit is a single-finger device of its own in the layout.
     - The extracted amplifier holds four devices on each input gate and
       four on the mirror gate, none with ``m`` or ``nf``, and the
       extracted bias keeps its seven NMOS units on VBN apart (netlists of
       the whole run). ``thr`` over 48 samples: 1.6094 to 1.6315 V on the
       extracted blocks against 1.609 to 1.631 V on the schematic.

5 Review of the Sooch stack
===========================

The changed bias went to one reviewer with only the specification and the
plan as built. The reviewer built a stand-in circuit from the plan on the
kit's models, crossed all five transistor corners with three resistor
corners, and reported the four findings below. No false operating point was
found over 135 combinations of corner, temperature and supply from 1.5 to
3.6 V, and start-up, loop stability, gm2 Rz tracking (within 2.3%) and DC
loading were found sound. The stand-in figures are the reviewer's own decks. The
project's runs in the last column are ``make margins`` at commit de07175 and
rows of the whole run at commit 2b8cfaa.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Test or run, and result
   * - S1
     - At ss, 125 C, 3.0 V with low resistance the 3R drop reaches 0.63 V,
       and the tail cascode falls below VDSAT with the comparator
       unbalanced.
     - degrades
     - Open and listed. This corner is outside the crossings of the
       specification. The suggested fix (11 units, W=8 cascodes and a
       40/2 pair) changes both drawn blocks and was not made.
     - ``make margins`` at the added corner ``ss_hot_rlo``: tail cascode
       -13 mV, tail source 320 mV. The tail current holds (0.999 of the
       reference in the stand-in).
   * - S2
     - At sf, -40 C, 3.0 V the unit sources keep only 88 to 97 mV in the
       stand-in.
     - minor
     - No change. The built stack keeps more.
     - ``make margins`` at the added corner ``sf_cold_rhi``: 110 mV worst
       (tail source).
   * - S3
     - VBPC follows VDDA only up to about 0.7 MHz through the substrate
       capacitance of the 3R string, so copies move with 1 MHz ripple.
     - minor
     - Covered. The drawn bias ties VBP and VBPC to VDDA through 1 pF
       MIMs (xcbp, xcbpc), which the stand-in lacked.
     - Row ``ripple_vdda``: 0.043 mV threshold shift under 300 mV pp at
       1 MHz.
   * - S4
     - A comparator edge kicks VBPC by about 0.3 V and the copies'
       current by -50 to +78% for 1 to 2 us in the stand-in.
     - minor
     - No change. The edge delays are unchanged, and the blanking time
       moves by under 0.5 us.
     - Rows ``response``, ``tm_exit_step`` and ``tm_exit_near_trip`` are
       met at every corner they run.

6 Review of the test mode, the model and the readiness loop
===========================================================

The landed tree at commit 1777bc3 was read against the plan as built and
the plan review of its growth (findings G1 to G5 of the Design review of
the HACBOR plan, last section). The findings below are the ones that
concern the test mode, the model and the readiness loop. G1 and G2 belong
to the VDDA monitor, which is not built yet, and stay listed in
signoff/pending with it. The runs in the last column are rows of the whole
run at commit 06af55f, which ended in SIGNOFF PASS (73 of 73 rows, 3 of 3
faults), and ``make model-sweep`` after it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Test or run, and result
   * - T1
     - TM_RST_N low then high, then bits 14 to 0 of 5A69h and the word
       80h: the controller set TEST, because the window cleared by the
       reset supplied the key's leading 0. The same after the exit word.
     - serious
     - Fixed. The controller counts the key bits that arrived after the
       last reset, arm or exit, and arms only when sixteen have arrived
       and the window holds 5A69h.
     - Logic bench on the top ``hacbor``: the two 15-bit cases failed on
       the controller of commit 1777bc3 (30,990 random-case failures
       there) and pass now; ``logic_random_arms`` 1250,
       ``logic_near_misses`` 2016, ``logic.failures`` 0. The planted
       fault tmctl_key_count_ignored puts the old comparison back, and
       the logic bench then reads 61,980 failures over its RTL and gate
       views.
   * - T2
     - vdda_ready_v, vref_ok_v and blank_us were model defaults that no
       run measured, and vdda_ready_v = 2.5 V described a VDDA lockout
       that the transistors lack.
     - degrades
     - Fixed. The model bench takes each from a block run at the same
       corner: the VREF_OK trip, the VDDA at which READY falls on a slow
       decay, and the blanking time after TEST falls.
     - Model bench: vdda_ready_v 1.156, 1.252 and 1.038 V; vref_ok_v
       0.8885, 0.8881 and 0.8955 V; blank_us 2.872, 4.828 and 1.576 us
       (tt, ss_cold, ff_hot). The missing VDDA lockout is G1, pending.
   * - T3
     - The model was compared with the transistors at code 1000b alone,
       so a wrong trim step or sign in the model went unseen.
     - degrades
     - Fixed. The comparison runs at codes 0000b, 1000b and 1111b, and
       model.thr_err_mv is the difference of largest magnitude with its
       sign.
     - Row ``model_thr_err``: 0.224, 0.249 and 0.145 mV (tt, ss_cold,
       ff_hot), largest at code 1000b or 1111b.
   * - T4
     - No row showed that the weak-inversion beta multiplier in
       hacbor_out starts, nor that its kick device turns off.
     - degrades
     - Covered by a new bench, ready_startup, with VDDA from 0 to 3.3 V
       in 10 us and in 1 ms.
     - Rows ``ready_loop_settle_10us`` 9.37, 11.97 and 6.80 us (limit
       20), ``ready_loop_settle_1ms`` 0 us after the ramp, loop current
       199.8, 145.7 and 275.9 nA, kick current at most 0.0017 nA.
   * - G3
     - The top reset race: the model drives TM_RST_N low from time zero,
       the controller's flops stay X and the model reads the unknown
       FORCE and TRIM as a trip.
     - serious
     - Fixed. The top ``hacbor`` passes TM_RST_N through a 2 ns delay
       that stands for the VCORE shifter; the model's own time-zero
       fault is note 9.4 of the design notes.
     - Logic bench reset test on ``hacbor`` with TM_CLK low through a
       VDDA ramp: no unknown output. Row ``testmode_known`` 0 unknown
       outputs before the key at every corner.
   * - G4
     - A purely random key stream arms about 1.5 times in 100,000 edges
       and never meets the 15-bit tail.
     - serious for the bench
     - Fixed. The random case is constrained-random from seed 20251:
       whole keys at random places, the 15-bit tail after resets and
       exits, keys with a flipped bit or cut by a reset, and 00h while
       armed, checked against a reference matcher after every edge.
     - Rows ``logic_random_arms`` 1250 and ``logic_near_misses`` 2016
       over 100,000 cycles, 0 failures.
   * - G5
     - The model released RST_N at once when READY returned, about one
       blanking time early.
     - degrades the model
     - Fixed. In the model a low READY holds the latch tripped and the
       blanking timer, as in the transistors. Without the VDDA monitor
       READY falls on a VDDA dip only near 1.0 V, so the bench makes
       READY fall by a VREF dip to 0.60 V instead; the VDDA-dip form
       comes with the monitor.
     - Row ``model_release_delay``: model minus transistors 0.033,
       0.078 and 0.039 us.

7 Review of the VDDA monitor and the drawn divider and switches
===============================================================

The plan's section 11 as changed by the VDDA monitor as designed, with its
benches, the model's treatment of it and the drawn divider and test
switches, was reviewed by a reading of the specification and of that
section alone. The review rebuilt the monitor in ngspice from the sizes that
the section gives, with an ideal 1 uA bias, and ran it on the kit's devices.
Each finding was then run on the circuit itself. G1 and G2 of the plan
review of its growth close here. Unless the last column names another run,
the figures are rows of the whole ``signoff run signoff/hacbor.toml`` at
commit 0166b24, which ended in SIGNOFF PASS (87 of 87 rows, 5 of 5 faults).
The runs named ``rv_`` were scratch decks in build/review/ in a
configuration that includes ``signoff/hacbor.toml`` or the crossings one,
and were not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Test or run, and result
   * - G1
     - A 1.6 MOhm string with a VREF_OK-style comparator would draw about
       3.2 uA at ff, 125 C and 3.6 V, over the 3 uA target.
     - serious
     - Fixed by design. The string is 56 units of about 63 kOhm (3.5 MOhm
       at tt), and the comparator's tail, load and sensor source are long
       copies of the bias unit.
     - Rows ``vmon_current`` 1.35, 1.11 and 1.69 uA and
       ``vmon_sensor_current`` 0.41, 0.31 and 0.60 uA (tt, ss_cold,
       ff_hot). The crossings run of the design notes, section 7, reaches
       1.52 and 0.60 uA at most.
   * - G2
     - Once READY falls at 2.8 V with VCORE up, points on its falling edge
       fall inside the READY-low mask while TM_RST_N still follows, and
       ``dip_tm_core_up`` reads 0.347 V at ss_cold.
     - serious
     - Fixed. ``vdda_dip`` leaves out 50 ns on either side of each READY
       edge, and the row ``dip_tm_delay`` bounds TM_RST_N's delay after
       READY falls by the same 50 ns.
     - ``dip_tm_delay`` 1.57, 1.84 and 1.41 ns; ``dip_tm_core_up`` 0.005,
       0.009 and 0.001 V, now at every corner.
   * - V1
     - The default-low state rests on the bias: with VBP dead for a
       millisecond or more at ff_hot, leakage pulls the comparator and
       sensor nodes to the OK side and VDDA_OK rises (reviewer's rebuild:
       after 0.6 to 1.4 ms at ff_hot, 66 to 81 ms at tt).
     - serious, suspected
     - Not reproduced, no change. The bias starts below a VDDA of 1.1 V
       and keeps running while VDDA rests below the trip, so the sensor is
       fed. A stopped bias would also hold BIAS_OK, and with it READY, low.
     - rv_dwell (monitor and drawn bias, VDDA held 3 ms at 1.1, 1.5 and
       2.5 V) at tt and ff_hot: VDDA_OK at most 19 uV, VBP 1.0 to 1.23 V
       below VDDA at the end, BIAS_OK high at 1.5 and 2.5 V, and VDDA_OK
       and BIAS_OK never high together.
   * - V2
     - A 3.3 to 2.5 V step at ss_cold with capacitance from VBP to VSSA
       leaves the VBP mirrors off through the step; the rebuild read 2.26
       us with 3 pF.
     - serious, suspected
     - Not reproduced, no change. hacbor_bias filters VBP to VDDA, the
       fix the review proposes.
     - Row ``vmon_step`` on the whole core: 0.79, 1.01 and 0.61 us
       (limit 2). rv_step, a step to 2.75 V at ss_cold: 1.47 us.
   * - V3
     - The trips are 2.80 and 2.895 times VREF. With VDDA held at 2.6 V
       and VREF rising late, VDDA_OK is high while VREF lies below
       2.6/2.80 = 0.929 V, and VREF_OK releases near 0.90 V.
     - degrades
     - Open for the case outside the datasheet's conditions, listed in
       signoff/pending as vmon_vref_late_low_vdda. A VREF_OK trip above
       0.93 V would leave its 0.80 to 0.95 V window. The model's trips
       now scale with VREF.
     - rv_vref_late at tt (VDDA 2.6 V, VREF 0 to 1.0 V in 1 ms from
       30 us): with VCORE at 1.19 V, as the datasheet allows, RST_N stays
       at 0.07 uV; with VCORE at 1.8 V READY rises and RST_N reaches
       2.71 V. Unit test test_monitor_trips_scale_with_vref: the model's
       trips read 2.80 and 2.88 V at a VREF of 1.0 V and 2.52 and 2.592 V
       at 0.9 V.
   * - V4
     - READY is now high from the rising trip (2.905 V at most) up, and
       no row runs the amplifier, the bias and the latch below 3.0 V.
     - degrades, suspected
     - Not reproduced, no change. The VDDA range of the specification
       starts at 3.0 V.
     - ``signoff sim signoff/hacbor.toml thr`` and ``resp`` at ss_cold
       with VDDA at 2.92 V: falling threshold 1.621 V and response
       0.385 us (limits 1.575 to 1.665 V and 1.5 us).
   * - V5
     - The dip bench reads TM_RST_N only while READY is below a tenth of
       VDDA, so a TM_RST_N gate that takes READY alone, or a READY
       hanging between the rails, passes.
     - degrades
     - Fixed. READY counts as low below nine tenths of VDDA, with the
       50 ns windows of G2, and a new row ``dip_tm_hold`` reads TM_RST_N
       from READY's return until RST_N is released. Every ``vdda_dip``
       row now runs at every corner.
     - ``dip_tm_hold`` below 0.04 uV at every corner. The planted fault
       out_tm_rst_without_latch (TM_RST_N gate without the latch) reads
       1.80 V on ``dip_tm_hold`` at every corner.
   * - V6
     - The model's trips were fixed volts from a ramp, with no delay, so
       a short dip asserts RST_N in the model only, and a low VREF moves
       the transistors' trips but not the model's.
     - degrades
     - Partly fixed. The model's trips scale with VREF. The monitor's
       delay (0.6 to 1.0 us on a step) is not modelled, so a dip shorter
       than it asserts RST_N in the model only, which errs towards reset.
       The 0.5 mV/us ramp adds a few mV of lag to each trip, which widens
       the measured hysteresis (95.6 to 100.4 mV against 94.7 mV from the
       unit counts).
     - Row ``model_release_delay`` after a VDDA dip to 2.5 V: 0.17, 0.23
       and 0.11 us (limit 0.3), design notes 11.4.
   * - V7
     - The monitor's pair couples VDDA ripple onto the shared VREF (the
       rebuild read 1 to 2.7 mV pp on VREF at 1 MHz).
     - degrades, suspected
     - Not significant, no change.
     - Row ``ripple_vdda`` (300 mV pp at 1 MHz on VDDA, threshold shift)
       0.103 mV at tt against -0.008 mV before the monitor (limit 5).
   * - V8
     - The plan gave about 57 kOhm a unit and 0.94 uA at tt; the review
       read the kit at 69.6 kOhm, and asked that the 3 uA row count the
       monitor's own current.
     - minor
     - Fixed in the text. The string draws 0.94 uA at 3.3 V and tt
       (about 63 kOhm a unit) in the circuit. ``vmon_current`` reads the
       monitor's own VDDA pin, without the bias.
     - ``vmon_trip.istring_ua`` 0.941, 0.799 and 1.097 uA (tt, ss_cold at
       3.0 V, ff_hot at 3.6 V), crossings run.
   * - V9
     - Cf drawn as four 15.5 um MIM units against a schematic of one
       31 um device would fail LVS or change its value.
     - minor
     - Already done. The schematic holds the same four units, and the
       value rises 1.2 % (1969 fF against 1946 fF).
     - ``signoff run signoff/hacbor_divider.toml`` passes LVS; row
       ``ripple_core`` 0 assertions at every corner on the drawn divider.
   * - V10
     - The TG3 row covered 0.8 to 1.2 V, but the follower can drive
       1.235 V at ff_hot with VCORE at 2.0 V.
     - minor
     - Fixed. The row covers 0.8 to 1.3 V.
     - ``tsw_ron`` 407 to 502 Ohm over the corners (drawn), 623 Ohm at
       ff_hot_lo on the schematic (limit 1000).
   * - V11
     - The CPU time of the new benches was not estimated.
     - degrades
     - Measured. The decays moved into a bench of their own
       (``vdda_decay``), so that the planted TM_RST_N fault reruns only
       the dips.
     - README, section 4, from the whole run and the clean-clone CI run.

8 Review of the reference mode and of the fourth landing
========================================================

The fourth landing was reviewed as a new user would run it (M1 to M3), and
the plan for the reference and time-out modes before design work (H1 to
H5). The reference mode as built, with the changed plan of the plan as
built, section 7, was then reviewed by a reading of the specification and
that plan alone, with short ngspice runs of the cells on the kit's corners
(F1 to F6). The figures come from block runs named in the design notes,
section 12, and from the benches of ``signoff/hacbor.toml`` named in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Test or run, and result
   * - M1
     - ramp_fast at ss, 125 C, 3.0 V with res and cap low read RST_N at
       3.0 V for 1.2 us as READY rose, with Gear steps of up to 20 ns.
     - serious
     - Partly fixed. ramp_fast, resp, supply, review_force,
       review_tm_exit, review_tm_exit_near and review_latch_state now
       hold the step to 5 ns over the whole run, ripple to 1 ns and
       vdda_dip to 5 ns. thr, hyst, psrr, review_lag, review_power_order,
       review_vref_late, review_vref_ok, vdda_decay, vmon_core, testmode
       and ramp_slow place combs of breakpoints 5 ns apart on their latch
       edges, located by a first run where the corner moves them.
       review_vref_absent has no latch edge, since READY stays low. The
       model bench is not bounded and is listed in signoff/pending.
     - The case was not reproduced: ramp_fast read 4.6 mV at 20, 50, 100
       and 200 ns at ss_hot_rlo. Design notes 6.8 give the step check at
       ss_hot_rlo (resp 0.2117 us at 5 ns, 0.2211 us at 0.5 ns near the
       edges, ramp_fast within 1 ns and 0.2 mV, and the benches with combs
       at 5 and 0.5 ns, no figure moving by more than 1 % of its limit).
       ``make crossings`` runs ramp_fast at ss_hot_rlo.
   * - M2
     - testmode took about 8 CPU minutes a corner, and CI 16 minutes.
     - degrades
     - Not reproduced: testmode took 19 to 23 s a corner before and after
       this change. The bandgap slows every core bench about 2.5 times,
       so CI's time is measured again and given in README section 4.
     - README section 4.
   * - M3
     - margins_ss_hot had been listed without an attempt.
     - minor
     - Three attempts recorded (cascode L=2, an 11-unit drop, a six-unit
       clamp), each short at ss_hot_rlo. Still listed.
     - Design notes 3.9.
   * - H1
     - A bandgap with an offset of the wrong sign holds a false state at
       40 % current, which a current-only BGR_OK reads as good.
     - serious
     - Fixed. BGR_OK reads the R0 drop against about half of its final
       value and needs the mirror's own current. The start-up sinks from
       the mirror gate until then.
     - bgr_startup over 16 samples at every corner prints the R0 drop;
       BGR_OK trips at 0.50 to 0.72 of the final drop.
   * - H2
     - A VREF_INT 2 % high breaks the monitor's rising-trip row.
     - serious
     - Open for the on-chip mode. VREF_INT's sigma over samples is
       4.3 mV, against a window of 10 mV. The monitor keeps the external
       VREF in the default mode (F1, F2).
     - bgr_vref_27 over 16 samples at every corner.
   * - H3
     - A bias current into a capacitor cannot hold a 0.5 to 2 ms time-out.
     - serious
     - Belongs to the time-out mode, which is not built.
     - None yet.
   * - H4
     - The trim range leaves no room for the PNP's spread.
     - serious
     - Row int_thr_fall_untrimmed holds the internal-mode untrimmed
       threshold within 1.597 to 1.650 V.
     - thr_int over 16 samples at every corner.
   * - H5
     - A meter on PAD loads VREF_INT's source.
     - serious
     - Fixed. The internal mode is trimmed by a comparator search, and
       word 81h places VREF_INT on PAD only while TEST is set. R2 is
       1.36 MOhm, so a 1 GOhm meter reads about 1.4 mV low (design notes
       12.3).
     - trim_int over 16 samples at tt; testmode_refout with REF_SEL high;
       tests of the search (known answer, both orders, non-monotonic and
       garbled answers).
   * - F1
     - With the monitor on VREF_INT, VREF_INT follows VDDA below about
       2 V while BGR_OK is high, so READY rose at a VDDA of 1.60 to 1.70 V
       (sf, 125 C, DC sweep) and RST_N was released on a slow VDDA ramp
       to 2.0 V at tt.
     - serious
     - Fixed for the default mode, where the monitor takes the external
       VREF and BGR_OK is not in READY. Open with REF_SEL high.
     - vmon_core, vdda_dip and vdda_decay rows at every corner with
       REF_SEL low; the on-chip mode case is listed in signoff/pending.
   * - F2
     - The pair's wells on VDDA couple VDDA into the bandgap's inputs:
       300 mV pp at 1 MHz moved VREF_INT from 0.59 to 1.30 V and asserted
       RST_N at tt, and a 1 ms ramp holds VREF_INT 2 % low.
     - serious
     - Fixed for the default mode as F1. The reviewer's copy with the
       wells on the tail read 7.3 mV; that change waits on the start-up
       it slowed (design notes 12.1, 12.13). Listed.
     - psrr and vmon_core with REF_SEL low; psrr_int, ripple_int and the
       bandgap's 1 ms and dip rows with REF_SEL high.
   * - F3
     - The amplifier's tail from VBP goes as 1/R squared, so at ss, 125 C,
       low R and 3.0 V the top mirror runs at 1.76 times a core branch and
       VREF_INT reads 1.060 V.
     - serious
     - Open. The tail should copy the core current (tried in design notes
       12.10, not kept). Listed.
     - Reviewer's runs; not yet a crossings row.
   * - F4
     - TG2 leaks about 0.47 nA into INN while CMP sits at VDDA, which moves
       VREF_INT by 0.64 mV with REF_SEL high.
     - minor
     - Open, listed. The tsw comments named a 450 kOhm source; R2 is
       1.36 MOhm.
     - tsw_leak for TG1 and TG5 only.
   * - F5
     - Closing TG5 onto a discharged pad drops VREF_INT, so the monitor is
       blind for some 36 us in the on-chip mode.
     - minor
     - Open. The datasheet's procedure sets REFOUT after a follower reading,
       which leaves PAD near 1.0 V.
     - testmode reads PAD 75 us after word 81h.
   * - F6
     - Plan text out of date in places.
     - minor
     - Fixed in the plan as built.
     - None needed.

9 Review of the reworked bandgap
================================

A rework of the bandgap for F1 to F3 (commit f096226's plan as built,
section 7, and its netlist) was reviewed from the specification and that
plan alone. The rework was not kept (design notes 12.16), so the findings
below apply to it, and F1 to F3 stay open for the committed bandgap. The reviewer ran the bias and the bandgap in its own short ngspice
decks (hsa mode, one thread) at tt, ss_cold, ff_hot and at ss_hot, ff_cold,
sf and fs hot and cold, and ss_cold and ff_hot with the other resistor
corner. It ran no mismatch, no temperature sweep and nothing beyond the
bandgap's ports. The findings are given below with their dispositions.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - Case
     - Failing case
     - Severity
     - Disposition
     - Run
   * - B1
     - BGR_OK rises before VREF_INT settles and can toggle. After a 10 us
       ramp it was first high with VREF_INT at 0.29 V (tt), 0.58 V
       (ss_cold) and 0.17 V (ff_hot), and high again with VREF_INT 16 to
       45 % low, settling within 1 % only at 32 to 56 us. A 1 us drop to
       0 V or a dip to 2.0 V shows the same. A nodeset operating point at
       the ss_cold plateau converged to the right state, so it is slow
       settling, not a second state.
     - serious in the on-chip mode
     - Open, listed (bgr_ok_settling). A delay long enough to cover the
       settling would move BGR_OK past 2.7 V on the 1 ms ramp, and an A-B
       window stays closed through the last, linear part of the settling
       (design notes 12.13). The default mode keeps VREF and leaves BGR_OK
       out of READY.
     - bgr_settle_10us over 16 samples a corner.
   * - B2
     - 300 mV pp at 1 MHz on VDDA moved VREF_INT's mean by -12.6, -32.4 and
       -4.2 mV at tt, ss_cold and ff_hot, with 18 to 27 mV pp, through the
       degeneration resistors' own capacitance to VSSA.
     - serious in the on-chip mode
     - Fixed in part. The mirror and tail degeneration and the zero
       resistor lie over an n-well on VDDA, and the same ripple moves the
       mean by -0.6 and -1.1 mV at tt and ss_cold with 12 to 14 mV pp
       (scratch transient, nominal sample).
     - psrr_int and ripple_int at every corner.
   * - B3
     - A VDDA step of 0.6 V in 100 ns moved VREF_INT by 4 to 5 % for about
       10 us while BGR_OK stayed high.
     - degrades
     - Open, listed (bgr_vdda_steps). B2's change is the first step.
     - None yet.
   * - B4
     - On a 100 us ramp BGR_OK rose with VREF_INT 1.4 to 2.3 % high.
     - degrades
     - Open, with B1.
     - None yet.
   * - B5
     - The pair's n-well capacitance to the substrate is not in the
       netlist. With 2 pF on the tail as a stand-in, the 10 us settling at
       tt went from 33 to 66 us.
     - degrades
     - Open, listed (tail_well_cap).
     - None yet.
   * - B6
     - The R0 detector trips near n VT ln 2, about 0.3 of the final drop
       of VT ln 16.
     - minor
     - As planned. The plan asks for about half of VT ln 8, which this
       threshold holds.
     - bgr_startup prints the R0 drop at BGR_OK's trip.
   * - B7
     - BGR_OK stays high 0.1 to 0.2 us into a 100 ns VDDA drop.
     - minor
     - Open, listed (bgr_ok_lag).
     - None yet.
   * - B8
     - Supply current read in a trapezoidal transient alternates between
       5.4 and 9.2 uA.
     - minor
     - No change. ``bgr_dc`` reads the current from an operating point.
     - bgr_current.
   * - B9
     - The pair's source-drain voltage is 0.164 V at fs and 125 C, near the
       edge of saturation in weak inversion.
     - minor
     - Noted. A and B stay within 5 uV there.
     - None yet.

10 Faults in the datasheet
==========================

Three statements of the datasheet and README section 1 were found false
against the project's own runs. They are given below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - Case
     - Failing case
     - Severity
     - Disposition
     - Run
   * - D1
     - The VDDA current of 13.8 uA predates the bandgap in hacbor_core, which
       runs with REF_SEL low too.
     - minor
     - Fixed. The tables give 20.7 uA, the sum with the bandgap's 6.94 uA.
     - supply at 13dd14a, bgr_dc at 0b0bb9b.
   * - D2
     - The 4.0 to 4.65 mV window on the 0111b to 1000b step fits the
       nominal die only. Segment mismatch puts well-trimmed dies outside it.
     - serious for yield
     - Fixed. The step is recorded without a limit.
     - testmode, nominal die.
   * - D3
     - Step 6 asked for five readings, but ``scripts/trim_search.py`` needs
       a reading at every code and fails on a missing one.
     - serious for test
     - Fixed. Step 6 reads all sixteen codes.
     - tests/test_trim_search.py, missing_code.txt.
