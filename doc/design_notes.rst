==========================
HACBOR design notes
==========================

Each entry records a failure met while the first cut was designed, with its
cause and its fix. Block runs were plain ngspice decks of one block with a
stand-in bias at the corner named, made while designing and not kept in the
project. The runs of the whole monitor are benches of
``signoff/hacbor.toml``.

1 Divider and trim
==================

1.1 Uneven trim steps
---------------------
With four equal shorting switches (pfet_01v8 W=24 L=0.15, about 150 ohm on)
the steps at the rail ran from 6.4 to 8.3 mV at tt, against 7 +/- 0.5 mV.
A code whose low bits are cleared carries the resistance of every closed
switch, so the 0111b to 1000b step gained two switch resistances. The switch
widths are now 9, 18, 36 and 72 um for bits 3 to 0, so their on-resistance is
weighted 8:4:2:1 like the segments and is linear in the code. The steps are
6.80 to 6.97 mV at tt, ss_cold and ff_hot (bench ``divider_steps``).

2 Amplifier and test switches
=============================

2.1 Transmission-gate terminal order
------------------------------------
The first TG netlist gave the kit devices their terminals as d s g b. The
operating point failed gmin stepping and the follower showed a 515 mV offset.
The terminals are now written as d g s b.

2.2 Wide copies of the bias unit
--------------------------------
A single pfet W=16 or W=32 at L=4 gave 6.4 and 13.4 uA instead of 8 and
16 uA, because the kit's threshold shift depends on W. The tail and the
second-stage load now repeat the bias unit (W=2 L=4 then, W=4 L=4 since the
Sooch stack of 3.8).

2.3 Offset set by the mirror load
---------------------------------
With an nfet W=4 L=2 mirror the follower offset sigma was about 4.6 mV over
eight tt seeds (block runs). A W=8 L=4 mirror brought it to about 3.9 mV for
about 2.5 degrees of phase margin.

2.4 Floating compensation network
---------------------------------
With FOLLOW low, Cc and Rz float from the switch to OUT, so junction leakage
can charge Cc while OUT is high and a trip would then pull the switch node
below ground. A minimum pfet now ties the network to OUT while FOLLOW is low.
This came from analysis and was not simulated.

3 Bias
======

3.1 Reference at half its current
---------------------------------
R was first sized from the Vgs difference at 1 uA without the body effect of
the K=4 devices, whose source sits on R, and the reference came out at
0.49 uA. R went from 181 to 118 kOhm.

3.2 BIAS_OK high at 1 V of VDDA
-------------------------------
The first detector inverter, with long L and loaded by the start-up gates,
left ``okb`` behind VDDA while the output PMOS was already on. A strong
pull-up in the first inverter, a low-skewed output inverter and a MIM that
holds ``det`` low fixed it.

3.3 Detector fooled by the start-up
-----------------------------------
A detector copying from VBP and VBPC, which the start-up pulls low, read
ready at 0.2 uA. The detector now reads VBN through its own sense mirror.

3.4 Detector threshold spread
-----------------------------
Ratios set by scaled widths and lengths put the BIAS_OK threshold between
0.24 and 0.75 of the final current over corners. Identical unit devices in a
6:2:1 ratio bring it to 0.37 to 0.44.

3.5 Hysteresis that latched the detector
----------------------------------------
A hysteresis source of about 0.27 I held ``det`` high at any current. It was
reduced to I/6.

3.6 Second zero-current state
-----------------------------
With only VBP pulled by the start-up, VBPC stayed high and the cascodes
stayed off, so the reference sat at zero current at tt and ss_cold on both
ramps. A second start-up switch now pulls VBPC low as well.

3.7 Level-shifter pulse on a fast VDDA ramp
-------------------------------------------
The L=16 pull-up stays below threshold until VDDA is about 1.2 V, so the
internal node lagged VDDA and OUT pulsed to 1.2 to 1.35 V on a 5 us ramp. A
33 fF MIM from that node to VDDA and a low-skewed first inverter fixed it,
and the pull-up went to L=11 to give 3 uA.

3.8 Sooch stack headroom
------------------------
The first cascode gate came from a separate quarter-unit diode branch, which
is a wide-swing mirror with its own current rather than the Sooch stack. The
stack makes VBPC inside the reference branch, below VBP by a drop that must
exceed the cascode overdrive plus 100 mV (the unit source's headroom) and stay
under the PMOS threshold less 100 mV (the cascode's own). The attempts are
listed with their worst VDS minus VDSAT, read by ``make margins``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Element between VBP and VBPC
     - Result
   * - pfet W=0.42 L=4, gate at VSSA, in triode
     - Drop 1.54 V at tt. At ss_cold the current collapsed to a third.
   * - pfet W=1 L=2 to L=12, gate at VSSA
     - Source margin -58 mV at L=2 and +36 mV at L=4 (tt). From L=8 the
       stack fell into a state with a 1.6 V drop and the cascodes in
       triode, because the device saturates once the drop exceeds VBP less
       its threshold, which at 3.0 V and ss, -40 C is about 0.4 V.
   * - four to eight resistor units in series with that pfet
     - The same collapsed state at ss_cold, ff_hot at 3.0 V and ss with
       low resistance.
   * - 8 to 12 res_high_po units of the degeneration resistor, units W=2
     - Drop 0.16 to 0.56 V and following the beta-multiplier voltage, with
       no second state. The tail source, at the W=2 L=4 unit's VDSAT of
       about 0.3 V, kept at most 50 mV at ss_cold.
   * - 12 units (3R), PMOS units widened to W=4
     - Worst 120 mV at ss_cold (tail source) and 121 mV at ff, 125 C,
       3.0 V (tail cascode). Kept.

A triode device with its gate at VSSA has too little overdrive at 3.0 V to
hold the drop, and a gate one threshold below VBPC does not fit in 3.0 V at
ss, -40 C. The resistor drop is three times the degeneration voltage, so it
rises with the overdrive toward ff_hot. The PMOS units of the bias, the tail,
the second-stage load, the blanking source and the VREF_OK comparator grew
from W=2 to W=4 at L=4 to lower VDSAT, and the tail cascode became eight W=4
L=1 units.

The margins after the change are given below, from ``make margins`` at commit
a1bab14 (schematic, ``signoff sim --schematic``, VDDA settled in normal mode,
the blanking source at the detector threshold).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Drop (mV)
     - Bias source
     - Tail source
     - Tail cascode
     - Worst (mV)
   * - tt
     - 355
     - 188
     - 183
     - 603
     - 183
   * - ss_cold
     - 244
     - 125
     - 120
     - 375
     - 120
   * - ff_hot
     - 558
     - 304
     - 299
     - 713
     - 296
   * - ss -40 C 3.6 V
     - 245
     - 128
     - 124
     - 972
     - 124
   * - ff 125 C 3.0 V
     - 552
     - 298
     - 288
     - 121
     - 121
   * - ss -40 C 3.0 V, R and C low
     - 305
     - 151
     - 145
     - 254
     - 145
   * - ff 125 C 3.6 V, R and C high
     - 436
     - 248
     - 244
     - 945
     - 241

The bias and amplifier currents move 0.15 and 0.26% at tt, 0.18 and 0.33%
at ss_cold and 0.13 and 0.23% at ff_hot for a 100 mV drop of VDDA (bench
``supply_step``).

3.9 Tail cascode at ss, 125 C and 3.0 V
---------------------------------------
With res and cap low at ss, 125 C and 3.0 V (crossing ss_hot_rlo) the drop
reaches 634 mV and the tail cascode reads -13 mV, while the tail source
keeps 320 mV. The sum of the two margins is VDDA less the tail node and the
two saturation voltages, so the drop only moves headroom between them. The
drop must shrink by at least 113 mV at that corner and by no more than about
10 mV at ss_cold and sf_cold_rhi, where the tail source keeps 120 and 110 mV.
A drop proportional to the beta-multiplier voltage cannot do both, because
it grows 2.6 times from ss_cold to ss_hot_rlo.

The attempts are given below, each run with the commands of ``make
margins`` at the nine corners of ``crossings/hacbor_crossings.toml``
(schematic, on the tree of commit 1e7881f with the change applied, not
kept). Every other device stays above 100 mV in all of them.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Change
     - ss_hot_rlo cascode (mV)
     - ss_cold tail source (mV)
     - sf_cold_rhi tail source (mV)
     - ss_cold_rlo tail source (mV)
     - Result
   * - tail cascode units L=1 to L=2
     - 18
     - 78
     - 71
     - 95
     - Undone. The cascode gains 31 mV and the source loses 42 to 89 mV.
   * - drop of 11 units (2.75R) instead of 12
     - 29
     - 104
     - 96
     - 126
     - Undone. sf_cold_rhi falls below 100 mV first.
   * - PMOS clamp across the drop, six W=40 L=0.5 units, own well on VBP
     - 83
     - 120
     - 110
     - 145
     - Undone. Cold corners unchanged, hot drop 516 mV, still short.

The clamp is a diode-connected thick-oxide PMOS from VBP to VBPC. It stays
off at the cold corners, where the drop is far below its threshold, and at
125 C takes part of the reference current, so the drop grows less with
temperature. Twelve such units (W=480 in all) read 105 mV at ss_hot_rlo,
120 mV at ss_cold, 110 mV at sf_cold_rhi and 161 mV at ff_hot_lo (the
worst device of each, same method, four corners only). It adds 240 um2 of
gate in its own n-well to the drawn bias and was not drawn, so its layout,
start-up, supply rejection and mismatch are not checked, and the case stays
listed in signoff/pending. The other margins of the three attempts are
given below (worst device, mV).

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 8 8 8 8

   * - Change
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_hi
     - ff_hot_lo
     - ss_cold_rlo
     - ff_hot_rhi
     - sf_cold_rhi
   * - none (commit 1e7881f)
     - 183
     - 120
     - 296
     - 124
     - 131
     - 145
     - 241
     - 110
   * - tail cascode L=2
     - 123
     - 78
     - 208
     - 82
     - 165
     - 95
     - 169
     - 71
   * - drop of 11 units
     - 160
     - 104
     - 260
     - 109
     - 168
     - 126
     - 212
     - 96
   * - clamp, six units
     - 183
     - 120
     - 187
     - 124
     - 184
     - 145
     - 184
     - 110

A tail cascode of L=0.5 was also read at four corners and went the other
way (-70 mV at ss_hot_rlo), since velocity saturation lowers its VDSAT less
than its gate voltage.

4 Output stage
==============

4.1 VREF_OK window
------------------
A plain fraction of VDDA cannot hold a VREF_OK trip between 0.80 and 0.95 V
over 3.0 to 3.6 V, because the window is 1.19:1 and the supply range 1.2:1.
One third of an NMOS diode voltage is added to the divider tap. It falls
toward ff_hot and rises toward ss_cold, and the trip reads 0.851 V at
ss_cold, 0.877 V at tt and 0.897 V at ff_hot (block runs).

4.2 VREF_OK centring
--------------------
The first trip sat at 0.887 V, 10 mV inside the window at tt and 3.6 V. A
narrower diode feed centred it at 0.877 V.

4.3 Blanking delay
------------------
A 30 x 30 um blanking capacitor gave 2.6 us. 32 x 32 um gives 2.95 us at tt.

4.4 TM_RST_N with VDDA absent
-----------------------------
An always-on pull-up of 37 nA let TM_RST_N follow VCORE to 0.9 to 1.5 V
during a 10 us core ramp with VDDA absent, because the pull-up lagged the
rail. The pull-up is now gated by the VDDA-side signal, which keeps TM_RST_N
under 21 mV in that case and the core-rail current near zero.

4.5 Time-step artefact
----------------------
At ss, -40 C and 3.6 V a 20 ns maximum step let Q spike above VDDA when TEST
rose, with a false RST_N pulse. It is gone at 5 ns and at 0.2 ns, so the
block benches run with a 5 ns maximum step.

4.6 VREF_OK trip over supply and resistor corners
-------------------------------------------------
The trip of 4.1 followed VDDA by about 108 mV over 3.0 to 3.6 V. It read
0.795 V at ff_hot_rhi and 3.0 V and 0.962 V at ss_cold_rlo and 3.6 V, a
spread wider than the 0.80 to 0.95 V window. Operating-point runs (not kept)
showed that a fraction of an NMOS diode voltage at the bias current, with or
without a share of the bias resistor drop, still spreads by 6 to 7.5 % over
the crossings, because the bias current follows the sheet resistance.

The trip is now 0.70 of a weak-inversion NMOS diode voltage plus a PTAT
current into Ra || Rb (14 and 33 units). The PTAT current comes from a
weak-inversion beta multiplier with K = 8 inside hacbor_out, so its part of
the trip is a resistor ratio times nVt ln 8, and a start-up branch fed from
VBP kicks it on. VREF_OK is forced low while that branch is active, so a
loop that has not started reads as an absent VREF. The cell draws about
1.2 uA from VDDA at tt (operating point), and ``idda_ua`` of the supply
testbench went from 13.77 to 12.47 uA
(``signoff sim signoff/hacbor.toml supply --corner tt``).

The readings of ``vref_release_v`` before and after the change are given
below. They were made with
``signoff sim crossings/hacbor_crossings.toml review_vref_ok --corner C --at vdd=3.0,3.6``.
With ``--at`` the supply of the corner is replaced, so ss_cold_hi repeats
ss_cold and ff_hot_lo repeats ff_hot.

===========  ==========  ==========  ==========  ==========
Corner       Before,     Before,     After,      After,
             3.0 V (V)   3.6 V (V)   3.0 V (V)   3.6 V (V)
===========  ==========  ==========  ==========  ==========
tt           0.828       0.936       0.899       0.902
ss_cold      0.846       0.954       0.903       0.907
ff_hot       0.814       0.920       0.902       0.904
ss_cold_hi   0.846       0.954       0.903       0.907
ff_hot_lo    0.814       0.920       0.902       0.904
ss_cold_rlo  0.854       0.962       0.906       0.910
ff_hot_rhi   0.795       0.898       0.893       0.896
===========  ==========  ==========  ==========  ==========

4.7 Late VREF with the core rail at 1.45 V
------------------------------------------
With the trip centred at 0.866 to 0.880 V, ``review_vref_late`` released
RST_N to 3.32 V with VCORE at 1.45 V (``held_145_v``, limit 0.3 V). While
reset is asserted, HYST sets the tap to the rising-threshold ratio of about
1/1.652, so a VREF of 1.45/1.652 = 0.878 V already reads the rail as good.
The trip was moved to 0.89 to 0.91 V, where the case holds with about 20 mV
to spare at tt. The window leaves 0.04 V above that.

4.8 Trip mismatch
-----------------
The first cut of 4.6 gave a sigma of 10.1 mV over 16 mismatch samples at tt
and 3.3 V. The comparator mirror (W=1 L=4), the loop NMOS (W=20 L=2) and the
single L=20 PMOS sources of the loop and of the PTAT injection were the main
terms. The pair is now W=8 L=8, the mirror W=4 L=8 and the loop NMOS W=40
L=4, and each PMOS source is two W=2 L=20 devices in series, because current
matching improves only with length and the model bins stop at L=20.

The sigma of ``vref_release_v`` over 16 samples is given below. Each sample
is the deck that ``signoff sim`` wrote for review_vref_ok at that corner, run
with ``ngspice -b`` after ``MC_MM_SWITCH=1`` and ``.option seed=N`` for N = 1
to 16. These runs were not kept.

===========  ======  =========  ==========  =========  =========
Corner       VDDA    Mean (V)   Sigma (mV)  Min (V)    Max (V)
===========  ======  =========  ==========  =========  =========
tt           3.6 V   0.9001     5.5         0.8933     0.9104
ss_cold_rlo  3.6 V   0.9070     5.2         0.8995     0.9149
ff_hot_rhi   3.0 V   0.8913     5.7         0.8831     0.9009
===========  ======  =========  ==========  =========  =========

4.9 Comparator lag on the VREF ramp
-----------------------------------
With the larger pair and mirror of 4.8 and W=1 L=8 sources (0.2 uA), the
reading at 1 mV/us sat 18 mV above the static trip, because the comparator
took some 15 us to switch. W=1 L=4 sources (0.4 uA) bring the lag with the
blanking to about 13 mV at tt, and the trip is centred on the reading.

4.10 VREF_OK lost on a fast VDDA step
-------------------------------------
In ``vdda_dip`` at ff_hot, VDDA returning from 2.4 to 3.6 V in 1 us lifted
ref_tap from 0.88 to 1.07 V, so VREF_OK and READY fell for 4 us. Two causes
were found. The gate-to-well capacitance of the pair, with its well on VDDA,
coupled about 60 mV of the step into ref_tap. The PMOS gate node pt_p lagged
VDDA by about 10 %, because the drains of the K devices load it, and the
PTAT current rose by half for some 5 us. A 1 pF MIM now ties pt_p to VDDA,
the pair has its own n-well on ref_tail, and an NMOS cascode with its gate
on VBN hides the K drains from pt_p. The dip no longer removes READY, and
``dip_18_tm_max_v`` went from 0.21 V, a sample taken on the falling edge of
READY, to 0.0013 V at ff_hot.

4.11 False release at a 50 ns time step
---------------------------------------
With a 50 ns maximum step, ``vdda_dip`` at ff_hot showed a 1.5 us RST_N pulse
to 3.76 V with VCORE at 1.55 V, when READY returned after the loss of 4.10.
At a 5 ns step the latch holds, as in 4.5. The dip runs of ``vdda_dip`` use
a 5 ns maximum step. The decays, now in ``vdda_decay``, and the VDDA drop and
return of ``review_power_order`` hold 5 ns near READY's edges by combs of
breakpoints (6.8).

4.12 VDDA below its range
-------------------------
In ``vdda_dip`` VDDA dips from its corner value to 2.4 V for 20 us, with
1 us edges, and in a second part decays from 3.3 V to 0 in 1 ms, with VCORE
at 1.8 and 1.55 V. With VCORE at 1.55 V RST_N never releases, and TM_RST_N
stays low in every case while READY is low. With VCORE at 1.8 V,
RST_N stays released through the dip, and on the decay it is asserted only
at 1.04 to 1.26 V of VDDA. A probe run at tt (not kept) showed BIAS_OK
high at 1.2 V of VDDA and low at 1.1 V.

The figures are given below, from
``signoff sim crossings/hacbor_crossings.toml vdda_dip --corner tt,ss_cold -j 2``
and the same command at ff_hot.

=========================  =========  =========  =========
Figure (V)                 tt         ss_cold    ff_hot
=========================  =========  =========  =========
dip_18_rst_before_min_v    3.3        3.0        3.6
dip_18_rst_dip_min_v       2.4        2.4        2.4
dip_18_rst_back_min_v      3.3        3.0        3.6
dip_18_tm_max_v            0.0050     0.0088     0.0013
dip_155_rst_max_v          4.7e-06    2.6e-06    8.1e-06
dip_155_tm_max_v           0.0043     0.0077     0.0011
decay_155_rst_max_v        1.1e-06    8.4e-07    0.0013
decay_155_tm_max_v         0.0042     0.0066     0.0016
decay_18_rst_before_min_v  3.3        3.3        3.3
decay_18_assert_vdda_v     1.16       1.26       1.04
decay_18_tm_max_v          0.0146     0.0133     0.0168
=========================  =========  =========  =========

5 Layout
========

The amplifier, the bias and the hysteresis switch are drawn by
``make layout`` from the kit's generators, every unit a single-finger device
of its own. The failures met while drawing are given below.

5.1 Wire-load estimates refused by LVS
--------------------------------------
LVS stopped on the ``cw_`` capacitors of the drawn blocks, which are ideal
elements. They were removed, and the extracted wiring stands in for them. It
is larger than the estimates, in the extracted netlist of
``signoff run signoff/hacbor_amp.toml``: ``stage1`` carries 20.6 fF against 6 fF,
``mirror`` 22.3 fF against 4 fF and ``tail`` 73.5 fF against 5 fF, most of
it the pair's n-well to the substrate.

5.2 Dummy tie over the bias rows
--------------------------------
The first bias drawing gave 202 Magic marks of met1.3b. The procedure that
ties a dummy's gate to its stripes was called with its arguments in another
order than it was written, so metal1 tens of um across was painted over the
rows. The calls now match the procedure.

5.3 Contacts at the ring corners
--------------------------------
The via options of the kit's guard ring put the mcon rows of two sides
0.19 um apart at every corner (mcon.2) and left metal1 slivers (met1.1).
Every bias ring now carries a closed metal1 frame of its own, with mcon rows
that stop 0.4 um short of each corner.

5.4 Notches at wire corners
---------------------------
Wires that ended on the centre line of the wire they joined left a 0.2 um
step, reported as met3.1 at the amplifier's input straps and met4.1 in the
bias. Wires above metal1 are drawn half a width past their end points.

5.5 Thick-oxide marker at ring bars
-----------------------------------
KLayout reported hvi.1 (0.54 um against 0.6 um) on the top bar of the
amplifier's substrate ring, whose tap diffusion is now 0.5 um wide. Beside
the bias NMOS ring Magic reported that parent and child disagree on HVI, and
the ring was moved from 1.0 to 1.4 um off the outer diffusions.

5.6 Empty GDS on a second draw
------------------------------
A second draw in the same tree loaded the ``.mag`` of the first, whose
generated subcells were never saved, and wrote an empty GDS ("Failure to read
entire subtree"). The drawing script deletes the stale ``.mag`` before it
loads a block.

5.7 Detector resistor segments
------------------------------
Four strips of l=250.5 did not fit the array of l=62 strips. The detector's
4R is now sixteen segments of l=62.625 in the schematic and the layout alike,
because each drawn segment adds its head resistance.

5.8 Extra Miller capacitance
----------------------------
The extraction counts the MIM top plate's metal4 over the metal3 bottom plate
(66 fF from ``comp_null`` to ``out``) beside the MIM device, about 4% more Cc,
so the extracted follower's unity-gain frequency is about 4% lower than the
schematic's.

5.9 Tap ring under the resistor implant
----------------------------------------
A thin-oxide n-tap ring drawn in the top cell around the divider's trim
switches came out of Magic with a p implant over it once the resistor cell
was placed, and Magic then judged it by the p-tap rules. The switches now
use the pfet generator's own guard rings, abutted into one well and tied to
VCORE by a metal1 strap.

5.10 Open strip of a parallel pair
----------------------------------
In the first divider drawing the link at the VSSA end of the string reached
only one strip of the last half unit (two strips in parallel), and LVS found
the other strip unconnected. The link now runs to the pair's far strip.

5.11 Thick-oxide marker at the test-switch ring
-----------------------------------------------
KLayout reported hvi.1 (0.54 um against 0.6 um) on the top bar of the
NMOS tie ring of hacbor_tsw, as in 5.5. The tap on that bar is now 0.5 um
wide.

5.12 Divider rows without VDDA
------------------------------
signoff refused the divider's rows, because their deck never uses the
corner's supply. The divider has no VDDA and its rail is held at 1.62 V, so
each row carries that reason.

6 Benches
=========

6.1 Measures across ngspice plots
---------------------------------
A ``let`` that combined a measure of one transient with one of the next
failed, because each transient opens a new plot. The first value is now kept
in a control variable before the circuit is reset.

6.2 Power-order window
----------------------
The first power-order bench read TM_RST_N up to the end of the VDDA ramp,
after READY had rightly raised it, and reported 1.88 V. The window now ends
where BIAS_OK rises.

6.3 Maximum of TM_RST_N while READY is low
------------------------------------------
The first ``vdda_dip`` counted READY as low below 1.0 V. On the decay with
VCORE at 1.8 V, READY falls from only 1.16 V of VDDA, and a run at a 5 ns
maximum step read ``decay_18_tm_max_v`` as 0.19 V on that edge, against
0.015 V at 50 ns. TM_RST_N follows READY by a few gate delays, which are
long at that supply. READY now counts as low below a tenth of VDDA, and at
any level while VDDA is below 1.0 V, where the bias cannot run. The maximum
is taken with the other points set to -10 V, and an error is reported if
READY was never low. The same 5 ns run then reads 0.090 V, from one sample
of trapezoidal ringing of alternating sign 7 ns after READY fell, and the
testbench at 50 ns reads 0.015 V. Both runs were copies of the deck that
``signoff sim`` wrote at tt, run with ``ngspice -b`` and not kept.

6.4 TM_RST_N on READY's edge
-----------------------------
With the VDDA monitor, READY falls while VCORE is up, and ``vdda_dip`` read
``dip_18_tm_max_v`` as 0.347 V at ss_cold, against 0.3 V. One time point
caught READY at 0.071 V, below a tenth of VDDA, while TM_RST_N was still
falling at 0.358 V. The testbench now leaves out 50 ns on either side of
each READY edge (READY at half of VDDA), counts READY as low below nine
tenths of VDDA so that a READY hanging between the rails is read too, and
the row ``dip_tm_delay`` bounds TM_RST_N's fall after READY's by the same
50 ns. A second row, ``dip_tm_hold``, reads TM_RST_N from READY's return
until RST_N is released, while the forced latch must hold it low. At commit
45f7d19 (``signoff sim signoff/hacbor.toml vdda_dip`` at tt, ss_cold and
ff_hot) the delay reads 1.57, 1.84 and 1.41 ns, ``dip_18_tm_max_v`` 0.005,
0.009 and 0.001 V and ``dip_18_tm_hold_max_v`` below 0.1 uV. The planted
fault out_tm_rst_without_latch, in which TM_RST_N follows READY alone,
read 1.80 V on ``dip_tm_hold`` at tt and met every other row of the bench,
on a patched copy of the tree of commit ba6f17d (before Gear, 6.6).

6.5 Figure printed twice
------------------------
The model bench runs the monitor's block bench in batch ngspice and read the
falling trip from its output. A ``meas`` prints its result and the bench
echoes it again, so the first run stopped on ``fall_v`` printed twice. The
model bench takes the meas line and fails unless the echoed copy agrees.

6.6 Latch flipped by ringing on READY's return
----------------------------------------------
``make crossings`` ran ``vdda_dip`` at ss_cold_hi (ss, -40 C, 3.6 V) and
read RST_N released 9 ns after READY returned from the dip, with no
blanking. The saved waveforms showed READY and READY_N alternating in sign
from step to step as READY returned, and the forced latch flipped on that
ringing. The same deck integrated by Gear kept the latch tripped (q at
least 2.4 V). Both runs were scratch copies of the dip at 1.8 V
(``build/review/rv_dip.sp`` in a configuration that includes the crossings
one, not kept). ``vdda_dip`` now integrates by Gear, and the model bench
reads the transistors' release after the VDDA dip by Gear at a 20 ns step
limit.

6.7 Rows that signoff could not judge
-------------------------------------
Three configuration slips of the monitor's benches stopped runs before any
figure was judged. The first crossings run of ``vdda_dip`` ended at every
corner with "the measure ready_rise found nothing", because READY never
returns in the decays; the decays now form ``vdda_decay``, which does not
look for a return. The whole run at commit 8156879 refused the three decay
rows, because that deck starts VDDA at 3.3 V at every corner and never
uses the corner's supply; each row now gives that reason. The same run
showed the monitor's trip rows holding 16 samples at tt alone, since a row
with ``samples`` and no ``corners`` samples only the typical corner; the
three rows now name all three corners.

6.8 Step bound across latch edges
---------------------------------
At ss, 125 C and 3.0 V with res and cap low, ``ramp_fast`` with Gear steps
of up to 20 ns was seen to read RST_N at 3.0 V for 1.2 us with VCORE at 0 V
as READY rose, and below 5 mV with steps of at most 1 ns. On the tree of
commit 1e7881f the same run read 4.6 mV at 20, 50, 100 and 200 ns, so the
flip does not follow the step size in any simple way. ``ramp_fast`` and
``resp`` then held the step to 1 ns over the whole run, which covers READY's
rise during the VDDA ramp and the trip. Their figures at ss_hot_rlo (bench
by ``signoff sim crossings/hacbor_crossings.toml BENCH --corner ss_hot_rlo
--schematic``) are given below, the 1 ns column at commit 25f5ddb and the
others from copies of the same deck with only the step changed.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure (bench)
     - 20 ns
     - 1 ns
     - 0.1 ns
   * - highest RST_N below 1.5 V (ramp_fast), mV
     - 4.589
     - 4.649
     - 4.656
   * - release time (ramp_fast), us
     - 9.493
     - 9.498
     - 9.502
   * - VCORE at release (ramp_fast), V
     - 1.7087
     - 1.7096
     - 1.7103
   * - assertion delay (resp), us
     - 0.2221
     - 0.2158
     - 0.2214
   * - RST_N before the step (resp), V
     - 3.000
     - 3.000
     - 3.000

The latch holds at every step. The delay of ``resp`` moves by 6 ns between
steps, against a limit of 1.5 us. At 1 ns a run of ``ramp_fast`` takes 79
to 103 s of CPU and one of ``resp`` 131 to 159 s, against 5 s before.

The benches of ``signoff/hacbor.toml`` that read the latch, RST_N or
TM_RST_N across an edge are given below, with the largest step near those
edges and elsewhere. A comb places breakpoints 5 ns apart from 1 us before to
1 us after its edge.

.. list-table::
   :header-rows: 1
   :widths: 24 40 18 18

   * - Bench
     - Edges the latch sees
     - Near the edges
     - Elsewhere
   * - ramp_fast, resp, supply
     - READY's rise, the trip
     - 5 ns
     - 5 ns
   * - ripple
     - READY's rise, 100 MHz ripple at the threshold
     - 1 ns
     - 1 ns
   * - vdda_dip
     - READY's fall and return
     - 5 ns (Gear)
     - 5 ns
   * - review_latch_state, review_tm_exit, review_tm_exit_near, review_force
     - latch preset, TEST and FORCE edges
     - 5 ns
     - 5 ns
   * - ramp_slow
     - READY's rise, the release
     - 5 ns comb to 40 us and on the release
     - 500 ns
   * - thr, hyst, psrr, review_lag
     - the trip and release on the fine ramps, both ramps of review_lag
     - 5 ns comb
     - 100 ns (20 ns under ripple)
   * - review_power_order
     - READY's rise and blanking after each VDDA ramp, the core-rail step,
       the VDDA drop
     - 5 ns comb
     - 50 ns, 500 ns on the 1 ms ramp
   * - review_vref_late, review_vref_ok
     - READY's rise on the VREF ramp, the end of its blanking
     - 5 ns comb
     - 500 ns, 200 ns
   * - review_vref_absent
     - none, READY stays low
     - 
     - 50 ns, 500 ns on the 1 ms ramp
   * - vdda_decay
     - READY's rise and blanking (core rail at 1.55 V), READY's fall on the
       decay
     - 5 ns comb (Gear)
     - 200 ns
   * - vmon_core
     - READY's fall on the decay, the VDDA step
     - 5 ns comb
     - 100 ns decay, 50 ns step, 20 ns ripple
   * - testmode
     - TEST and FOLLOW edges, word 00h, the exit blanking, the step
     - 5 ns comb
     - 50 ns
   * - model
     - the step, TEST's edges, the fine trips, READY's dip and return
     - not bounded
     - 20 to 100 ns

A breakpoint comb (a PULSE source of equal levels with a pulse count, which
ngspice honours only inside its window) cuts the step and the order after
each breakpoint and costs about four steps for each gap. A comb of 2 ns on
READY's rise, the end of the blanking and the release made ``ramp_fast`` at
ss_hot_rlo take 138 s of CPU, of which a first run at a 100 ns limit to find
READY took 65 s, so windows save nothing in these benches. Gear at a 100 ns
limit is slower than at 5 ns on this circuit (65 s against 42 s for
``ramp_fast``). ``ramp_fast``, ``resp``, ``supply`` and the four review
benches of the latch preset, TEST and FORCE edges therefore hold the step to
5 ns over the whole run.

The figures at ss_hot_rlo at 5 ns and with the step divided by ten are given
below. The 5 ns column of ``resp`` is at commit 88dfe4d, and that of
``ramp_fast`` at commit d85fb32, where its deck is that of 88dfe4d. A run at
0.5 ns over the whole ramp does not fit in 4 CPU minutes, so the last column
keeps 5 ns elsewhere and holds 0.5 ns by combs. For ``resp`` they run from
1 us before to 1 us after READY's rise and the end of the blanking, over the
rising rail from 23 to 25.5 us, and from 49.9 to 50.7 us around the step.
For ``ramp_fast`` they run from 18.5 to 22 us, over READY's rise (19.5 us)
and the end of its blanking (20.7 us), and from 28.5 to 30.5 us, over the
release (29.5 us). ``supply``, ``review_force`` and ``review_tm_exit`` share
the first comb, and the second runs from 23.5 to 25.5 us over their release
(25.0 us for ``supply`` at 1.7 V). ``review_force`` adds combs from 49.5 to
51.5 us on FORCE's rise and from 54.5 to 57.5 us on its fall and the return
at 55.0 us. ``review_tm_exit`` adds combs from 39.5 to 43 us on the TEST and
FOLLOW edges, from 59.5 to 63 us on their fall and the exit blanking, and
from 74.5 to 77 us on the step. ``review_tm_exit_near`` has the same combs
but for the step, and its exit comb runs to 65 us, in both runs.
``vdda_dip`` adds combs from 60.1 to 62.1 us on READY's fall (61.1 us) and
from 81.5 to 85 us on its return (82.5 us) and the release (83.7 us), in both
runs. These were run with ``signoff sim`` as above at commits 6f5a14c
(``supply``), 08e8281 and 9054d34 (``review_tm_exit_near``, ``vdda_dip``),
where their decks are unchanged since 88dfe4d, and each 0.5 ns column
comes from the deck that run wrote with only the combs added. ``vdda_dip``
took 250 s of CPU at ss_hot_rlo, which is more than 4 minutes.

.. list-table::
   :header-rows: 1
   :widths: 50 17 17 16

   * - Figure (bench)
     - 5 ns
     - 0.5 ns near edges
     - Change
   * - assertion delay (resp), us
     - 0.2117
     - 0.2211
     - 4.4 %
   * - RST_N before the step (resp), V
     - 3.000
     - 3.000
     - 0
   * - highest RST_N below 1.5 V (ramp_fast), mV
     - 4.604
     - 4.604
     - 0
   * - release time (ramp_fast), us
     - 9.4978
     - 9.4985
     - 0.01 %
   * - VCORE at release (ramp_fast), V
     - 1.70951
     - 1.70964
     - 0.01 %
   * - RST_N at 50 to 60 us (supply), V
     - 3.000
     - 3.000
     - 0
   * - VDDA current (supply), uA
     - 36.336
     - 36.336
     - 0
   * - core-rail current (supply), uA
     - 4.7645
     - 4.7645
     - 0
   * - highest RST_N with FORCE set (review_force), V
     - 1.5e-8
     - 1.2e-8
     - -3e-9 V
   * - recovery after FORCE (review_force), us
     - 0.0322
     - 0.0345
     - 7 %
   * - lowest RST_N after FORCE (review_force), V
     - 3.000
     - 3.000
     - 0
   * - PAD in the follower (review_tm_exit), V
     - 1.1103
     - 1.1103
     - 0
   * - lowest RST_N after the exit (review_tm_exit), V
     - 3.000
     - 3.000
     - 0
   * - assertion delay (review_tm_exit), us
     - 0.2117
     - 0.2155
     - 1.8 %
   * - lowest RST_N after the exit at v_exit (review_tm_exit_near), V
     - 3.000
     - 3.000
     - 0
   * - comparator 3 us after the exit (review_tm_exit_near), V
     - 2.9553
     - 2.9553
     - 0
   * - lowest RST_N after the exit at 1.64 V (review_tm_exit_near), V
     - 3.000
     - 3.000
     - 0
   * - lowest RST_N in the dip, core rail at 1.8 V (vdda_dip), V
     - -9.1e-5
     - 1.2e-8
     - 9e-5 V
   * - lowest RST_N after the dip (vdda_dip), V
     - 3.000
     - 3.000
     - 0
   * - release after READY's return (vdda_dip), us
     - 1.1572
     - 1.1629
     - 0.5 %
   * - highest TM_RST_N with READY low, 1.8 V (vdda_dip), V
     - 0.01221
     - 0.01221
     - 0
   * - TM_RST_N delay after READY (vdda_dip), ns
     - 1.96
     - 1.89
     - -0.07 ns
   * - highest RST_N, core rail at 1.55 V (vdda_dip), V
     - 4.9e-6
     - 1.1e-5
     - 6e-6 V
   * - highest TM_RST_N with READY low, 1.55 V (vdda_dip), V
     - 0.01192
     - 0.01192
     - 0

The latch holds in every run. The assertion delay of ``resp`` moves by
9 ns, against a limit of 1.5 us, and lies within the 0.2158 to 0.2221 us of
the 1 ns, 20 ns and 0.1 ns runs above, so the figure itself carries about
10 ns of step noise. The ramp_fast figures at 5 ns lie within 1.5 % of those
at 1 ns and 0.1 ns above, and the combs of 0.5 ns move them by less than
1 ns and 0.2 mV. The recovery of ``review_force`` moves by 2.3 ns, against a
limit of 1.5 us, the assertion delay of ``review_tm_exit`` by 3.8 ns, and
the release of ``vdda_dip`` after READY's return by 5.7 ns.

In the longer benches a step of 5 ns over the whole run would pass 4 CPU
minutes, and the edges move with the corner (READY's rise on a late VREF,
READY's fall on a VDDA decay, a trip on a slow ramp). Such a run is made
twice. The first run, at the bench's own step, locates the edges. The second
places a comb on each of them and gives the figures, and it reports an error
if an edge lies more than 0.9 us from where the first run found it. Edges at
times that the stimulus sets (a step, a VDDA drop, a word of the controller)
are combed in a single run. ``ramp_slow`` locates its release by the
comparator's good output, which does not depend on the latch, in a first run
without its power-up comb. A comb of 2 us adds about 1,700 time points, some
10 s of CPU at ss_hot_rlo.

Some edges are left without a comb, for these reasons:

* In ``thr``, ``hyst``, ``psrr``, ``review_lag`` and the step and ripple runs
  of ``vmon_core``, RST_N is read only from 40 us, and the core rail stands
  above both thresholds from 25 to at least 35 us. That holds the latch's
  clear input active whatever state a step left it in at READY's rise, so
  the power-up needs no comb there.
* The coarse ramps of ``thr``, ``hyst`` and ``psrr`` only place the fine ramp,
  which spans 12 or 16 mV about the coarse trip, and keep their step.
* The 1 ms ramp of ``review_power_order`` is read only until BIAS_OK rises,
  before READY can rise.
* ``testmode`` reads only the controller's outputs across the power-up, at
  27 us, and TM_CLK is idle until 28 us, so a flip of the latch at READY's
  rise could not move them. READY rises at 7.9 us with REF_SEL high and at
  17.1 us with it low at tt, so a fixed comb there would also have to be
  wide.
* With the core rail at 1.8 V, ``vdda_decay`` counts TM_RST_N only while
  READY is low, and the latch's clear input is active from 25 us, so that
  decay combs READY's fall alone.
* In ``review_vref_absent`` READY never rises, so the latch is held tripped
  through both runs. The bench reports an error if READY passes half of
  VDDA by 0.25 V.
* The ripple run of ``vmon_core`` reports an error if READY falls below half
  of VDDA, where it would need a comb. READY's lowest point there is 1.5 V
  above half of VDDA at ss_hot_rlo.

Away from their combs ``vdda_decay`` now takes steps of up to 200 ns and the
decay of ``vmon_core`` 100 ns, in place of 50 ns, and ``vmon_core`` ends its
decay where the ramp stops at 0.9 V. The step run of ``vmon_core`` takes
50 ns away from its comb, in place of 10 ns. With the combs added to the old
steps a run took 265 s (``vmon_core``) and 316 s (``vdda_decay``) of CPU at
ss_hot_rlo, both at commit cd8457a, and ``vdda_decay`` still took 254 s at
100 ns (commit bc664fb). The figures of ``vdda_decay`` at those commits are
given with the others below.

The model bench is not bounded. As it stands it takes 243 s of CPU at tt
(``signoff sim signoff/hacbor.toml model --corner tt`` at commit 197469d),
and combs on the step, the blanking, the four fine trips and READY's dip,
with a first run for each edge that moves, add about 29,000 time points to
its transistor runs. At ss_hot_rlo that version
(commit 6ba6013, since reverted) had taken 385 s of CPU when its threshold
run with REF_SEL high stopped with RST_N at 0 V before the ramp. That run is
the coarse one, which had no comb, so the model bench gives no figures at
ss_hot_rlo with or without combs.

The figures at ss_hot_rlo with the committed combs (5 ns) and with only the
comb divided by ten (0.5 ns) are given below. Each bench was run with
``signoff sim crossings/hacbor_crossings.toml BENCH --corner ss_hot_rlo
--schematic``, at the commit named, and the second column comes from the
deck that run wrote, with ``comb`` set to 0.5 ns and run with ``ngspice -b``
in a scratch folder. ``review_vref_absent`` has no comb, so its second column
divides both of its maximum steps by ten. The crossings configuration sets no
REF_SEL, so ``testmode`` was run with it low (``--at ref_sel=0``). With it
high (``--at ref_sel=1``) TM_RST_N never rises at ss_hot_rlo and the run
gives no figures. Design review F2 and F3 name the bandgap's weaknesses at
this corner, and the cause was not looked into further.
The CPU time is that of the committed run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench, commit)
     - 5 ns
     - 0.5 ns
     - Limit
     - CPU (s)
   * - held_v (ramp_slow, d85fb32), mV
     - 4.607
     - 4.607
     - at most 300
     - 135
   * - release_v (ramp_slow, d85fb32), V
     - 1.65382
     - 1.65382
     - 1.595 to 1.710
     - 
   * - fall_v (thr, fff0bbe), V
     - 1.62121
     - 1.62121
     - 1.575 to 1.665
     - 53
   * - fall_v (hyst, 579bf52), V
     - 1.62121
     - 1.62121
     - 
     - 70
   * - rise_v (hyst, 579bf52), V
     - 1.65267
     - 1.65267
     - 
     - 
   * - hyst_mv (hyst, 579bf52), mV
     - 31.459
     - 31.456
     - 20 to 45
     - 
   * - quiet_v (psrr, 579bf52), V
     - 1.62119
     - 1.62121
     - 
     - 160
   * - ripple_v (psrr, 579bf52), V
     - 1.62168
     - 1.62168
     - 
     - 
   * - shift_mv (psrr, 579bf52), mV
     - 0.487
     - 0.469
     - -5 to 5
     - 
   * - fall_1mv_v (review_lag, 579bf52), V
     - 1.62061
     - 1.62062
     - 
     - 75
   * - fall_01mv_v (review_lag, 579bf52), V
     - 1.62121
     - 1.62121
     - 
     - 
   * - lag_mv (review_lag, 579bf52), mV
     - 0.599
     - 0.592
     - -2 to 2
     - 
   * - vref_release_v (review_vref_ok, fff0bbe), V
     - 0.951971
     - 0.951971
     - 0.80 to 0.95
     - 98
   * - held_v (review_vref_late, cd8457a), mV
     - 2.832
     - 2.832
     - at most 300
     - 155
   * - tm_held_v (review_vref_late, cd8457a), mV
     - 0.056
     - 0.069
     - 
     - 
   * - held_145_v (review_vref_late, cd8457a), mV
     - 2.832
     - 2.832
     - at most 300
     - 
   * - held_low_vdda_v (review_vref_late, cd8457a), mV
     - 3.520
     - 3.520
     - at most 300
     - 
   * - fast_held_v (review_vref_absent, 861e033), mV
     - 4.531
     - 4.613
     - at most 300
     - 23
   * - fast_tm_max_v (review_vref_absent, 861e033), mV
     - 0.010
     - 0.010
     - at most 300
     - 
   * - slow_held_v (review_vref_absent, 861e033), mV
     - 2.836
     - 4.531
     - at most 300
     - 
   * - decay_assert_vdda_v (vmon_core, 861e033), V
     - 2.7883
     - 2.7883
     - 
     - 82
   * - decay_rst_max_v (vmon_core, 861e033), V
     - -9.5e-9
     - -9.5e-9
     - -0.05 to 0.3
     - 
   * - step_delay_us (vmon_core, 861e033), us
     - 0.57889
     - 0.57889
     - at most 2
     - 
   * - ripple_rst_min_v (vmon_core, 861e033), V
     - 3.00002
     - 3.00002
     - at least 2.7
     - 
   * - tm_before_max_v (review_power_order, c5f439c), V
     - 0.01378
     - 0.01378
     - at most 0.3
     - 224
   * - tm_ready_min_v (review_power_order, c5f439c), V
     - 1.69995
     - 1.69995
     - at least 1.5
     - 
   * - step_delay_us (review_power_order, c5f439c), us
     - 0.2155
     - 0.2155
     - at most 1.5
     - 
   * - tm_drop_max_v (review_power_order, c5f439c), V
     - 3.4e-8
     - 3.5e-8
     - at most 0.3
     - 
   * - rst_back_min_v (review_power_order, c5f439c), V
     - 3.000
     - 3.000
     - at least 3.0
     - 
   * - decay_155_rst_max_v (vdda_decay, 9e8a3b6), V
     - 8.2e-6
     - 1.4e-5
     - -0.05 to 0.3
     - 120
   * - decay_155_tm_max_v (vdda_decay, 9e8a3b6), V
     - 0.01179
     - 0.01179
     - -0.05 to 0.3
     - 
   * - decay_18_assert_vdda_v (vdda_decay, 9e8a3b6), V
     - 2.7883
     - 2.7883
     - 
     - 
   * - decay_18_tm_max_v (vdda_decay, 9e8a3b6), V
     - 0.01114
     - 0.01114
     - -0.05 to 0.3
     - 
   * - decay_18_tm_delay_ns (vdda_decay, 9e8a3b6), ns
     - 2.1
     - 2.1
     - 
     - 
   * - reading_1000_v (testmode, 197469d), V
     - 0.999161
     - 0.999161
     - 0.975 to 1.025
     - 50
   * - reading_0111_v (testmode, 197469d), V
     - 1.00342
     - 1.00342
     - 0.979 to 1.029
     - 
   * - step_mv (testmode, 197469d), mV
     - 4.2578
     - 4.2578
     - 4.0 to 4.65
     - 
   * - unknown_before_key (testmode, 197469d)
     - 0
     - 0
     - at most 0
     - 
   * - exit_blanking_us (testmode, 197469d), us
     - 1.213
     - 1.2131
     - 
     - 
   * - exit_delay_us (testmode, 197469d), us
     - 0.2155
     - 0.2155
     - at most 1.5
     - 

At 50 and 100 ns away from the combs (commits cd8457a and bc664fb)
``vdda_decay`` read 0.01191 and 0.01188 V for ``decay_155_tm_max_v``, 0.01217
and 0.01208 V for ``decay_18_tm_max_v``, and the same 2.7883 V and 2.1 ns.

No figure moves by more than 1 % of its limit. The largest change is that of
``slow_held_v`` in ``review_vref_absent``, 1.7 mV against 300 mV, where the
finer step catches more of RST_N's rise with VDDA during the power-up, as
the 10 us ramp already shows. ``review_vref_ok`` reads 0.951971 V at
ss_hot_rlo with either comb, above its limit of 0.95 V, against 0.896 to
0.906 V at the seven corners of section 7. The miss does not follow the step
and is listed in signoff/pending.

The benches below see no latch edge: ``startup`` and ``ready_startup`` read
the bias and the readiness loop, ``follower``, ``trim`` and
``follower_steps`` read the amplifier in follower mode, ``divider_steps``
and ``supply_step`` read operating points, ``vmon_trip`` reads VDDA_OK of
the monitor's own comparator, and ``logic`` and ``flow`` hold no analog
circuit.

7 Crossed corners
=================

``make crossings`` runs each block's shortest bench once at the three locked
corners and at the four crossings that the ranges allow, with every block as
its schematic (``crossings/hacbor_crossings.toml``). The run below was made
with the commands of ``make crossings``, four at a time: at commit b545eaf
for the benches unchanged since, at ba6f17d for tsw_ron and at 45f7d19 for
vdda_dip, whose two decays now form ``vdda_decay``. The margins row is that
of ``make margins`` at commit de07175, since the bias, the amplifier and the
blanking source are unchanged since. The corners are ss_cold_hi (ss, -40 C,
3.6 V), ff_hot_lo (ff, 125 C, 3.0 V), ss_cold_rlo (ss, -40 C, 3.0 V, res and
cap low) and ff_hot_rhi (ff, 125 C, 3.6 V, res and cap high). The results
are given below, the monitor's trips on the nominal sample.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 11 11 11 11

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_hi
     - ff_hot_lo
     - ss_cold_rlo
     - ff_hot_rhi
   * - settle_us (startup), at most 20
     - 12.20
     - 14.07
     - 10.55
     - 14.12
     - 8.67
     - 11.61
     - 12.93
   * - pm_deg (follower), at least 55
     - 82.3
     - 87.6
     - 77.4
     - 87.2
     - 78.5
     - 80.4
     - 84.5
   * - delay_us (resp), at most 1.5
     - 0.283
     - 0.343
     - 0.223
     - 0.343
     - 0.223
     - 0.220
     - 0.365
   * - hyst_mv (hyst_switch), 20 to 45
     - 31.6
     - 31.7
     - 31.4
     - 31.8
     - 31.3
     - 31.6
     - 31.6
   * - trim steps (divider_steps), 6.5 to 7.5 mV
     - 6.82 to 6.94
     - 6.80 to 6.97
     - 6.80 to 6.88
     - 6.80 to 6.97
     - 6.80 to 6.88
     - 6.73 to 6.94
     - 6.83 to 6.90
   * - vref_release_v (review_vref_ok), 0.80 to 0.95
     - 0.901
     - 0.903
     - 0.905
     - 0.901
     - 0.902
     - 0.906
     - 0.896
   * - bias and amplifier shift (supply_step), at most 1%
     - 0.15, 0.26
     - 0.18, 0.33
     - 0.13, 0.23
     - 0.13, 0.27
     - 0.21, 0.31
     - 0.20, 0.33
     - 0.11, 0.22
   * - worst VDS - VDSAT (margins), at least 100 mV, commit de07175
     - 183
     - 120
     - 296
     - 124
     - 131
     - 145
     - 241
   * - TG3 on-resistance over 0.8 to 1.3 V (tsw_ron), at most 1000 ohm
     - 402
     - 500
     - 414
     - 274
     - 623
     - 500
     - 414
   * - VDDA falling trip (vmon_trip), 2.70 to 2.90 V
     - 2.7971
     - 2.7969
     - 2.7974
     - 2.7969
     - 2.7974
     - 2.7977
     - 2.7965
   * - VDDA rising trip (vmon_trip), at most 2.95 V
     - 2.8954
     - 2.8960
     - 2.8943
     - 2.8960
     - 2.8943
     - 2.8949
     - 2.8957
   * - monitor hysteresis (vmon_trip), 30 to 150 mV
     - 98.3
     - 99.1
     - 96.9
     - 99.1
     - 96.9
     - 97.2
     - 99.3
   * - monitor current, and without the string (vmon_trip), at most 3 and 1.5 uA
     - 1.35, 0.41
     - 1.11, 0.31
     - 1.69, 0.60
     - 1.28, 0.32
     - 1.50, 0.58
     - 1.52, 0.45
     - 1.21, 0.39
   * - highest TM_RST_N while READY is low, VDDA decay, VCORE 1.8 V (vdda_decay), at most 0.3 V
     - 0.0050
     - 0.0076
     - 0.0018
     - 0.0076
     - 0.0018
     - 0.0013
     - 0.0087
   * - VDDA at assertion, decay, VCORE 1.8 V (vdda_decay)
     - 2.786
     - 2.785
     - 2.788
     - 2.785
     - 2.788
     - 2.788
     - 2.783
   * - highest RST_N, dip and decay, VCORE 1.55 V (vdda_dip, vdda_decay), at most 0.3 V
     - 5.0e-06
     - 2.8e-06
     - 1.3e-03
     - 5.6e-06
     - 1.3e-03
     - 3.9e-06
     - 1.3e-03
   * - TM_RST_N delay after READY falls (vdda_dip), at most 50 ns
     - 1.57
     - 1.75
     - 1.42
     - 1.81
     - 1.42
     - 1.75
     - 1.23
   * - highest TM_RST_N from READY's return to release (vdda_dip), at most 0.3 V
     - 2e-08
     - 2e-08
     - 4e-08
     - 2e-08
     - 3e-08
     - 2e-08
     - 3e-08
   * - release after READY returns (vdda_dip), us
     - 2.72
     - 4.62
     - 1.50
     - 5.07
     - 1.34
     - 2.18
     - 3.23

Every figure holds. The case of the earlier run at ff_hot_rhi, where READY
held high down to a VDDA of about 0.99 V and the decay with VCORE at 1.8 V
read TM_RST_N at 1.80 V while the testbench counted READY low, is closed by
the VDDA monitor: READY now falls at a VDDA of 2.783 V there, and TM_RST_N
reads 0.009 V. The margins row of ``make margins`` at the two corners added
by the review of the Sooch stack reads -13 mV at ss_hot_rlo and 110 mV at
sf_cold_rhi (design review S1 and S2), and the monitor leaves the
amplifier's tail as it was, so the first stays listed (3.9).

``make crossings`` now runs ss_hot_rlo as an eighth corner and
``ramp_fast`` as a block bench, with its three rows copied into
``crossings/hacbor_crossings.toml``. At commit 25f5ddb ramp_fast reads
9.498 us, 1.7096 V and 4.6 mV there (6.8).

8 Controller and flow
=====================

8.1 FORCE port name
-------------------
The port name ``force`` is a Verilog keyword, and Icarus, Verilator and slang
all refuse it. The controller's port is ``force_trip``, wired to the model's
escaped port ``\force``.

8.2 Reset missed at time zero
-----------------------------
The model drives TM_RST_N low from time zero, before the controller's
``always_ff`` waits on its edge, so every output stayed X and the first bench
run gave 7 failures. The testbench passes TM_RST_N through a 1 ns delay that
stands for the shifter. The reset test starts with TM_RST_N unknown and
drives it low at 10 ns.

8.3 Key window left holding the key
-----------------------------------
A mutant that does not clear the key window on arming passed the first
bench, although one high bit after 00h then re-arms the controller. A check
of that case was added. Eleven mutants of the RTL (scratch copies, not kept)
now all give failures above 0 in ``benches/logic.py``.

8.4 Key sent while armed
------------------------
The exit step of the testbench sent the key while the controller was already
armed, so its bytes were applied as the words 5Ah and 69h (a forced trip),
and the checks still passed. The step now sends 00h alone.

8.5 SDC names that match nothing
--------------------------------
A probe SDC that named the output ``force`` gave only STA-0366 and still
printed a slack. The flow report parser fails on any STA warning or error in
the corner reports and the flow's logs.

8.6 Temperature inversion at 1.60 V
-----------------------------------
At the slow corner's 1.60 V the cold view ``ss_n40C_1v60`` is slower than
``ss_100C_1v60`` (23.109 against 23.260 ns of setup slack), so the flow times
the cold view. At the fast end ``ff_n40C_1v95`` gives the least hold slack.

8.7 Clean routing leaves an empty report
----------------------------------------
The router's violation report is empty after a clean route, which a cut-off
file also gives. The count is taken from the router's log and must agree with
the report.

8.8 Key completed by the cleared window
---------------------------------------
After a reset, an arm or an exit the key window holds zeros, and the key's
leading bit is 0, so the last 15 key bits alone armed the controller. The
controller now counts the bits that arrived since the last reset, arm or
exit, and arms only on a key whose sixteen bits all arrived in that time.
The logic bench run on the previous controller (commit 1777bc3, in Icarus,
outside CI) gave 30,990 failures: 4 in the directed cases (15 key bits after
a reset and after an exit set TEST and FOLLOW) and the rest in the
constrained-random stream, which diverges from its reference at the first
15-bit tail. The repaired controller gives none.

8.9 String parameter through two levels
---------------------------------------
Icarus 13 does not bind a ``parameter string`` of an instance to a
``parameter string`` of the module around it ("Unable to bind variable"),
so ``hacbor`` could not pass PARAMS on to ``hacbor_model``. Both parameters
are untyped, which Icarus passes on.

8.10 Every TM_CLK edge taken twice in d_cosim
---------------------------------------------
With the bridge thresholds of 0.6 and 1.2 V the adc_bridge passes an
unknown between them, and Icarus takes both 0 to x and x to 1 as rising
edges, so the key shifted in twice on each edge and never armed (PAD read
0.949 V with no step between codes). The bridges switch at one level
(0.9 V).

8.11 No reset and no unknowns in d_cosim
----------------------------------------
d_cosim sets every input to 0 before the flops wait on an edge, so a TM_RST_N
that is low from time zero gave no reset, and it starts every output at 0
and passes on changes only, so the unknown outputs read as a valid 0 at the
bridges. The controller's d_cosim top takes VCORE as its supply: the reset
reads unknown and the outputs 0 until VCORE is up, so the flops reset when
VCORE rises with TM_RST_N low, and an output left unknown reaches its bridge
as the 0.5 level. With the supply taken off the reset (a scratch deck, not
kept) the bench counts 7 unknown outputs before the key and fails.

9 Model
=======

9.1 Divider ratio from a separate divider
-----------------------------------------
The first model bench read the tap ratios from a second hacbor_divider beside
the core. It agreed at nominal, but on four tt mismatch samples the model
error spread from -3.6 to 3.1 mV, because the second divider draws its own
mismatch. The ratios are now operating points of the divider inside the core
under test, with HYST held low by VDDA at 0 V and high by TEST and FORCE, and
the error spread fell to 0.21 to 0.24 mV. The CPU time rose from about 16 to
25 s a corner.

9.2 First fault candidate
-------------------------
Moving the hysteresis node of the divider one unit higher would have closed
a loop across part of Rb instead of lengthening the hysteresis segment. It was
dropped on reading, before it was run, for the bit-3 segment slip.

9.3 Icarus limits
-----------------
Icarus 13 has no ``string.getc()``, so the parameter reader indexes the
string. An ``always @*`` over the ratio arrays drew a sensitivity warning, so
the tap is a continuous assignment.

The model reads 0.15 to 0.24 mV above the transistors at every corner
(``signoff sim`` of the bench ``model`` at each corner, before it joined
``signoff/hacbor.toml``). The residue was not traced further. The model has
no tap filter, its delay does not change with overdrive, and READY has no
hysteresis or start-up time, so ripple and power-up records still need the
transistors.

9.4 Decision left unknown at time zero
--------------------------------------
The reset test on ``hacbor`` held VCORE and VREF steady from before VDDA came
up, and RST_N and TM_RST_N never released. The comparator output was a
continuous assignment whose inputs did not change after time zero, so it
gave no event and the delayed decision stayed unknown, which the latch reads
as a trip. The comparator output is now an ``always_comb``, which runs once
at time zero, and the reset test counts no unknown output.

9.5 VREF_OK trip read on a fast ramp
------------------------------------
The model bench first read the VREF_OK trip on a 5 mV/us ramp, and the fine
window that followed lay above the trip, because the comparator lags by about
25 mV there. At tt the trip read 0.9125, 0.8978, 0.8896, 0.8887 and 0.8881 V at
5, 1, 0.1, 0.05 and 0.02 mV/us. The bench now ramps at 1 mV/us to find the
crossing and at 0.04 mV/us over the 16 mV below it.

9.6 Trimmed error of drawn dies
-------------------------------
``make model-sweep`` (scripts/model_sweep.py, seed 1) computes the trimmed
threshold of 10,000 drawn dies on ``hacbor_model`` in Icarus. It reads the
whole sign-off run, so it must follow one, and it fails if the report, a trim
sample or a PDK parameter is missing. Each die's follower is read at all 16
codes at 1.620 V (27 C, 3.3 V), the code is chosen by
``trim_search.search_table``, and the falling threshold is found at -40, 27
and 125 C by stepping VCORE in 1 mV and then 10 uV steps, each held for 1 us.
The draws and their sources are given below.

================  ==========================================================
Draw              Source
================  ==========================================================
Amplifier offset  mean of the tt model parameters, sigma of trim.offset_mv
                  over the 16 mismatch samples at 27 C
Offset drift      each trim sample's err_mv at -40 and 125 C minus its err_mv
                  at 27 C, fitted against its offset, residual drawn
Divider ratios    each of the 123 unit resistors drawn apart from the
                  res_high_po mismatch of the PDK's continuous models
                  (sw_mm_sky130_fd_pr__res_high_po and the head term
                  sw_mm_sky130_fd_pr__res_generic_po_head), 1.245 % a unit
================  ==========================================================

A check of 300 units in ngspice gave 1.239 % a unit against the 1.245 % used.

The sweep after the whole run at commit 06af55f drew an offset sigma of
4.197 mV (mean 0.012 mV) and took 9.6 s. Its results are given below. No die
of the 10,000 failed the search or lay outside +/-6 mV, and none outside the
specification's +/-12 mV. The worst die (6618) reads -4.79 mV at 125 C. The
mean plus three sigma is largest at 125 C, 6.26 mV, above the 6 mV
stretch, because the trimmed error is close to uniform over one step and its
sigma overstates the tails.

===========  ==========  ===========
Temperature  Mean (mV)   Sigma (mV)
===========  ==========  ===========
-40 C        0.100       2.009
27 C         0.021       1.994
125 C        -0.235      2.010
===========  ==========  ===========

10 Readiness loop and curves
============================

10.1 Slow first millivolts on a 1 ms VDDA ramp
----------------------------------------------
The readiness-loop start-up bench (``ready_startup``) spent about 100 s of
solver time on the first 10 mV of the 1 ms VDDA ramp at ff_hot with the
default 1 uV node tolerance. The 1 ms run uses a node tolerance of 100 uV,
under a tenth of the 2 % settling band (1.2 mV at ss_cold), and the bench
takes 17.6 s at ff_hot in the whole run at commit 06af55f.

10.2 Trapezoidal ringing after release
--------------------------------------
The first picture of the 10 us ramp showed RST_N alternating about VDDA for
some 100 ns after release, up to 3.81 V at ff_hot with VDDA at 3.6 V. The
points alternated step by step at about 10 ns steps, the trapezoidal
method's own ringing. The same deck with Gear integration (a scratch run at
ff_hot, not kept) rose cleanly to 3.612 V and released at 9.536 us against
9.541 us. ``ramp_fast`` now integrates by Gear.


11 VDDA monitor
===============

11.1 Comparator current at ff_hot
---------------------------------
The first monitor fed its tail, second-stage load and sensor source from
W=1 L=4 copies of the bias unit, and drew 1.49 uA without its string at
ff_hot, against 1.5 uA. The tail and the load are now L=8 and the sensor
source W=0.42 L=16, and ``vmon_trip.icmp_ua`` reads 0.41, 0.31 and 0.60 uA
at tt, ss_cold and ff_hot.

11.2 Release read on a ringing point
------------------------------------
With READY a three-input NAND of minimum NMOS, the model bench at ff_hot
read the transistors' release after READY returned as 1.49 us early. Its
run integrates by trapezoid with a 100 ns step limit, and one point of
RST_N rang up past half of VDDA as READY returned, which the bench took as
the release. The same deck with Gear, or with a 10 ns limit, gave the true
delay. The three series NMOS of the NAND are now W=1.5, which gives the
pull-down of the former two-input gate, and the ringing point is gone.

11.3 Fast drop to 1.0 V at -40 C
--------------------------------
A drop of VDDA from 3.3 to 1.0 V in 100 ns at ss and -40 C left VDDA_OK
at about 1.0 V, because no thick-oxide device conducts at 1.0 V and -40 C,
so nothing pulls the node down. On the slow decays of ``vmon_trip`` and
``vmon_core`` VDDA_OK and RST_N stay low down to 1.0 V at every corner. The
drop row of ``vmon_trip`` therefore takes VDDA to 1.5 V, where the pair is
off and the bias still runs, so it tests the current sensor, and the
datasheet states the fast drop below 1.5 V as a limit of the monitor.

11.4 Release after a VDDA dip
-----------------------------
With READY following VDDA, the model bench compares the release after a
VDDA dip to 2.5 V instead of a VREF dip. The transistors release 0.173,
0.231 and 0.108 us before the model at tt, ss_cold and ff_hot (5 to 7 % of
the blanking time measured after TEST falls), against 0.03 to 0.08 us on
the VREF dip, in the whole run at commit 13dd14a, where that run integrates
by Gear at a 20 ns limit (6.6). The trapezoidal runs at commit b545eaf read
0.21, 0.19 and 0.13 us. Neither showed the cause, and the difference stays
within the row's 0.3 us.

12 Bandgap and reference mode
=============================

The figures of this section come from block runs of ``bgr_dc`` and
``bgr_startup`` on the schematic (``signoff sim signoff/hacbor.toml BENCH
--corner C``, 16 mismatch samples a corner) and from a scratch operating
point bench at 25 C over 48 samples, on the trees named in each note.

12.1 Offset gain of the first cut
---------------------------------
The first bandgap (1 : 8 emitters, equal currents, a curvature branch, a
two-unit pair a side, NMOS loads W=4 L=20 without degeneration) read
VREF_INT from 0.969 to 1.033 V over 16 samples, with a sigma of about
15 mV, against 0.990 to 1.010 V. The amplifier's input-referred offset,
about 1 mV sigma in the R0 drop, reached VREF_INT about 14 times. Two
earlier sizings (a four-unit pair with W=0.7 loads, 0.947 to 1.019 V, and an
eight-unit pair with its wells on the tail, 0.982 to 1.019 V but a start-up
that waited some 20 us on the wells) were also tried. The offset was then
taken down in four steps, each read as the sigma of VREF_INT at tt over 16
or 48 samples.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change
     - Sigma of VREF_INT (mV)
   * - first cut
     - 14.8
   * - NMOS loads W=20 L=20 over 480 kOhm of degeneration
     - 7.8
   * - Q1 side at twice the current (VT ln 16), R0 and R2 retuned
     - 6.0
   * - four-unit pair a side
     - 4.4
   * - eight-unit pair a side
     - 4.4 (48 samples)
   * - mirror units doubled over 40 wide units of degeneration (w=1.41)
     - 3.6 (48 samples)

The last step mattered because the VREF_INT branch copies the B branch, so
their current ratio goes straight into VREF_INT. An eight-unit pair a side
took the R0-drop sigma from 0.37 to 0.32 mV but left VREF_INT's sigma where
it was until the mirror was mended. With the eight-unit pair the remaining
terms are the pair (about 0.19 mV), the mirror ratio and R2.

12.2 Curvature and level
------------------------
With the 2 : 1 currents the curvature branch was retuned. R0 of four
strings of 47, 47, 47 and 46 units and R3 of 18 units put the drift at
-2.21, -2.25 and -2.24 mV (tt, ss_cold, ff_hot, nominal sample) against
2.5 mV. Over the samples the drift reaches -4.7 mV, because the mirror and
resistor mismatch also tilts the PTAT share, so the plan's per-sample drift
is printed as a stretch row. R2 was set for the mean of 48 samples, not for
the nominal sample, which sits about 1.5 mV below that mean.

12.3 Source resistance and the pad reading
------------------------------------------
The 8 uA budget holds five mirror branches near 0.73 uA each, so R2 is about
1.36 MOhm and not the 450 kOhm of the plan. A 1 GOhm meter on PAD then reads
VREF_INT about 1.4 mV low, against the 1 mV of the pad-reading row. A second
VREF_INT branch with R2 halved (attempt) brought the source to 680 kOhm and
the current to 7.7 uA, but R2 of 34 units widened VREF_INT's sigma to
5.0 mV, over its window at every corner, so it was undone. The pad reading
stays a characterisation figure, and its row is listed in signoff/pending.

12.4 Start-up
-------------
The first start-up injected a bias copy into A. That current reached R0
through the curvature resistors, so the R0 detector read OK with the mirror
off, and with 1 to 2 pF on the mirror gate the core relaxed between 0.2 and
2.3 V. Six 30 um MIM units on the gate stopped it, but the OTA's 0.75 uA then
slewed the gate for 30 to 50 us. The start-up now sinks current from the
mirror gate while BGR_OK is low, so it injects nothing into the core. A VDDA
ramp still coupled into A and B through the pair's wells, about 8 pF on
VDDA, and made an R0 drop of 0.22 V with the mirror off, so BGR_OK also
needs a plain copy on the mirror gate to outrun an eighth of a bias unit.
The gate capacitor is two units in series with 28 resistor units, whose zero
sits on the pole of the amplifier's input nodes. Sweeps of the zero (14 to
56 units), the capacitor (2 to 4 units) and the sink (W=0.42 L=20 to W=1
L=2) left the settling after a 10 us ramp between 13 and 46 us at tt. The
kept values settle 14.7 to 24.2 us after VDDA reaches 3.0 V at tt, 19.5 to
24.2 us at ss_cold and 12.8 to 21.5 us at ff_hot, against 15 us, and the
locked 10 us core-rail ramp releases at 9.59, 9.67 and 9.51 us (limit 11),
because RST_N waits on BGR_OK and on the VDDA monitor, which reads VDDA as
low while VREF_INT overshoots.

12.5 VREF_INT during a VDDA ramp
--------------------------------
On a 1 ms VDDA ramp (3.3 V/ms) VREF_INT sits about 20 mV low until the ramp
ends, then settles to its value. The pair's wells and the gate capacitor
take C dV/dt from VDDA, and the amplifier's offset needed to carry it is
amplified like any other. The 1 ms and dip rows, which ask for VREF_INT
within 1 % while VDDA still moves, therefore read the ramp's end and are
listed. The VDDA monitor compares with VREF_INT, so on such a ramp its trips
move down by about 2 %, 2.74 instead of 2.80 V.

12.6 Monitor on the bandgap in the default mode
-----------------------------------------------
With the VDDA monitor on VREF_INT and BGR_OK in READY in both modes, the
default mode's ``psrr`` bench lost its release at tt: 300 mV pp at 1 MHz on
VDDA moved VREF_INT far enough to drop READY, and RST_N stayed low. A review
of the mode also found READY high at a VDDA of 1.6 to 2.0 V, where VREF_INT
follows VDDA while BGR_OK is high. hacbor_out now passes VREF to the monitor
with REF_SEL low and VREF_INT with it high, and READY takes BGR_OK only with
REF_SEL high. ``psrr`` then read 0.083 mV, ``vmon_core`` and ``vdda_dip``
met every row at tt. A first version of the new READY gate paired the wrong
terms in its PMOS network, so a low BGR_OK pulled READY low with REF_SEL
low; the PMOS pairs are now (REF_SEL, BGR_OK) and (REF_SEL_N, VREF_OK).

12.7 Comparator search on the transistors
-----------------------------------------
``trim_int`` first read RST_N 10 to 15 us after VCORE reached the test
level, and failed in 2 of 16 samples at tt, where a trial code's threshold
lay within about a millivolt of the level and RST_N still read 0.86 and
1.91 V. It now reads RST_N 30 to 35 us after the level, at a tester's input
levels of 0.3 and 0.7 of VDDA, and one session a sample searches once at
27 C and reads the threshold at -40, 27 and 125 C. Over 16 samples at tt
(the bench of commit 9424769 on the design of 0b0bb9b) the chosen codes are 6 to
11, and the largest error reads -10.7 to -3.1 mV against 12 mV, mostly at
-40 C. A run takes about 110 CPU seconds.

12.8 Power-up step of the 1 ms ramp
-----------------------------------
``ramp_slow_int`` read RST_N at 1.35 V below a VCORE of 1.5 V at tt once, in
its first microseconds, with the bench's 500 ns step, and 5 mV when the
same run was repeated with more nodes saved. ``ramp_slow`` now puts
breakpoints through the first 40 us, where READY rises. With breakpoints
2.5 ns apart it read 5.2, 6.4 and 3.7 mV at tt, ss_cold and ff_hot with
REF_SEL high, at 320 to 340 CPU seconds a run on a loaded machine, over the
4 minute bound, so the committed bench places them 5 ns apart, which read
6.4 mV at ss_cold in 160 CPU seconds.

12.9 Model's VREF_INT at 27 C
-----------------------------
The whole run of commit 35fed2e read the model's internal-mode threshold
4.459 mV off the transistors at ss_cold (limit 3 mV), while tt gave
0.835 mV. ``bgr_dc`` printed the model's VREF_INT after its 27 C runs had
set the temperature, so the model took VREF_INT at 27 C for a -40 C corner.
The bench now reads it first, at the corner's own temperature, and
``model`` at ss_cold then read 0.786 mV.

12.10 Rework for the review's F1 to F3
--------------------------------------
Notes 12.10 to 12.15 describe a rework of the bandgap that was not kept
(12.16). Its netlist writer and netlist are in the history at commit 5d79b79.
The pair's wells moved to the tail (F2). At ff_hot the tail then sat at
1.28 V against loads at 1.23 V, so the pair ran in triode and VREF_INT moved
by 9 mV. The tail now copies a core branch through an NMOS mirror (F3), and
the loads drop to 0.90 V there. A first copy used a single W=4 mirror device
against W=16 in the core, and the kit's width-dependent threshold left the
top mirror 0.26 V off the gate. Built from the same W=4 L=20 units as the
core, the top mirror sits within 40 mV of the gate at every corner.

A headroom sensor (a copy of the VREF_INT branch into a load 1.2 times R2)
was tried for F1 and never tripped, because falling VDDA does not take the
mirror out of saturation first. The OTA's output does: the mirror gate
falls with VDDA until the NMOS copies leave saturation at about 0.3 V. The
gate detector compares the gate with 0.42 of VREF_INT. In a DC sweep of
VDDA (nominal sample) BGR_OK falls at 2.39, 2.53 and 2.23 V at tt, ss_cold
and ff_hot, and VREF_INT leaves 1 % at 2.25, 2.36 and 2.14 V.

Every resistor string is now one device of the same total length with the
heads of its joints added back, and each mirror branch keeps four PMOS
units. The kit's mismatch goes as 1/sqrt(w l), so one long device draws the
spread of its units in series. VREF_INT at the nominal sample moved by
2 uV, and the bandgap went from about 960 devices to 136.

12.11 Wrong state in the DC temperature sweep
---------------------------------------------
After the rework ``bgr_dc`` read drifts of 352, 592 and 1220 mV in some
samples. Newton from the last temperature ran out of its 50 iterations,
ngspice fell back on a transient operating point, and the sweep went on
from a state 4 % low with A and B 0.3 mV apart. A rerun of one such sample
with reltol at 1e-5 still jumped, with 500 iterations a point it read the
operating point's value and a drift of -2.49 mV. The rework's bench
allowed 500 iterations and took about 57 CPU seconds a sample instead of 32.

12.12 Curvature after the rework
--------------------------------
With R3 at 18 units the drift read -2.56, -2.52 and -2.56 mV at the
nominal sample. R3 of 17.5 units reads -2.09, -2.05 and -2.09 mV (bench
``bgr_dc``, commit 8d688eb). The spread of VREF_INT at 27 C, by mismatch
group (scratch operating points, tt, 24 samples with only that group's
mismatch), is 2.9 mV from the OTA's NMOS loads, 2.4 mV from the pair,
1.5 mV from the core mirror, 1.1 mV from the top mirror, 1.0 mV from the
core resistors and 0.8 mV from the tail copy, 3.6 mV in all. Larger tail
mirror devices left the tail copy's share at 0.8 mV. Doubling the loads'
degeneration brought the total to 3.2 mV but one sample's operating point
came out at 1.71 V, so it was not kept.

12.13 Settling after a 10 us ramp
---------------------------------
After the rework VREF_INT settled 38 to 51 us after a 10 us VDDA ramp at
tt, against 15 us. The figures below come from scratch transients of the
bias and the bandgap at the nominal sample (VDDA to the corner's supply in
10 us, settled when BGR_OK is high and VREF_INT within 1 %), each a change
on top of the one before unless noted.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Change
     - tt (us)
     - ss_cold (us)
     - ff_hot (us)
   * - rework as in 12.10
     - 57
     - n/a
     - n/a
   * - tail pulled up during the start-up (W=1 L=2)
     - 34
     - 41
     - 39
   * - pair of four units (not kept, VREF_INT sigma 6.3 mV)
     - 42
     - 39
     - 27
   * - OTA loads pulled up during the start-up
     - 38
     - 37
     - 37
   * - tail copy over narrow units (a fourth of the RC)
     - 33
     - 56
     - 32
   * - one copy a side on twice the tail (not kept)
     - 46
     - 43
     - 40
   * - gate capacitor halved, zero 56 or 84 units (not kept)
     - 35 to 40
     - 32 to 34
     - 36
   * - BGR_OK held for a delay after the start-up, one 25 um MIM unit
     - 36
     - 57
     - 32

The traces show the cause. When the start-up lets go, the OTA's tail, its
loads and the top mirror are far from their levels, and the pair's eight
W=50 L=20 units a side hold tens of pF of channel charge, which a 0.73 uA
tail moves at a few hundredths of a volt a microsecond. Then the loop itself
settles with a time constant of about 6 us (a 20 nA step into the mirror
gate settles to 10 % in 6 to 7 us). The pair's area is what holds VREF_INT's
spread in its window (12.12), so the row stays listed.

12.14 Degeneration over an n-well
---------------------------------
The review of the rework (design review, section 9, B2) found that 300 mV pp
at 1 MHz on VDDA moved VREF_INT's mean by -12.6 mV at tt and -32 mV at
ss_cold. The degeneration resistors' capacitance to VSSA held the mirror's
sources still while VDDA moved, and the mirror rectified the ripple. With
the degeneration of every mirror branch, the tail copy and the zero
resistor over an n-well on VDDA the shift reads -0.6 and -1.1 mV (scratch
transient of the bias and the bandgap, nominal sample).

12.15 BGR_OK after the settling
-------------------------------
With BGR_OK up as soon as the start-up let go, ``ramp_fast_int`` at tt
released RST_N at a VCORE of 1.00 V and held it at 3.33 V before VCORE
reached 1.5 V, because the monitors compared with a VREF_INT still far
below its value (design review, section 9, B1). BGR_OK now waits for a
current from VBP (W=1 L=16) to charge two 27 um MIM units after the start-up
ends, and the start-up's own signal empties them at once. In scratch
transients at the nominal sample BGR_OK rises 53, 90 and 37 us after a 10 us
ramp begins at tt, ss_cold and ff_hot, with VREF_INT at 0.998, 0.999 and
0.994 V. On a 1 ms ramp the start-up ends below 2 V, so the delay has run
out before the gate detector lets BGR_OK rise at 2.41, 2.53 and 2.24 V. The
benches that measure a threshold, a response or a trim with REF_SEL high
(``thr_int``, ``trim_int``, ``resp_int``, ``psrr_int``, ``ripple_int`` and
the model's internal run) start the core rail's stimulus 100 us later, and
``ripple`` fails unless RST_N was released before its ripple, so that a
reset held throughout can never read as no assertion. ``ramp_fast_int``
keeps its timing, so its rows read the start-up as it is.

12.16 Rework not kept
---------------------
The rework of 12.10 to 12.15 met the 1 ms, dip, start-up-off and monitor
margin rows over 16 samples a corner (settled by 2.39 to 2.54 V, monitor
margin 21.7 to 44.6 mV), where the committed bandgap misses them. It was
not kept, because BGR_OK, once it waits for the settling, rises 25 to 96 us
after a 10 us VDDA ramp begins, and the core then fails rows that the
committed bandgap meets. With that delay ``ramp_fast_int`` found no release
within its run at tt and ss_cold and released at 17.6 us at ff_hot (limit
11 us), ``ramp_slow_int`` lost its release at ss_cold, and ``testmode``
with REF_SEL high gave no value at every corner. The benches that measure
a threshold with REF_SEL high needed 100 us more before their ramps, which
took ``psrr_int`` to 4.0 CPU minutes a corner and ``model`` to 5 minutes on
a loaded machine. VREF_INT at 27 C also read 0.98896 to 1.0105 V over 48
samples, two outside its window. The figures come from ``signoff sim`` runs
of the rework's tree at commit 5d79b79 and the one after it. The rows stay listed against the
committed bandgap, whose start-up must first settle within its 15 us.
