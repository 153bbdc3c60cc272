#!/usr/bin/env python3
# =============================================================================
# model.py : hacbor_model parameters and its agreement with transistors
# =============================================================================
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
from measure import MeasureError, average, crossing, value_at  # noqa: E402
from ngspice_shared import Session, SimulationError  # noqa: E402

VREF = 1.000
CODES = (0, 8, 15)
OFFSET_CODE = 8
RATIO_LOW_V = 1.620
RATIO_HIGH_V = 1.652
READ_V = 1.620
STEP_HIGH_V = 1.70
STEP_LOW_V = 1.55
OFFSET_LIMIT_V = 0.05
MODEL = ROOT / "model" / "hacbor_model.sv"

# VREF_OK trip, a ramp of 1 mV/us and then one of 0.04 mV/us below its
# crossing. At tt the comparator lags 10 mV at 1 mV/us and about 1 mV at
# 0.04 mV/us.
VREF_RAMP_LOW_V = 0.80
VREF_RAMP_HIGH_V = 0.98
VREF_RAMP_START_US = 30.0
VREF_COARSE_US = 180.0
VREF_FINE_BELOW_V = 0.016
VREF_FINE_ABOVE_V = 0.0
VREF_FINE_RATE = 40.0

# The monitor's and the bandgap's block benches, run on the same corner's
# netlist
MONITOR_BENCH = ROOT / "benches" / "vmon_trip.sp"
BANDGAP_BENCH = ROOT / "benches" / "bgr_dc.sp"

# TEST falls with the core rail below the threshold and the latch held
BLANK_CORE_V = 1.50
BLANK_TEST_ON_US = 32.0
BLANK_HOLD_US = 41.0
BLANK_TEST_OFF_US = 50.0

# VDDA dip through the monitor's falling trip at every corner, core rail at
# 1.8 V
DIP_START_US = 45.0
DIP_EDGE_US = 1.0
DIP_LOW_V = 2.50
DIP_HOLD_US = 10.0

# -----------------------------------------------------------------------------
# Transistor deck
# -----------------------------------------------------------------------------
# The core-rail stimulus is that of benches/thr.sp. The values at time 0
# (vdda_0, vcore_0, test_0, force_on) set the operating points that read the
# tap ratios. VDDA, VREF and TEST each have a late change (t_vdda, t_vref,
# t_test_off) that stays beyond every run unless a measurement sets it, and
# VDDA returns to vdda_back after vdda_hold.
DECK = """* model bench
.include {header}
.include {netlist}
.include {root}/cells/hacbor_core.spice
.include {root}/benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param test_on=0 follow_on=0 t_test_on=28u t_test_off=1 v_hi=1.70 v_lo=1.50 t_fall=40u
.param vdda_0=0 vcore_0=0 test_0=0 force_on=0
.param t_vdda=1 vdda_fall=1m vdda_end={vdd} vdda_hold=1 vdda_back={vdd}
.param vref_0={vref} t_vref=1 vref_ramp=1u vref_to={vref} vref_hold=1u vref_back={vref}

* power-up, core rail to 1.8 V, then down to v_hi and on to v_lo
vvdda   vdda       0 pwl(0 {{vdda_0}} 10u {vdd} {{t_vdda}} {vdd} {{t_vdda+vdda_fall}} {{vdda_end}}
+ {{t_vdda+vdda_fall+vdda_hold}} {{vdda_end}} {{t_vdda+2*vdda_fall+vdda_hold}} {{vdda_back}})
vvcore  vcore_src  0 pwl(0 {{vcore_0}} 15u {{vcore_0}} 25u 1.8 35u 1.8 40u {{v_hi}} 45u {{v_hi}} {{45u+t_fall}} {{v_lo}})
vvref   vref_src   0 pwl(0 {{vref_0}} {{t_vref}} {{vref_0}} {{t_vref+vref_ramp}} {{vref_to}}
+ {{t_vref+vref_ramp+vref_hold}} {{vref_to}} {{t_vref+2*vref_ramp+vref_hold}} {{vref_back}})
vtest   test_cmd   0 pwl(0 {{test_0}} {{t_test_on}} {{test_0}} {{t_test_on+10n}} {{test_on}} {{t_test_off}} {{test_on}} {{t_test_off+10n}} 0)
vfollow follow_cmd 0 pwl(0 {{test_0}} 30u {{test_0}} 30.01u {{follow_on}})
vforce  force_cmd  0 dc {{force_on}}

* breakpoints every 5 ns for 2 us from 1 us before comb_at; at 1 s none
.param comb_at=1
vcomb   comb       0 pulse(0 0 {{comb_at-1u}} 5n 5n 5n 20n 100)
rcomb   comb       0 1meg
.end
"""
DEFAULTS = dict(ref_sel=0, test_on=0, follow_on=0, t_test_on="28u", t_test_off=1,
                v_hi=1.70, v_lo=1.50, t_fall="40u", comb_at=1,
                vdda_0=0, vcore_0=0, test_0=0, force_on=0,
                t_vdda=1, vdda_fall="1m", vdda_hold=1,
                vref_0=VREF, t_vref=1, vref_ramp="1u", vref_to=VREF, vref_hold="1u",
                vref_back=VREF)
SAVED = ("time", "pad", "rst_n", "vcore", "vdda", "vref", "test",
         "xdut.tap", "xdut.xout.ready", "xdut.xout.vref_ok")


def code_bits(code):
    return {f"trim_b{bit}": (code >> bit) & 1 for bit in range(4)}


class Bench:
    def __init__(self, directory, log):
        self.directory = directory
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.session = Session(log)
        self.session.command("set num_threads=1")
        self.session.command("set ngbehavior=hsa")
        self.session.command("set ng_nomodcheck")
        deck = directory / "model.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, vdd=self.vdd, vref=VREF))
        self.session.command(f"source {deck}")
        self.session.command(f"option temp = {self.temp}")
        self.session.command("save " + " ".join(name for name in SAVED if name != "time")
                             + " xdut.hyst")

    def alter(self, params):
        for name, value in {**DEFAULTS, "vdda_end": self.vdd, "vdda_back": self.vdd,
                            **params}.items():
            self.session.command(f"alterparam {name} = {value}")
        self.session.command("reset")
        self.session.command(f"option temp = {self.temp}")

    # -------------------------------------------------------------------------
    # Tap ratios
    # -------------------------------------------------------------------------
    def ratio(self, code, hyst):
        """Tap over core rail from an operating point of the core under test.

        HYST is low with VDDA at 0 V, and high with VDDA up and both TEST and
        FORCE set, so neither reading depends on the state of the latch.
        """
        params = code_bits(code)
        if hyst:
            params.update(vdda_0=self.vdd, vcore_0=RATIO_HIGH_V, test_0=1, force_on=1)
        else:
            params.update(vdda_0=0, vcore_0=RATIO_LOW_V, test_0=0, force_on=0)
        self.alter(params)
        self.session.command("op")
        tap = self.session.vector("xdut.tap")[0]
        rail = self.session.vector("vcore")[0]
        switch = self.session.vector("xdut.hyst")[0]
        if hyst != (switch > self.vdd / 2) or not hyst and switch > 0.3:
            raise MeasureError(f"code {code}: HYST at {switch} V, expected {'high' if hyst else 'low'}")
        if not 0.0 < tap < rail:
            raise MeasureError(f"code {code}, hyst {hyst}: tap {tap} V at rail {rail} V")
        return tap / rail

    # -------------------------------------------------------------------------
    # Core under test
    # -------------------------------------------------------------------------
    def run(self, params, stop, step="10n", limit="100n", method="trap"):
        self.alter({**code_bits(OFFSET_CODE), **params})
        self.session.command(f"option method={method}")
        self.session.command(f"tran {step} {stop} 0 {limit}")
        return {name: self.session.vector(name) for name in SAVED}

    def follower_offset(self):
        wave = self.run(dict(test_on=1, follow_on=1, v_hi=READ_V, v_lo=READ_V, t_fall="10u"),
                        "75u")
        pad = average(wave["time"], wave["pad"], 70e-6, 75e-6)
        tap = average(wave["time"], wave["xdut.tap"], 70e-6, 75e-6)
        if abs(pad - tap) > OFFSET_LIMIT_V:
            raise MeasureError(f"follower reads {pad} V at a tap of {tap} V")
        return pad - tap

    def step_delay(self):
        wave = self.run(dict(v_hi=STEP_HIGH_V, v_lo=STEP_LOW_V, t_fall="10n"),
                        "50u", step="1n", limit="20n")
        released(wave, self.vdd, 44e-6, 45e-6, "before the step")
        return crossing(wave["time"], wave["rst_n"], self.vdd / 2, "fall", start=45e-6) - 45e-6

    def falling_threshold(self, code, internal=False):
        bits = dict(code_bits(code), ref_sel=int(internal))
        coarse = self.trip(dict(bits, v_hi=1.70, v_lo=1.50, t_fall="40u"), "85u")
        fine = self.trip(dict(bits, v_hi=coarse + 0.008, v_lo=coarse - 0.004, t_fall="120u"),
                         "165u")
        return coarse, fine

    def trip(self, params, stop):
        wave = self.run(params, stop)
        released(wave, self.vdd, 44e-6, 45e-6, "before the ramp")
        when = crossing(wave["time"], wave["rst_n"], self.vdd / 2, "fall", start=45e-6)
        return value_at(wave["time"], wave["vcore"], when)

    # -------------------------------------------------------------------------
    # Readiness and blanking
    # -------------------------------------------------------------------------
    def vref_ok_trip(self):
        """VREF at which VREF_OK rises, from a coarse ramp and a slow one."""
        def ramp(low, high, span_us):
            stop = VREF_RAMP_START_US + span_us + 5
            wave = self.run(dict(v_hi=1.8, v_lo=1.8, vref_0=low, t_vref=f"{VREF_RAMP_START_US}u",
                                 vref_ramp=f"{span_us}u", vref_to=high, vref_back=high),
                            f"{stop}u")
            return vref_ok_level(wave, self.vdd, VREF_RAMP_START_US * 1e-6)

        coarse = ramp(VREF_RAMP_LOW_V, VREF_RAMP_HIGH_V, VREF_COARSE_US)
        low, high = coarse - VREF_FINE_BELOW_V, coarse + VREF_FINE_ABOVE_V
        return ramp(low, high, (high - low) / VREF_FINE_RATE * 1e6)

    def blanking(self):
        # The latch can flip between two long steps as TEST rises, so that
        # edge gets a comb of breakpoints.
        wave = self.run(dict(test_on=1, v_hi=BLANK_CORE_V, v_lo=BLANK_CORE_V, t_fall="1u",
                             t_test_on=f"{BLANK_TEST_ON_US}u", t_test_off=f"{BLANK_TEST_OFF_US}u",
                             comb_at=f"{BLANK_TEST_ON_US}u"),
                        f"{BLANK_TEST_OFF_US + 10}u")
        released(wave, self.vdd, BLANK_TEST_ON_US * 1e-6 - 1e-6, BLANK_TEST_ON_US * 1e-6,
                 "when TEST rises")
        return blank_time(wave, self.vdd, BLANK_HOLD_US * 1e-6, BLANK_TEST_OFF_US * 1e-6)

    def ready_release(self):
        """RST_N release after READY returns from the VDDA dip.

        Trapezoidal steps ring on READY's return and can flip the forced
        latch, so this run integrates by Gear at a 20 ns limit.
        """
        stop = DIP_START_US + 2 * DIP_EDGE_US + DIP_HOLD_US + 10
        wave = self.run(dict(v_hi=1.8, v_lo=1.8, t_vdda=f"{DIP_START_US}u",
                             vdda_fall=f"{DIP_EDGE_US}u", vdda_end=DIP_LOW_V,
                             vdda_hold=f"{DIP_HOLD_US}u"),
                        f"{stop}u", step="2n", limit="20n", method="gear")
        return release_after_ready(wave, self.vdd, DIP_START_US * 1e-6)


# -----------------------------------------------------------------------------
# Waveform measures
# -----------------------------------------------------------------------------
def released(wave, vdd, start, stop, what):
    """Fail unless RST_N stays above VDDA/2 from start to stop."""
    inside = [value for time, value in zip(wave["time"], wave["rst_n"]) if start < time < stop]
    inside += [value_at(wave["time"], wave["rst_n"], when) for when in (start, stop)]
    if min(inside) < vdd / 2:
        raise MeasureError(f"RST_N at {min(inside):.3f} V {what}")


def ready_margin(wave):
    """READY less half of VDDA, so a crossing of 0 is an edge at any VDDA."""
    return [ready - vdda / 2 for ready, vdda in zip(wave["xdut.xout.ready"], wave["vdda"])]


def vref_ok_level(wave, vdd, start):
    """VREF where VREF_OK rises after start, which must find it low."""
    if value_at(wave["time"], wave["xdut.xout.vref_ok"], start) > vdd / 2:
        raise MeasureError("VREF_OK high at the start of the VREF ramp")
    when = crossing(wave["time"], wave["xdut.xout.vref_ok"], vdd / 2, "rise", start=start)
    return value_at(wave["time"], wave["vref"], when)


def printed_once(text, name):
    """A value that ngspice prints once from meas and once from echo.

    The meas line carries more digits, so it is the one returned, and the
    echoed copy must agree with it.
    """
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise MeasureError(f"block bench: {name} is not printed")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"block bench: {name} is not a number") from None
    if any(abs(value - values[0]) > 1e-4 * abs(values[0]) for value in values):
        raise MeasureError(f"block bench: {name} printed as {found}")
    return values[0]


def monitor_levels(text):
    """Falling and rising VDDA trips printed by the monitor's block bench."""
    if "error" in text.lower():
        raise MeasureError("the monitor bench reported an error")
    falling = printed_once(text, "fall_v")
    rising = printed_once(text, "rise_v")
    if not 0.0 < falling < rising:
        raise MeasureError(f"monitor trips fall {falling} V and rise {rising} V")
    return falling, rising


def block_bench(directory, bench, what):
    """Output of a block bench on this corner's netlist, in batch ngspice."""
    body = bench.read_text().split("\n", 1)[1]
    deck = directory / bench.name
    deck.write_text(f"* {what} for the model\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    (directory / f"{bench.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice on the {what} bench returned {result.returncode}")
    return result.stdout


def monitor_trips(directory):
    return monitor_levels(block_bench(directory, MONITOR_BENCH, "monitor trips"))


def bandgap_output(text):
    """VREF_INT at the corner's own temperature, printed by the bandgap's bench."""
    if "error" in text.lower():
        raise MeasureError("the bandgap bench reported an error")
    level = printed_once(text, "vref_corner_v")
    if not 0.5 < level < 1.5:
        raise MeasureError(f"VREF_INT reads {level} V")
    return level


def bandgap_level(directory):
    return bandgap_output(block_bench(directory, BANDGAP_BENCH, "bandgap"))


def blank_time(wave, vdd, hold, test_off):
    """RST_N fall after TEST falls at test_off, the latch holding from hold."""
    released(wave, vdd, hold, test_off, "while TEST holds the latch")
    core = value_at(wave["time"], wave["vcore"], test_off)
    fall = crossing(wave["time"], wave["test"], core / 2, "fall", start=test_off - 1e-6)
    return crossing(wave["time"], wave["rst_n"], vdd / 2, "fall", start=fall) - fall


def release_after_ready(wave, vdd, start):
    """RST_N release after READY returns from a dip that begins at start."""
    released(wave, vdd, start - 1e-6, start, "before the READY dip")
    ready = ready_margin(wave)
    fall = crossing(wave["time"], ready, 0.0, "fall", start=start)
    asserted = crossing(wave["time"], wave["rst_n"], vdd / 2, "fall", start=start)
    back = crossing(wave["time"], ready, 0.0, "rise", start=fall)
    if asserted > back:
        raise MeasureError("RST_N fell only after READY returned")
    return crossing(wave["time"], wave["rst_n"], vdd / 2, "rise", start=back) - back


# -----------------------------------------------------------------------------
# Model benches in Icarus
# -----------------------------------------------------------------------------
# The model with its outputs, and a linear segment of a piecewise-linear
# source, shared by the benches below.
MODEL_INSTANCE = r"""    logic rst_n, tm_rst_n;
    logic ref_sel;

    initial ref_sel = $test$plusargs("internal");

    hacbor_model #(.PARAMS("%(params)s")) dut (
        .vdda(vdda), .vcore(vcore), .vref(vref), .test(test), .follow(follow),
        .\force (force_trip), .trim(trim), .ref_sel(ref_sel), .refout(1'b0), .pad(pad),
        .rst_n(rst_n), .tm_rst_n(tm_rst_n));

    function automatic real segment(real t, real t0, real v0, real t1, real v1);
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    endfunction
"""

# The ramp follows benches/thr.sp. The core rail moves in 10 ns steps, which
# is 1 uV on the fine ramp.
RAMP_BENCH = r"""`timescale 1ns/1ps
module model_ramp;
    real vdda = 0.0, vcore = 0.0, vref = %(vref)s, pad;
    real v_hi, v_lo, t_fall_ns, t;
    integer code;
    logic test = 1'b0, follow = 1'b0, force_trip = 1'b0;
    logic [3:0] trim = 4'd0;
""" + MODEL_INSTANCE + r"""
    initial begin
        if (!$value$plusargs("v_hi=%%f", v_hi) || !$value$plusargs("v_lo=%%f", v_lo)
                || !$value$plusargs("t_fall_ns=%%f", t_fall_ns)
                || !$value$plusargs("code=%%d", code))
            $fatal(1, "model_ramp: +v_hi, +v_lo, +t_fall_ns and +code are needed");
        trim = code;
        for (t = 0.0; t <= 45000.0 + t_fall_ns + 5000.0; t = t + 10.0) begin
            vdda  = t < 10000.0 ? segment(t, 0.0, 0.0, 10000.0, %(vdd)s) : %(vdd)s;
            if (t < 15000.0)                vcore = 0.0;
            else if (t < 25000.0)           vcore = segment(t, 15000.0, 0.0, 25000.0, 1.8);
            else if (t < 35000.0)           vcore = 1.8;
            else if (t < 40000.0)           vcore = segment(t, 35000.0, 1.8, 40000.0, v_hi);
            else if (t < 45000.0)           vcore = v_hi;
            else if (t < 45000.0 + t_fall_ns) vcore = segment(t, 45000.0, v_hi, 45000.0 + t_fall_ns, v_lo);
            else                            vcore = v_lo;
            #10;
        end
        $display("model_ramp: no trip");
        $finish;
    end

    always @(negedge rst_n) begin
        if ($realtime >= 45000.0) begin
            $display("fall_v = %%.7f", vcore);
            $finish;
        end
    end

    initial begin
        #44000;
        if (rst_n !== 1'b1)
            $fatal(1, "model_ramp: RST_N is not released before the ramp");
    end
endmodule
"""

# The dip follows the transistor run: VDDA up in 10 us, core rail to 1.8 V by
# 25 us, VDDA down and back in 1 us edges. Times print in ns.
DIP_BENCH = r"""`timescale 1ns/1ps
module model_dip;
    real vdda = 0.0, vcore = 0.0, vref = %(vref)s, pad;
    real t, ready_fall = -1.0, ready_back = -1.0, rst_fall = -1.0, release_time = -1.0;
    logic test = 1'b0, follow = 1'b0, force_trip = 1'b0;
    logic [3:0] trim = 4'd8;
""" + MODEL_INSTANCE + r"""
    initial begin
        for (t = 0.0; t <= %(stop)s; t = t + 10.0) begin
            if (t < 10000.0)      vdda = segment(t, 0.0, 0.0, 10000.0, %(vdd)s);
            else if (t < %(t0)s)  vdda = %(vdd)s;
            else if (t < %(t1)s)  vdda = segment(t, %(t0)s, %(vdd)s, %(t1)s, %(low)s);
            else if (t < %(t2)s)  vdda = %(low)s;
            else if (t < %(t3)s)  vdda = segment(t, %(t2)s, %(low)s, %(t3)s, %(vdd)s);
            else                  vdda = %(vdd)s;
            if (t < 15000.0)      vcore = 0.0;
            else if (t < 25000.0) vcore = segment(t, 15000.0, 0.0, 25000.0, 1.8);
            else                  vcore = 1.8;
            #10;
        end
        if (rst_n !== 1'b1)
            $fatal(1, "model_dip: RST_N not released after the dip");
        if (ready_fall < 0.0 || ready_back < 0.0 || rst_fall < 0.0 || release_time < 0.0)
            $fatal(1, "model_dip: READY or RST_N did not move");
        $display("ready_back_ns = %%.3f", ready_back);
        $display("release_ns = %%.3f", release_time);
        $finish;
    end

    always @(dut.ready)
        if ($realtime >= %(t0)s) begin
            if (dut.ready === 1'b0 && ready_fall < 0.0) ready_fall = $realtime;
            if (dut.ready === 1'b1 && ready_fall >= 0.0 && ready_back < 0.0) ready_back = $realtime;
        end

    always @(rst_n)
        if ($realtime >= %(t0)s) begin
            if (rst_n === 1'b0 && rst_fall < 0.0) rst_fall = $realtime;
            if (rst_n === 1'b1 && ready_back >= 0.0 && release_time < 0.0) release_time = $realtime;
        end

    initial begin
        #(%(t0)s - 1000.0);
        if (rst_n !== 1'b1)
            $fatal(1, "model_dip: RST_N is not released before the dip");
    end
endmodule
"""


def compile_bench(directory, name, text):
    bench = directory / f"{name}.sv"
    bench.write_text(text)
    binary = directory / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(MODEL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    return binary


def run_vvp(directory, binary, arguments=()):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments],
                            capture_output=True, text=True)
    with open(directory / f"{binary.stem}.log", "a") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SimulationError(f"vvp failed: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout


def model_threshold(directory, params_file, vdd, code=OFFSET_CODE, internal=False):
    binary = compile_bench(directory, "model_ramp",
                           RAMP_BENCH % dict(vref=VREF, params=params_file, vdd=vdd))
    mode = ["+internal"] if internal else []

    def ramp(v_hi, v_lo, t_fall_ns):
        text = run_vvp(directory, binary, [f"+v_hi={v_hi:.7f}", f"+v_lo={v_lo:.7f}",
                                           f"+t_fall_ns={t_fall_ns}", f"+code={code}", *mode])
        return model_params.figure(text, "fall_v")

    coarse = ramp(1.70, 1.50, 40000.0)
    return ramp(coarse + 0.008, coarse - 0.004, 120000.0)


def model_release(directory, params_file, vdd):
    """Model's RST_N release after READY returns from the VDDA dip, in s."""
    t0 = DIP_START_US * 1000
    t1 = t0 + DIP_EDGE_US * 1000
    t2 = t1 + DIP_HOLD_US * 1000
    t3 = t2 + DIP_EDGE_US * 1000
    binary = compile_bench(directory, "model_dip", DIP_BENCH % dict(
        vref=VREF, params=params_file, vdd=vdd, low=DIP_LOW_V,
        t0=t0, t1=t1, t2=t2, t3=t3, stop=t3 + 10000.0))
    text = run_vvp(directory, binary)
    back = model_params.figure(text, "ready_back_ns")
    return (model_params.figure(text, "release_ns") - back) * 1e-9


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def measure(bench, directory):
    params = {}
    for code in range(model_params.CODES):
        params[f"ratio_low_{code}"] = bench.ratio(code, False)
    for code in range(model_params.CODES):
        params[f"ratio_high_{code}"] = bench.ratio(code, True)
    params["offset_mv"] = bench.follower_offset() * 1000
    params["delay_us"] = bench.step_delay() * 1e6
    params["blank_us"] = bench.blanking() * 1e6
    params["vdda_fall_v"], params["vdda_rise_v"] = monitor_trips(directory)
    params["vref_int_v"] = bandgap_level(directory)
    params["vref_ok_v"] = bench.vref_ok_trip()

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    params_file = directory / "hacbor_model.params"
    model_params.write(params_file, params,
                       header=[f"hacbor_model parameters, corner {corner}, "
                               f"VDDA {bench.vdd} V, {bench.temp} C"])
    model_params.read(params_file)

    figures = {}
    errors = {}
    for code in CODES:
        _, transistor = bench.falling_threshold(code)
        model = model_threshold(directory, params_file, bench.vdd, code)
        errors[code] = (model - transistor) * 1000
        figures[f"model_thr_code{code}_v"] = f"{model:.6f}"
        figures[f"transistor_thr_code{code}_v"] = f"{transistor:.6f}"
        figures[f"thr_err_code{code}_mv"] = f"{errors[code]:.3f}"
    _, worst = model_params.largest_magnitude(errors)

    _, transistor_int = bench.falling_threshold(OFFSET_CODE, internal=True)
    model_int = model_threshold(directory, params_file, bench.vdd, OFFSET_CODE, internal=True)
    figures["model_thr_int_v"] = f"{model_int:.6f}"
    figures["transistor_thr_int_v"] = f"{transistor_int:.6f}"
    figures["thr_int_err_mv"] = f"{(model_int - transistor_int) * 1000:.3f}"

    transistor_release = bench.ready_release()
    model_release_s = model_release(directory, params_file, bench.vdd)

    falling, rising = model_params.thresholds(params, OFFSET_CODE, VREF)
    figures.update({
        "thr_err_mv": f"{worst:.3f}",
        "hyst_mv": f"{(rising - falling) * 1000:.3f}",
        "delay_us": f"{params['delay_us']:.4f}",
        "offset_mv": f"{params['offset_mv']:.3f}",
        "blank_us": f"{params['blank_us']:.4f}",
        "vdda_fall_v": f"{params['vdda_fall_v']:.4f}",
        "vdda_rise_v": f"{params['vdda_rise_v']:.4f}",
        "vref_ok_v": f"{params['vref_ok_v']:.4f}",
        "vref_int_v": f"{params['vref_int_v']:.5f}",
        "ratio_low_code8": f"{params['ratio_low_8']:.6f}",
        "ratio_high_code8": f"{params['ratio_high_8']:.6f}",
        "model_release_us": f"{model_release_s * 1e6:.4f}",
        "transistor_release_us": f"{transistor_release * 1e6:.4f}",
        "release_delay_err_us": f"{(model_release_s - transistor_release) * 1e6:.4f}",
    })
    return figures


def main():
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with open(directory / "ngspice.log", "w") as log:
        try:
            figures = measure(Bench(directory, log), directory)
        except KeyError as error:
            print(f"model: {error} is not set in the environment")
            return 1
        except (SimulationError, MeasureError, model_params.ParamError, OSError) as error:
            print(f"model: {error}")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
