# HACBOR brown-out and power-on reset

HACBOR is a brown-out and power-on reset for the 1.8 V core rail (VCORE) of a
SKY130 chip. It runs from the 3.3 V analog rail (VDDA) and holds RST_N low
while VCORE is below 1.620 V, with about 32 mV of hysteresis. A trimmed
res_high_po divider on VCORE is compared with an external 1.000 V reference
by a two-stage amplifier used open loop. In test mode the same amplifier is
closed as a unity follower that drives the divider tap onto a pad, so a
production tester can choose the trim code from follower readings. The
Miller capacitor and its nulling resistor, Rz = (CL + Cc)/(Cc gm2), are
switched in only in follower mode, so the comparator stays fast. A VDDA
monitor, a res_high_po string on VDDA compared with the same reference,
holds RST_N low while VDDA is below about 2.80 V and releases it above
about 2.89 V.

```
 VCORE ──┬──────────────────────────────────────────┐
         │ hacbor_divider (Rt with TRIM[3:0] at top) │        TEST FOLLOW FORCE
         ├── tap ─┬─ Cf                              │            │
         │ Rb     │                                  │       hacbor_ls x3
   hacbor_hyst ◄──┼──── HYST ─────────┐              │            │
         │        ▼ INP               │     VREF ─TG1─┐ hacbor_tsw
        VSSA   hacbor_amp ◄─ INN ◄────┼───────────────┴─TG2─┐
               (Cc, Rz on FOLLOW) CMP ┼─────────────────────┴─TG3── PAD
               hacbor_bias ─ BIAS_OK  │
               hacbor_vmon ─ VDDA_OK  │
                     ▼                │
               hacbor_out ──── HYST ──┘ ── RST_N (VDDA), TM_RST_N (VCORE)
```

## 1 Results

The table below gives every row of the specification and its figure at each
corner, from the whole `signoff run signoff/hacbor.toml` at commit 13dd14a,
which ends in SIGNOFF PASS (87 of 87 rows, 5 of 5 planted faults). The
amplifier, the bias, the hysteresis switch, the divider and the test
switches are drawn, and every row simulates their extracted netlists
(Magic, capacitance only). The level shifters, the output stage and the
VDDA monitor stay schematic transistors with junction areas and estimated
wire loads. signoff prints such rows as "met on the schematic", because the
run holds schematic blocks too. The trimmed rows hold 16 mismatch samples at
each of -40, 27 and 125 C, and the untrimmed row 16 samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Falling threshold before trim (V) | 1.575 to 1.665 | 1.6126 to 1.6293 | 1.6127 to 1.6298 | 1.6122 to 1.6285 |
| Falling threshold after trim (mV) | -12 to 12 (stretch -6 to 6) | -2.51 to 3.32 | | |
| Hysteresis (mV) | 20 to 45 | 32.2 | 32.3 | 31.8 |
| Response, 1.70 to 1.55 V step (us) | at most 1.5 | 0.325 | 0.385 | 0.266 |
| Assertions under 100 MHz ripple at 1.68 V | 0 | 0 | 0 | 0 |
| Threshold shift, 300 mV pp at 1 MHz on VDDA (mV) | -5 to 5 | 0.103 | | |
| Follower phase margin into 5 pF (deg) | at least 55 | 81.6 | 87.0 | 76.6 |
| Bias settling after a 10 us VDDA ramp (us) | at most 20 | 13.01 | 14.92 | 11.33 |
| Release level, 1 ms ramp (V) | 1.595 to 1.710 | 1.655 | | |
| Highest RST_N below 1.5 V, 1 ms ramp (V) | at most 0.3 | 0.003 | | |
| Release time, 10 us ramp (us) | at most 11 | 9.63 | 9.72 | 9.55 |
| Release level, 10 us ramp (V) | at least 1.595 | 1.734 | 1.749 | 1.718 |
| Highest RST_N below 1.5 V, 10 us ramp (V) | at most 0.3 | 0.005 | 0.006 | 0.004 |
| VDDA current, normal mode (uA) | at most 60 | 20.7 (13.8 without the bandgap, 6.94 for the bandgap at 0b0bb9b) | | |
| VCORE current, normal mode (uA) | at most 6 | 4.48 | | |
| Model minus transistors, falling threshold, worst of codes 0000b, 1000b, 1111b (mV) | -3 to 3 | 0.292 | 0.249 | 0.221 |
| Controller bench failures, RTL and gates (803,800 checks) | 0 | 0 | | |
| Unknown controller outputs after reset in Icarus | 0 | 0 | | |
| Worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 23.12 | | |
| Worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.181 | | |
| Routing violations after detailed routing | 0 | 0 | | |

The project adds rows of its own, from the same run. Those of the VDDA
monitor, the test mode, the model and the readiness loop are given below;
the others (the trim steps, the bias and amplifier currents against a 100 mV
drop of VDDA, the VREF_OK trip at both ends of VDDA, 0.899 to 0.905 V, the
VDDA dips and decays, and the design-review cases) are listed with their
figures in doc/design_review.rst. The monitor's trips hold 16 mismatch
samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VDDA falling trip, 0.5 mV/us (V) | 2.70 to 2.90 | 2.7824 to 2.8053 | 2.7813 to 2.8052 | 2.7834 to 2.8057 |
| VDDA rising trip, 0.5 mV/us (V) | at most 2.95 | 2.8800 to 2.9048 | 2.8797 to 2.9055 | 2.8795 to 2.9037 |
| VDDA monitor hysteresis (mV) | 30 to 150 | 96.9 to 99.5 | 97.6 to 100.4 | 95.6 to 98.0 |
| Monitor current from VDDA (uA) | at most 3 | 1.35 | 1.11 | 1.69 |
| Monitor current without its string (uA) | at most 1.5 | 0.41 | 0.31 | 0.60 |
| Highest RST_N, VDDA falling at 3.3 V/ms from the trip to 1.0 V, VCORE 1.8 V (V) | at most 0.3 | 2e-6 | 2e-6 | 4e-6 |
| Reset assertion, VDDA step from 3.3 to 2.5 V in 10 ns (us) | at most 2 | 0.788 | 1.007 | 0.612 |
| Lowest RST_N, 300 mV pp at 1 MHz on VDDA around 3.15 V (V) | at least 2.7 | 3.000 | 3.000 | 3.000 |
| TM_RST_N after READY falls in a VDDA dip (ns) | at most 50 | 1.57 | 1.84 | 1.41 |
| PAD at code 1000b set by the controller in d_cosim, VCORE 1.620 V (V) | 0.975 to 1.025 | 0.99923 | 0.99920 | 0.99946 |
| PAD at code 0111b set by the controller, VCORE 1.620 V (V) | 0.979 to 1.029 | 1.0035 | 1.0035 | 1.0037 |
| PAD at code 0111b minus code 1000b, through the controller, nominal die (mV) | 4.0 to 4.65 | 4.293 | 4.313 | 4.262 |
| Reset assertion after word 00h with TM_CLK stopped (us) | at most 1.5 | 0.327 | 0.392 | 0.262 |
| Controller outputs unknown before the key, d_cosim | 0 | 0 | 0 | 0 |
| Model minus transistors, release after READY returns from a VDDA dip (us) | -0.3 to 0.3 | 0.173 | 0.231 | 0.108 |
| Readiness-loop settling after a 10 us VDDA ramp (us) | at most 20 | 9.37 | 11.97 | 6.83 |
| Readiness-loop settling after a 1 ms VDDA ramp (us) | at most 20 | 0 | 0 | 0 |
| Readiness-loop current (nA) | 100 to 500 | 199.8 | 145.7 | 276.0 |
| Start-up kick current after settling, 10 us ramp (nA) | at most 1 | 8e-7 | 7e-11 | 0.0017 |
| Keys that arm in the constrained-random stream (100,000 cycles) | at least 100 | 1250 | | |
| Damaged keys that leave the controller idle | at least 100 | 2016 | | |

`make model-sweep` after the same run trims 10,000 dies drawn on the model:
none lies outside -6 to 6 mV at -40, 27 or 125 C, the worst reads -4.62 mV,
and the mean plus three standard deviations reaches 6.38 mV (the method is
note 9.6 of doc/design_notes.rst). doc/datasheet.rst gives these figures as
a vendor's datasheet, with minimum, typical and maximum, and its curves in
doc/ come from the same run and sweep.

The drawn blocks are given below, each signed off alone by its own
configuration, at commit 8156879, whose layout scripts and schematics are
those of 13dd14a. The ring and wire procedures of the block scripts have
since moved into layout/hacbor_layout.tcl, and a per-layer XOR in KLayout
of the five GDS files before and after reads no difference. The row of each is met at every corner, with the
schematic figure from `signoff sim CONFIG BENCH --schematic`: at commit
de07175 for the first three, on the divider's schematic of today for the
divider, and from the crossings run at commit ba6f17d (doc/design_notes.rst,
section 7) for the test switches.

| Block | Area (um2) | Wiring (fF) | Row | Schematic | Extracted |
|---|---|---|---|---|---|
| hacbor_amp | 5115 | 504 | follower phase margin (deg), worst at ff_hot | 77.4 | 76.6 |
| hacbor_bias | 8329 | 376 | start-up settling (us), worst at ss_cold | 13.99 | 14.79 |
| hacbor_hyst | 34 | 3.1 | hysteresis with the divider (mV), worst at ff_hot | 31.4 | 31.4 |
| hacbor_divider | 5444 | 389 | largest trim step at the rail (mV), worst at ss_cold | 6.967 | 6.966 |
| hacbor_tsw | 170 | 26 | largest TG3 on-resistance over 0.8 to 1.3 V (ohm), worst at ss_cold | 499.9 | 502.2 |

The extracted divider keeps one device for each of its 123 unit resistors
and its two dummies, with no merged units, so each unit draws its own
mismatch. Over the 48 samples of the falling threshold the extracted
blocks give 1.6122 to 1.6298 V (sigma 5.1 to 5.3 mV by corner) against
1.6085 to 1.6312 V (sigma 4.9 to 5.2 mV) with the divider as its schematic,
and the trim steps read 6.80 to 6.97 mV on both. With the divider and the
test switches drawn, the response reads 0.325, 0.385 and 0.266 us (tt,
ss_cold, ff_hot) against 0.303, 0.363 and 0.243 us before, and the tap now
carries 102 fF of extracted wiring where the schematic had a 10 fF
estimate. Pictures of the drawn blocks are in doc/ (hacbor_amp_layout.png,
hacbor_bias_layout.png, hacbor_hyst_layout.png, hacbor_divider_layout.png,
hacbor_tsw_layout.png), made by `make plots` with scripts/render_layout.py.

### 1.1 On-chip reference mode

`hacbor_bgr` is a current-mode bandgap on the kit's vertical PNP that makes
VREF_INT = 1.000 V, and the strap REF_SEL selects it for the amplifier and
the VDDA monitor (doc/architecture.rst, section 7). With REF_SEL low, the
default of every locked row, the IP runs on the external VREF as before. The
figures below come from `signoff sim signoff/hacbor.toml BENCH` at commit
0b0bb9b on schematic transistors (bandgap, shifters, output stage and
monitor) with the drawn blocks extracted, over 16 mismatch samples a corner
where the row has them. The kit gives the PNP no mismatch, so the samples
vary the MOS and resistors only, and the corners carry the PNP's process
spread.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VREF_INT at 27 C, 16 samples (V) | 0.990 to 1.010 | 0.9926 to 1.0100 over the three corners | | |
| VREF_INT from -40 to 125 C, nominal sample (mV) | -2.5 to 2.5 | -2.21 | -2.25 | -2.24 |
| VREF_INT from VDDA 3.0 to 3.6 V (mV) | -2 to 2 | 0.018 | 0.042 | -0.021 |
| Bandgap current from VDDA (uA) | at most 8 | 6.94 | | |
| Settled after a 10 us VDDA ramp, 16 samples (us) | at most 15 | 10.9 to 23.5 over the three corners, unmet | | |
| Internal-mode falling threshold, 16 samples (V) | 1.597 to 1.650 | 1.5955 to 1.6311 | 1.5914 to 1.6300 | |
| Internal-mode response (us) | at most 1.5 | 0.286 to 0.411 over the three corners | | |
| Internal-mode 100 MHz ripple, assertions | 0 | 0 | 0 | 0 |
| Internal-mode 10 us core ramp, release (us) | at most 11 | 9.34 to 9.69 over the three corners | | |
| PAD minus VREF_INT after word 81h, 1 GOhm meter (mV) | -1 to 1 | -1.30 | | -1.37 |

The output noise of VREF_INT from `.noise` is an estimate: 383 uV rms from
0.1 Hz to 1 MHz at tt, mostly 1/f noise of the poly resistors. The rows not
met are listed in signoff/pending with their figures.

## 2 Use

The commands below cover the design. `make` draws the blocks it needs first,
so it runs on a fresh clone.

| Command | What it does |
|---|---|
| `make` | draws the blocks if needed, then the whole monitor at typical: the 1 ms and 10 us core-rail ramps, printing their figures |
| `make layout` | draws hacbor_amp, hacbor_bias, hacbor_hyst, hacbor_divider and hacbor_tsw into build/layout/ with Magic |
| `make test` | unit tests, `make layout`, the controller image for d_cosim, then `signoff run` whole on every configuration in signoff/, then the pending list |
| `make bench BENCH=testmode CORNER=ss_cold` | one bench at one corner; testmode runs hacbor_tmctl in d_cosim against the core |
| `make model-sweep` | after a whole run: 10,000 dies drawn on the model, trimmed at 27 C, their error at -40, 27 and 125 C into build/model_sweep/ |
| `make plots` | the datasheet curves in doc/ from the whole run and the sweep in build/, and the layout pictures from the drawn GDS |
| `make review` | the design-review benches at typical |
| `make margins` | VDS minus VDSAT of the bias mirrors, the tail and the blanking source at seven corners, on the schematic |
| `make crossings` | each block's shortest bench, the monitor's trip bench among them, at the locked corners and the four crossings |

`python3 benches/logic.py` runs the controller's benches in Icarus around the
SystemVerilog top `hacbor` (model/hacbor.sv), which joins hacbor_tmctl and
the real-number model hacbor_model with the pins of section 3 for chip
simulations, and `bash benches/flow.sh` takes the controller through the
stock OpenROAD flow into build/flow_work/. `make margins`, `make crossings`
and `make model-sweep` run outside CI, and their results are recorded in
doc/design_notes.rst.

The project needs these tools: `signoff`, the sign-off command of this
machine, ngspice 45 with libngspice, Magic, netgen and KLayout, Icarus
Verilog 13, Yosys with read_slang, OpenROAD with its flow scripts under
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and GNU
make. The layout
pictures need the klayout Python module of `$PYTHON_EXE`. `make plots` needs
matplotlib, which it installs with pip. `.ci/run` installs pytest and the
system packages it uses, checks the tools and the PDK, runs `make` as a new
user would, then runs `make test`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. `signoff/hacbor.toml` now ends in SIGNOFF OPEN:
every locked row is met, and `signoff/pending` lists the rows of the on-chip
reference mode and of the bandgap that are not met yet, each with its best
figure and reason, the late-VREF case with VDDA at 2.6 V, the amplifier's
tail cascode at ss, 125 C and 3.0 V with low resistance (three attempts in
doc/design_notes.rst, section 3.9), and the parts not built yet (the step
bound in the remaining latch-reading benches, the CI time, the reset
time-out).

## 3 Pins

The pins of the analog top `hacbor_core` are given below. TEST, FOLLOW, FORCE
and TRIM[3:0] come from the test-mode controller hacbor_tmctl, whose pins and
command words doc/datasheet.rst gives.

| Pin | Domain | Function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog rail |
| VSSA | 0 V | ground and substrate |
| VCORE | 0 to 2.0 V | monitored rail |
| VREF | 1.000 V | external reference, settled before VCORE passes 1.2 V |
| TEST, FOLLOW, FORCE | VCORE | test mode, follower, forced trip |
| TRIM[3:0] | VCORE | trim code, 1000b untrimmed, about 6.9 mV a step |
| PAD | analog | follower output in test mode, high impedance otherwise |
| RST_N | VDDA | reset, active low, push-pull into 1 pF |
| TM_RST_N | VCORE | controller reset, low unless READY and no trip |
| REF_SEL | VDDA | static strap, low takes VREF, high takes the on-chip VREF_INT |
| REFOUT | VCORE | from the controller (word 81h), places VREF_INT on PAD while TEST is set |

## 4 CPU time of the benches

The bandgap adds some 900 devices to every deck of the core, which makes
each core bench about 2.5 times slower than in the table below (thr at tt:
11 s with a stand-in reference against 28 s with hacbor_bgr, one run on a
loaded machine). The new benches of the on-chip mode take, a run, about
35 s (thr_int), 110 s (trim_int, one session a sample), 40 s (bgr_startup),
20 s (bgr_dc) and 160 s (ramp_slow_int at ss_cold, with its power-up step
bound). No whole run or clean-clone CI run was timed after the bandgap was
added, so CI's time at this commit is not known and is listed in
signoff/pending.

The time of each bench of signoff/hacbor.toml is given below, summed over the
corners and samples that a whole run gives it. It is the wall time of each
ngspice, Icarus or flow run, read from the times of its files in the whole
run at commit 13dd14a, where every run holds one thread. These wall times
are longer than the CPU time. They add up to about 43 minutes, and the
whole run took 46.3 CPU minutes and 9.2 minutes on 8 cores, with its five
planted faults (205 s). The whole `.ci/run` on a clean clone at commit
fa48126, with the drawing, the unit tests and all six configurations, took
46.2 CPU minutes and 10.0 minutes on 8 cores, and every configuration ended
in SIGNOFF PASS (87 of 87 rows and 5 of 5 faults in signoff/hacbor.toml).
Against commit b561087 the new benches are vmon_trip, vmon_core and
vdda_decay, whose decays came out of vdda_dip. Since commit 88dfe4d
ramp_fast, resp, supply and the review benches of the latch preset, TEST
and FORCE edges hold a 5 ns step. A run then takes 46 to 63 s of CPU for
ramp_fast, 61 to 93 s for resp, 63 to 85 s for supply, 82 s for
review_force and 146 s for review_latch_state at tt, in place of the times
below.

Since commit d85fb32 the other benches that read the latch across an edge
place combs of breakpoints 5 ns apart on those edges, most of them after a
first run that locates the edges (design notes 6.8). The CPU time of one run
of each is given below, from `/usr/bin/time` around `signoff sim`, with at
most three runs at a time. A bench with several runs a corner (thr 16
samples, review_vref_ok three supplies, testmode both REF_SEL levels) is
given as the mean of its runs. The ss_hot_rlo column comes from the crossings configuration on the
schematics, the others from signoff/hacbor.toml. Where a row does not run
at a corner, the bench was not timed there.

| Bench | tt | ss_cold | ff_hot | ss_hot_rlo |
|---|---|---|---|---|
| thr | 51 | 31 | 50 | 53 |
| hyst | 58 | 50 | 74 | 70 |
| psrr | 187 | | | 160 |
| review_lag | 57 | 48 | | 75 |
| ramp_slow | 150 | | | 135 |
| review_power_order | 99 | | | 224 |
| review_vref_absent | 26 | | | 23 |
| review_vref_late | 134 | 121 | 123 | 155 |
| review_vref_ok | 75 | 56 | 70 | 98 |
| vdda_decay | 86 | 130 | 118 | 120 |
| vmon_core | 99 | 95 | 111 | 82 |
| testmode | 67 | 72 | 76 | 50 |
| model | 243 | | | |

The model bench is unchanged and already takes more than 4 CPU minutes at
tt, which signoff/pending lists.

| Bench | Runs | Time (s) |
|---|---|---|
| thr | 3 corners x 16 samples | 302 |
| trim | 16 samples x 3 temperatures | 816 |
| hyst | 3 | 23.4 |
| resp | 3 | 13.1 |
| ripple | 3 | 201 |
| psrr | 1 | 25.6 |
| follower | 3 | 2.9 |
| startup | 3 | 12.3 |
| ready_startup | 3 | 28.7 |
| ramp_slow | 1 | 3.5 |
| ramp_fast | 3 | 14.9 |
| supply | 1 | 1.9 |
| divider_steps | 3 | 1.4 |
| supply_step | 3 | 4.4 |
| follower_steps | 1 | 30.3 |
| testmode | 3 | 28.3 |
| review_power_order | 1 | 9.3 |
| review_vref_absent | 1 | 5.4 |
| review_vref_late | 1 | 5.6 |
| review_latch_state | 1 | 8.7 |
| review_tm_exit | 1 | 6.0 |
| review_tm_exit_near | 3 | 34.7 |
| review_force | 1 | 4.6 |
| review_vref_ok | 3 corners x 3 supplies | 71.6 |
| review_lag | 2 | 13.2 |
| vdda_dip | 3 | 255 |
| vdda_decay | 3 | 204 |
| vmon_trip | 3 corners x 16 samples, and 3 nominal | 112 |
| vmon_core | 3 | 103 |
| model | 3 | 183 |
| logic | 1 | 5.1 |
| flow | 1 | 57.5 |

## 5 Files

The project is laid out as below.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `hacbor_core` that joins them |
| benches/ | ngspice decks, the bench fixture, the trim and follower-step command benches, and the generator of the margins deck |
| scripts/ | trim search (follower readings and comparator trips), the bandgap's netlist writer (gen_bgr.py, whose output cells/hacbor_bgr.spice is committed beside it), waveform measurements, the libngspice session, the model's parameters and sweep, the datasheet plots and the layout renderer |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| rtl/ | the test-mode controller hacbor_tmctl |
| model/ | the real-number model hacbor_model, the top hacbor and the sweep bench |
| tb/ | the controller's self-checking bench and reset test on the top, for Icarus, and the controller's wrapper for d_cosim |
| flow/ | the controller's OpenROAD configuration and constraints |
| layout/ | the Magic script that draws the five blocks, one part a block |
| crossings/ | the configuration of the margins and crossings runs, outside CI |
| signoff/ | the configurations, the copies of the locked limits, and pending |
| doc/ | the datasheet, the plan as built, the design review, the design notes, the curves and the layout pictures |
