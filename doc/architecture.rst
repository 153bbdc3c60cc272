=================================
HACBOR architecture as built
=================================

This is the plan of the monitor as it stands in ``cells/``. It follows the
HACBOR architecture document, and section 8 lists where the built circuit
departs from it.

1 Design
========

HACBOR holds RST_N (on VDDA, 3.0 to 3.6 V) low while the core rail VCORE is
below 1.620 V and releases it once VCORE passes the falling threshold plus
the hysteresis. A res_high_po divider on VCORE is compared with the external
1.000 V reference VREF by a two-stage amplifier used open loop. In test mode
the amplifier is closed as a unity follower that drives the divider tap onto
PAD (5 pF), its Miller capacitor and nulling resistor switched in by FOLLOW.

2 Pins of hacbor_core
=====================

The analog top has the pins below. TEST, FOLLOW, FORCE and TRIM[3:0] are
core-rail logic levels.

============  =============  ==========================================
Pin           Domain         Function
============  =============  ==========================================
VDDA          3.0 to 3.6 V   analog rail
VSSA          0 V            ground and substrate
VCORE         0 to 2.0 V     monitored rail, divider and trim switches
VREF          1.000 V        external reference, 10 kOhm source
TEST          VCORE          holds the latch, enables FORCE on HYST
FOLLOW        VCORE          closes the follower loop and the compensation
FORCE         VCORE          forced trip
TRIM[3:0]     VCORE          trim code, 1000b untrimmed
PAD           analog         follower output, high impedance otherwise
RST_N         VDDA           reset, active low, push-pull into 1 pF
TM_RST_N      VCORE          controller reset, low unless READY and no trip
REF_SEL       VDDA           static strap, high selects VREF_INT
REFOUT        VCORE          places VREF_INT on PAD while TEST is set
============  =============  ==========================================

3 Blocks
========

The blocks and their currents at tt in normal mode are given below.

==============  ==========================================================  ==========
Block           Function                                                    I(VDDA)
==============  ==========================================================  ==========
hacbor_bias     beta-multiplier, K = 4, Sooch PMOS mirrors, start-up        4.3 uA
                switches on VBP and VBPC, BIAS_OK at about 0.4 of the
                final current (falls at 0.12)
hacbor_amp      PMOS pair 20/2, 8 uA cascoded tail, NMOS mirror W=8 L=4,    7.7 uA
                16 uA second stage, Cc 1.5 pF with Rz 29.4 kOhm through     (24 uA
                an nfet switch closed by FOLLOW                             tripped)
hacbor_divider  unit res_high_po string, 4-bit trim at the top of Rt,       VCORE
                hysteresis segment at the bottom of Rb, 2 pF tap filter     4.5 uA
hacbor_hyst     nfet that shorts the hysteresis segment while HYST high     0
hacbor_tsw      TG1 VREF to INN, TG2 OUT to INN, TG3 OUT to PAD, TG4        0
                VREF_INT to INN, TG5 VREF_INT to PAD
hacbor_ls       nfet input against an always-on PMOS, then inverters        0 (2.9 uA
                                                                            when high)
hacbor_out      buffer, hold latch, blanking timer, VREF_OK, READY,         1.2 uA
                RST_N driver, HYST, TM_RST_N shifter
hacbor_vmon     56-unit res_high_po string on VDDA, PMOS-pair comparator    1.35 uA
                against VREF_INT, current sensor, hysteresis unit shorted
                while VDDA_OK is low
hacbor_bgr      current-mode bandgap on the vertical PNP, 1 : 8 emitters,   6.6 uA
                2 : 1 currents, curvature branch, BGR_OK from the R0 drop
                and a mirror sensor, start-up sink on the mirror gate
==============  ==========================================================  ==========

The bias is a beta-multiplier. Four NMOS units (W=1 L=4) over R = 118 kOhm
of res_high_po (four units of w=0.69 l=62) face one diode unit, which sets
about 1 uA. Its PMOS mirrors are a Sooch stack: the reference branch runs
from the unit source (W=4 L=4, gate VBP) through the cascode (W=4 L=1, gate
VBPC) to VBP, then through 3R of the same resistor to VBPC, where the K = 4
devices draw the current. The drop of 3R is three times the degeneration
voltage (0.24 to 0.56 V over the corners), which keeps the unit source above
VDSAT and the cascode in saturation. The output branch copies the current into
the NMOS diode, and every other copy (amplifier tail and load, blanking
source, VREF_OK comparator) is the same unit source under the same cascode or
alone. While the detector reads no current, two minimum nfets pull VBP and
VBPC low, so the zero-current state cannot hold. BIAS_OK rises at about 0.4
of the final current.

4 Threshold, trim and hysteresis
================================

The unit resistor is res_high_po w=0.69 l=6.3 (about 3.48 kOhm). At code
1000b Rt is 44 units and Rb 71 units, of which the bottom 3.5 units form the
hysteresis segment, so the falling trip is VREF (1 + 44/71) = 1.620 V and the
rising trip with the segment shorted is VREF (1 + 44/67.5) = 1.652 V. One
LSB is half a unit, about 6.9 mV at the rail, and the codes span 1.566 to
1.669 V. The trim segments (4, 2, 1 and 0.5 units) sit at the top of Rt,
each shorted by a pfet_01v8 while its bit is low. The switch widths are
weighted so that each on-resistance is proportional to its segment, which
makes the switch resistance linear in the code and every step equal. The
segments and switches are given below.

=====  =========  ===========  ==================
Bit    Segment    Weight       pfet_01v8 switch
=====  =========  ===========  ==================
3      4 units    8 LSB        W=9 L=0.15
2      2 units    4 LSB        W=18 L=0.15
1      1 unit     2 LSB        W=36 L=0.15
0      0.5 unit   1 LSB        W=72 L=0.15
=====  =========  ===========  ==================

5 Output stage and test mode
============================

The amplifier output drives a VDDA inverter, so trip = NOT CMP. The hold
latch is a pair of cross-coupled NAND gates, with

- q = NAND(set_n, q_b, READY), so a low READY forces the tripped state
- q_b = NAND(clear_n, q)

where set_n and clear_n gate the trip onto the latch while the enable is
high. The enable is NOR(done_n, timer_reset), with timer_reset = TEST OR NOT
READY. The blanking timer charges a 2.1 pF MIM from one bias unit with its
cascode and trips an inverter near VDDA/2, 2.9 us after timer_reset ends at
tt and 1.6 to 4.8 us over the corners (model bench, whole run at commit
06af55f), so the latch opens only a full blanking delay after TEST falls or READY
rises.

READY = BIAS_OK AND VREF_OK AND VDDA_OK, where VDDA_OK comes from the VDDA
monitor of section 6. VREF_OK compares VREF in a PMOS-input
comparator with a level made without VDDA: 0.70 of a weak-inversion NMOS
diode voltage plus a PTAT current into a res_high_po network (14 and 33
units). The PTAT current comes from a weak-inversion beta-multiplier with
K = 8 inside hacbor_out, whose start-up branch is fed from VBP, and VREF_OK is
held low while that branch is active. The trip reads 0.89 to 0.91 V on a
1 mV/us VREF ramp at every corner and crossing with VDDA at 3.0 and 3.6 V.

The outputs follow the logic below.

=========  ============================================================
Signal     Logic
=========  ============================================================
RST_N      NOT (q OR FORCE OR NOT READY)
HYST       q OR (FORCE AND TEST) OR NOT READY
TM_RST_N   READY AND NOT q, through a non-inverting shifter to VCORE
=========  ============================================================

The TM_RST_N shifter pulls a VCORE node down through a thick-oxide nfet
whose gate is the VDDA-level tm_ok, against a PMOS pull-up gated by the
same signal, and a VCORE inverter drives TM_RST_N. With VDDA absent the
nfet is off, the pull-up is on and TM_RST_N is low.

6 VDDA monitor
==============

hacbor_vmon holds READY low while VDDA is below about 2.8 V, so that the
amplifier, the latch and the RST_N driver never run below their range with
RST_N released. Its pins are given below.

=========  =======  ==============================================
Pin        Domain   Function
=========  =======  ==============================================
VDDA       supply   string top and comparator supply
VSSA       ground   string bottom
VREF       1.000 V  reference, shared with the amplifier and VREF_OK
VBP        bias     PMOS gate of the bias unit
VDDA_OK    VDDA     high while VDDA is above the trip
=========  =======  ==============================================

A string of 56 res_high_po units (w=0.35 l=62, about 63 kOhm each at tt)
divides VDDA, with the tap 20 units above VSSA. It draws 0.94 uA at 3.3 V
and tt. The comparator trips when the tap crosses VREF, which puts the
falling trip at 56/20 VREF = 2.80 V. While VDDA_OK is low an nfet shorts the
bottom unit, so the rising trip is 55/19 VREF = 2.895 V, and the hysteresis
is about 95 mV less the share of the switch resistance. Every ratio is a
count of units, so the trips follow VREF alone, and a VREF below 1.000 V
lowers both in proportion. On a 0.5 mV/us VDDA ramp over 16 mismatch samples
at each corner of the lock, the falling trip spans 2.781 to 2.806 V, the
rising trip 2.880 to 2.905 V and the hysteresis 95.6 to 100.4 mV, of which a
few mV is the ramp's lag on each trip.

The comparator is built like the VREF_OK comparator. A PMOS pair of W=16 L=8
in its own n-well on the tail is fed from VBP by a W=1 L=8 tail, and an NMOS
mirror load drives an NMOS second stage with a VBP load. A PMOS pair suits
the 1.0 V input, which leaves the tail about 0.4 V at VDDA = 2.70 V, ss and
-40 C. The offset sigma of the pair is about 2 mV at the tap, or 6 mV at
VDDA. Without the string the monitor draws 0.41 uA at tt and 0.60 uA at ff,
125 C and 3.6 V, where the string adds 1.10 uA.

VDDA_OK is NOR(second, idle), where the second-stage output is high while
the tap is below VREF. The node idle is pulled up by a source of about a
fifth of the tail current and pulled down by a double copy of the mirror
diode current, which is at least half the tail current in either decision.
When the bias runs but the pair carries no current (VDDA too low for the
pair), idle rises and VDDA_OK falls, whatever charge the first stage holds.
As VDDA falls, the VREF half of the pair loses its current first because
VREF lies above the tap, so the comparator reads not OK before the sensor
takes over. The bias starts below a VDDA of 1.1 V and keeps running below
the trip. While it has not started, no device pulls second or idle, and
capacitors of about 35 fF from each to VDDA start both nodes at VDDA, while
BIAS_OK holds READY low. A drop of VDDA from 3.3 V straight to 1.0 V in 100
ns at ss and -40 C leaves VDDA_OK where it was, because no thick-oxide
device conducts there, so the drop row takes VDDA to 1.5 V, and the slow
decays reach 1.0 V with VDDA_OK low at every corner.

7 On-chip reference mode
========================

hacbor_bgr makes VREF_INT = 1.000 V on chip, and REF_SEL selects the
reference of the amplifier and of the VDDA monitor. With REF_SEL low (the
default, and every locked row) INN takes VREF through TG1 and the monitor
compares its tap with VREF, as before. With REF_SEL high TG1 opens, TG4
connects VREF_INT to INN, the monitor takes VREF_INT, VREF_OK is ignored and
the VREF pin may be tied to VSSA. READY is BIAS_OK AND VDDA_OK AND (REF_SEL
? BGR_OK : VREF_OK), one complex gate in hacbor_out, which also makes the
TG1 and TG4 selects from FOLLOW and REF_SEL and holds the monitor's
reference switches.

The plan put the monitor on VREF_INT and BGR_OK in READY in both modes. Its
review (design review, section 8, F1 and F2) showed that VREF_INT follows
VDDA below about 2 V while BGR_OK is high, so READY rose at a VDDA of 1.6
to 2.0 V, and that the bandgap's poor rejection of VDDA steps and ripple
(the pair's wells on VDDA) reached RST_N, in the default mode too. The
default mode therefore keeps the external reference, and those faults stay
open for the on-chip mode.

The bandgap is current-mode, so VREF_INT = R2 (VEB/R1 + VT ln 16 / R0)
directly. Q1 is one unit PNP in the centre of a 3 x 3 array whose other
eight units form Q8. The Q1 side runs twice the current of the Q8 side (two
mirror branches, R1 and R3 halved), which raises the PTAT voltage across R0
from VT ln 8 to VT ln 16 and lowers the gain from the amplifier's offset to
VREF_INT from about 14 to 11. A fourth branch into a tenth PNP, with R3 from
each input node, adds a VT ln T current that takes out most of the VEB
curvature. Every resistor is a unit of res_high_po (w=0.69 l=40), so every
ratio is a count of units. The mirror branches are four W=4 L=20 PMOS units
over 40 wide units of source degeneration (w=1.41 l=82), which holds their
current ratio to about 0.1 %.

The amplifier is a symmetric OTA on a tail of 0.75 uA from VBP. Its PMOS
pair is eight W=50 L=20 units a side with the wells on VDDA, the NMOS loads
are W=20 L=20 over 480 kOhm of degeneration, and the top mirror copies a
core branch, so the OTA's output sits where the mirror gate needs it. The
mirror gate carries 3.6 pF to VDDA through 550 kOhm, whose zero sits on the
pole of the amplifier's input nodes.

BGR_OK needs two conditions. A small PMOS pair compares B (two units) with
E8 (one unit), so it reads the drop across R0 against about half of its
final value. A plain PMOS copy on the mirror gate must also outrun an eighth
of a bias unit, because a VDDA ramp couples into B through the pair's wells
and makes an R0 drop while the mirror is still off. While BGR_OK is low a
W=1 L=2 nfet sinks current from the mirror gate. That raises every branch
and leaves A above B, the sense in which the amplifier also pulls, and it
injects nothing into the core, so the R0 drop that ends the start-up is made
by the mirror's own current.

TG1 is lengthened to L=2, so that its leakage into INN with the VREF pin at
VSSA stays below 0.06 mV at the rail at ff and 125 C. TG2 (L=0.5) leaks about
0.5 nA into INN while the comparator output sits at VDDA, which moves
VREF_INT by about 0.6 mV, and is not yet lengthened. TG5 places VREF_INT on PAD
when the controller's REFOUT is set. REFOUT is set by word 81h (TEST with
CODE bit 0 and OVERRIDE clear), taken only while TEST is already set and
never with FOLLOW, and cleared by any word without it, so the live
reference is never loaded in normal mode. VREF_INT's source resistance is
about R2 (1.36 MOhm), so the internal mode is trimmed by the comparator
itself: an override code is entered with TEST low at VCORE = 1.8 V, VCORE
is lowered to 1.62345 V (half a step above 1.620 V), and RST_N is read. The
highest code that does not trip is chosen by successive approximation over
the four bits, with a key after each trip.

The real-number model takes REF_SEL, REFOUT and VREF_INT, and reads
VREF_INT at the corner's temperature from the bandgap's block bench.

8 Changes from the plan
=======================

The built circuit departs from the HACBOR architecture document as follows.

- The hold latch is forced to the tripped state and the blanking timer held
  in reset while READY is low, so the latch has a defined state at VDDA
  power-up.
- VREF_OK trips between 0.80 and 0.95 V instead of about 0.7 V, so a late
  VREF cannot release reset while the tap lies above it. Its level comes
  from a PTAT loop of its own and a diode, not from VDDA, and hacbor_out
  takes VBN for the loop's cascode.
- The TM_RST_N pull-up is gated by tm_ok instead of always on, because an
  always-on pull-up weak enough for the current budget lagged a 10 us core
  ramp with VDDA absent.
- The trim switch on-resistances are weighted like their segments instead
  of equal.
- The Sooch stack makes its cascode gate VBPC in the reference branch, 3R
  (twelve units of the degeneration resistor) below VBP, where the plan left
  the element open. A triode PMOS there does not hold its drop at 3.0 V and
  ss, -40 C.
- The PMOS unit of the bias, the tail, the second-stage load, the blanking
  source and the VREF_OK comparator is W=4 L=4 with a W=4 L=1 cascode, so
  that every mirror and cascode device keeps 100 mV above VDSAT at the
  corners and the crossings.
- A minimum pfet ties the compensation network to OUT while FOLLOW is low.
- The controller's FORCE output is the port ``force_trip`` and the model's is
  the escaped ``\force``, because ``force`` is a Verilog keyword.
- The model trips when the tap plus the offset lies below VREF, and the
  follower reads the tap plus the same offset, so one measured offset serves
  both.
- The tap filter Cf is four MIM units of 15.5 x 15.5 um in the schematic
  and the layout, because the kit's generator draws at most 30 x 30 um a
  unit. The four units hold 1.2 % more than one 31 um plate.
- The VDDA monitor takes VREF_INT and BGR_OK joins READY only with REF_SEL
  high, because of review findings F1 and F2 (design review, section 8).
- The bandgap's Q1 side runs twice the current of the Q8 side, so the PTAT
  voltage is VT ln 16, to lower the offset gain. Its start-up sinks current
  from the mirror gate instead of injecting into A, because an injection
  into A reached R0 through the curvature resistors and read as a settled
  core.
- The controller arms only when at least sixteen key bits have arrived since
  the last TM_RST_N reset, arm or exit and the window holds 5A69h, so the
  window cleared by a reset cannot supply the key's leading 0.

9 Chip-level views
==================

The SystemVerilog top ``hacbor`` (model/hacbor.sv) joins hacbor_tmctl and
the real-number model hacbor_model with the pins of section 2, for chip
simulations. The model drives TM_RST_N low from time zero, where the
controller's asynchronous flops would see no edge, so the top passes
TM_RST_N through a 2 ns delay that stands for the VCORE shifter.

The model's readiness levels come from block runs at the same corner, not
from defaults: the VREF_OK trip, the monitor's falling and rising VDDA trips
from its own block bench (``vmon_trip``) on the corner's netlist, and the
blanking time after TEST falls. The model holds VDDA_OK between the two
trips. As in the transistors, a low READY holds the model's latch tripped
and its blanking timer in reset, so RST_N is released one blanking time
after READY returns. The model bench compares that release with the
transistors' after a VDDA dip to 2.5 V.

The d_cosim bench ``testmode`` runs hacbor_tmctl in Icarus against
hacbor_core on transistors. The controller's outputs reach the core through
bridges at the VCORE level, each with a 1 kOhm output resistance and a real
edge, standing for the standard cells' drive.
