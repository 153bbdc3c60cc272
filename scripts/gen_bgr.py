#!/usr/bin/env python3
# =============================================================================
# gen_bgr.py : writes the bandgap netlist from its unit counts
# =============================================================================
"""Every unit resistor and transistor is its own instance, so that each draws
its own mismatch. The netlist it writes is committed and is what every bench
simulates. Run it from the project's root after changing a count.
"""
import sys
from fractions import Fraction

# -----------------------------------------------------------------------------
# counts and sizes
# -----------------------------------------------------------------------------
RU_W, RU_L = 0.69, 40          # unit res_high_po, about 19.7 kohm
P = 2                          # Q1 side runs P times the current of the Q8 side
NOUT = 1                       # VREF_INT branches
N0 = [47, 47, 47, 46]          # R0: strings in parallel, units each
N1 = 79                        # R1 (each side), whole units in series ...
N1_FRAC = 0                    # ... plus one segment of this many in parallel
N3 = 18                        # R3 (each side), curvature branch, units
N2 = 69                        # R2, whole units in series ...
N2_FRAC = [28]                  # ... plus segments, each of this many units in parallel
NS = 40                        # source degeneration of each mirror branch, units
RS_W, RS_L = 1.41, 82          # wide unit of the same value, for matching
MP_W, MP_L, MP_N = 4, 20, 4    # core mirror: units in parallel per branch
PAIR_W, PAIR_L, PAIR_N = 50, 20, 8   # amplifier input pair: units per side
NU_W = 20                      # OTA NMOS unit width
NU_L = 20                      # OTA NMOS unit length
NST = 1                        # OTA NMOS units in series a device
NCOPY = 2                      # OTA copies per side
ND = 8                         # degeneration of each OTA NMOS, long units
RD_W, RD_L = 0.35, 62          # long unit res_high_po, about 60 kohm
TAIL_W, TAIL_L = 3, 4          # OTA tail, one bias unit, about 1 uA
PAIR_WELL = 'vdda'             # the pair's n-well
CG_N = 2                       # MIM units of 30 x 30 um from g to VDDA
NZ = 28                        # zero resistor in series with the gate MIM, units
SU_W, SU_L = 1, 2              # start-up sink, a few uA with its gate at VDDA
CREF = (22, 22)                # MIM on VREF_INT, um


def mos(name, d, g, s, b, kind, w, l):
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return (f"{name:<8} {d:<6} {g:<6} {s:<6} {b:<6} sky130_fd_pr__{kind}_g5v0d10v5 "
            f"w={w} l={l} ad={a} as={a} pd={p} ps={p}")


def res(name, a, b):
    return f"{name:<8} {a:<6} {b:<6} vssa sky130_fd_pr__res_high_po w={RU_W} l={RU_L}"


def res_long(name, a, b):
    return f"{name:<8} {a:<6} {b:<6} vssa sky130_fd_pr__res_high_po w={RD_W} l={RD_L}"


def string(prefix, top, bottom, n, node, unit=None):
    """n units in series from top to bottom, inner nodes node1..node{n-1}."""
    unit = unit or res
    out = []
    for i in range(n):
        a = top if i == 0 else f"{node}{i}"
        b = bottom if i == n - 1 else f"{node}{i + 1}"
        out.append(unit(f"{prefix}{i + 1}", a, b))
    return out


def res_wide(name, a, b):
    return f"{name:<8} {a:<6} {b:<6} vssa sky130_fd_pr__res_high_po w={RS_W} l={RS_L}"


def main(path):
    L = []
    w = L.append
    w("* " + "=" * 77)
    w("* hacbor_bgr.spice : current-mode bandgap, VREF_INT = 1.000 V, and BGR_OK")
    w("* " + "=" * 77)
    w("* Written by scripts/gen_bgr.py from its counts; edit the counts there.")
    w("*")
    w("* VREF_INT = R2 (VEB1/R1 + VT ln 16 / R0) plus a curvature current through R3.")
    w("* The Q1 side runs twice the current of the Q8 side, so the PTAT voltage")
    w("* across R0 is VT ln 16, which lowers the gain from the amplifier's offset.")
    w("* Q1 is one unit PNP, Q8 eight units, a 3 x 3 common-centroid array with Q1")
    w("* in the centre. Q3, a tenth unit outside the array, carries a")
    w("* copy of the (temperature-flat) output current; R3 from each input node to")
    w("* its emitter adds VT ln(T) to the current, which cancels most of the")
    w("* curvature of VEB (Malcovati's correction).")
    w("*")
    w("* PNP corners: the kit scales the PNP's IS (0.79, 1.00, 1.21) and BF (0.46,")
    w("* 1.13, 1.79) with the process corner (dkispp5x, dkbfpp5x), but gives it no")
    w("* mismatch, so mismatch samples vary only the MOS and resistors around it.")
    w("")
    w(".subckt hacbor_bgr vdda vssa vbp vref_int bgr_ok")
    w("")
    w("* " + "-" * 77)
    w(f"* PMOS mirror, identical branches: {P} into A, one into B, {NOUT} into VREF_INT, one into the curvature PNP")
    w("* " + "-" * 77)
    n_s_mv = NS
    w(f"* each branch: {NS} unit resistors of source degeneration from VDDA, which")
    w("* take the mirror's VT mismatch down by the degeneration, then")
    w(f"* {MP_N} units W={MP_W} L={MP_L} in parallel. Gate g comes from the amplifier.")
    for k, drain in enumerate(["a"] * P + ["b"] + ["vref_int"] * NOUT + ["e3"], start=1):
        w(f"* branch {k}, into {drain}")
        L.extend(string(f"xrs{k}_", "vdda", f"s{k}", NS, f"s{k}_", res_wide))
        for j in range(MP_N):
            w(mos(f"xm{k}{chr(97 + j)}", drain, "g", f"s{k}", "vdda", "pfet", MP_W, MP_L))
    w("* supply filter: the gate follows VDDA above the loop's bandwidth")
    w(f"* {CG_N} MIM units of 30 x 30 um, about {CG_N * 1.8:.0f} pF, the loop's dominant pole")
    for i in range(CG_N):
        w(f"xcg{i + 1}     gz     vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30")
    w(f"* {NZ} units in series put a zero on the pole of the amplifier's input nodes")
    L.extend(string("xrz_", "g", "gz", NZ, "gz_"))
    w("")
    w("* " + "-" * 77)
    w("* Core")
    w("* " + "-" * 77)
    w("* PNPs, collector and base on VSSA. Each unit is its own instance.")
    w("xq1      vssa   vssa   a      sky130_fd_pr__pnp_05v5_W3p40L3p40")
    for j in range(8):
        w(f"xq8{chr(97 + j)}     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40")
    w("xq3      vssa   vssa   e3     sky130_fd_pr__pnp_05v5_W3p40L3p40")
    w(f"* R1 on each side, {N1} units" + (f" and {N1_FRAC} in parallel" if N1_FRAC else ""))
    for side, copies in (("a", P), ("b", 1)):
        for c in range(copies):
            tag = f"{side}{c + 1}" if copies > 1 else side
            L.extend(string(f"xr1{tag}_", side, f"r1{tag}f" if N1_FRAC else "vssa", N1, f"r1{tag}_"))
            for p in range(N1_FRAC):
                w(res(f"xr1{tag}f{p + 1}", f"r1{tag}f", "vssa"))
    w(f"* R0, strings of {N0} units in parallel")
    for p, n in enumerate(N0):
        L.extend(string(f"xr0{chr(97 + p)}_", "b", "e8", n, f"r0{chr(97 + p)}_"))
    w(f"* R3, curvature, {N3} units from each side to Q3")
    for c in range(P):
        tag = f"a{c + 1}" if P > 1 else "a"
        L.extend(string(f"xr3{tag}_", "a", "e3", N3, f"r3{tag}_"))
    L.extend(string("xr3b_", "b", "e3", N3, "r3b_"))
    frac = sum(Fraction(1, k) for k in N2_FRAC)
    w(f"* R2, {N2} units in series and segments of {N2_FRAC} units in parallel,"
      f" {float(N2 + frac):.4f} units")
    segs = [f"r2f{i + 1}" for i in range(len(N2_FRAC))]
    L.extend(string("xr2_", "vref_int", segs[0] if segs else "vssa", N2, "r2_"))
    for i, k in enumerate(N2_FRAC):
        top = segs[i]
        bot = segs[i + 1] if i + 1 < len(segs) else "vssa"
        for p in range(k):
            w(res(f"xr2f{i + 1}_{p + 1}", top, bot))
    w(f"xcref    vref_int vssa sky130_fd_pr__cap_mim_m3_1 w={CREF[0]} l={CREF[1]}")
    w("")
    w("* " + "-" * 77)
    w("* Amplifier, symmetric OTA with a PMOS input pair")
    w("* " + "-" * 77)
    w("* A rise of A over B steers the pair's current to the B side, whose NMOS")
    w("* copy pulls g down and raises the core current.")
    w("* tail, one bias unit")
    w(mos("xtail", "tail", "vbp", "vdda", "vdda", "pfet", TAIL_W, TAIL_L))
    w(f"* input pair, {PAIR_N} units W={PAIR_W} L={PAIR_L} a side, wells on {PAIR_WELL}")
    for j in range(PAIR_N):
        w(mos(f"xpa{j + 1}", "da", "a", "tail", PAIR_WELL, "pfet", PAIR_W, PAIR_L))
        w(mos(f"xpb{j + 1}", "db", "b", "tail", PAIR_WELL, "pfet", PAIR_W, PAIR_L))
    w(f"* NMOS mirrors: each device a stack of {NST} units W={NU_W} L={NU_L}, long and")
    w(f"* narrow so that they run in strong inversion; the copies are {NCOPY} stacks")
    def nstack(name, d, g, n):
        for i in range(n):
            a = d if i == 0 else f"{name}_{i}"
            b = f"{name}_s" if i == n - 1 else f"{name}_{i + 1}"
            w(mos(f"{name}{i + 1}", a, g, b, "vssa", "nfet", NU_W, NU_L))
        for i in range(ND):
            a = f"{name}_s" if i == 0 else f"{name}_r{i}"
            b = "vssa" if i == ND - 1 else f"{name}_r{i + 1}"
            w(res_long(f"{name}r{i + 1}", a, b))
    nstack("xnda", "da", "da", NST)
    nstack("xndb", "db", "db", NST)
    for c in range(NCOPY):
        nstack(f"xnca{c + 1}_", "pm", "da", NST)
        nstack(f"xncb{c + 1}_", "g", "db", NST)
    w("* top mirror: each side a replica of a core branch, so that pm sits at g")
    w("* and the copies see the same VDS at every supply")
    L.extend(string("xrpd_", "vdda", "spd", NS, "spd_", res_wide))
    L.extend(string("xrpo_", "vdda", "spo", NS, "spo_", res_wide))
    for j in range(MP_N):
        w(mos(f"xpmd{chr(97 + j)}", "pm", "pm", "spd", "vdda", "pfet", MP_W, MP_L))
        w(mos(f"xpmo{chr(97 + j)}", "g", "pm", "spo", "vdda", "pfet", MP_W, MP_L))
    w("")
    w("* " + "-" * 77)
    w("* R0 detector: BGR_OK and the start-up")
    w("* " + "-" * 77)
    w("* A PMOS pair compares B, on two units, with E8, on one: the E8 side wins")
    w("* once the drop across R0 exceeds n VT ln 2, about half of VT ln 8, and")
    w("* both are proportional to T.")
    w("xdtail   dtail  vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    w(mos("xdb1", "dm", "b", "dtail", "dtail", "pfet", 4, 8))
    w(mos("xdb2", "dm", "b", "dtail", "dtail", "pfet", 4, 8))
    w(mos("xde1", "df", "e8", "dtail", "dtail", "pfet", 4, 8))
    w(mos("xdmd", "dm", "dm", "vssa", "vssa", "nfet", 2, 8))
    w(mos("xdmo", "df", "dm", "vssa", "vssa", "nfet", 2, 8))
    w("* second stage, ds high while the drop is short of the threshold")
    w(mos("xds", "ds", "df", "vssa", "vssa", "nfet", 1, 2))
    w("xdsl     ds     vbp    vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    w("* power-up defaults: ds starts at VDDA, df at VSSA")
    w("xcds     ds     vdda   sky130_fd_pr__cap_mim_m3_1 w=4 l=4")
    w("xcdf     df     vssa   sky130_fd_pr__cap_mim_m3_1 w=4 l=4")
    w("* mirror sensor: msen rises once a plain copy on g carries more than the")
    w("* eighth-unit sink, so the core's own current is there. A VDDA ramp")
    w("* couples into B through the pair's wells and makes an R0 drop while the")
    w("* mirror is still off.")
    w(mos("xmsp", "msen", "g", "vdda", "vdda", "pfet", 1, 20))
    w(mos("xmbp", "mbias", "vbp", "vdda", "vdda", "pfet", 1, 8))
    w(mos("xmbd", "mbias", "mbias", "vssa", "vssa", "nfet", 1, 8))
    w(mos("xmbs", "msen", "mbias", "vssa", "vssa", "nfet", 1, 8))
    w(mos("xmip", "msen_n", "msen", "vdda", "vdda", "pfet", 0.42, 1))
    w(mos("xmin", "msen_n", "msen", "vssa", "vssa", "nfet", 1, 0.5))
    w("* ok_i = NOR(ds, msen_n), high when the drop is past the threshold and")
    w("* the mirror runs")
    w(mos("xi1pa", "ok_m", "ds", "vdda", "vdda", "pfet", 0.84, 1))
    w(mos("xi1pb", "ok_i", "msen_n", "ok_m", "vdda", "pfet", 0.84, 1))
    w(mos("xi1na", "ok_i", "ds", "vssa", "vssa", "nfet", 1, 0.5))
    w(mos("xi1nb", "ok_i", "msen_n", "vssa", "vssa", "nfet", 1, 0.5))
    w("* output buffer")
    w(mos("xi2p", "okb", "ok_i", "vdda", "vdda", "pfet", 1, 0.5))
    w(mos("xi2n", "okb", "ok_i", "vssa", "vssa", "nfet", 0.42, 0.5))
    w(mos("xi3p", "bgr_ok", "okb", "vdda", "vdda", "pfet", 2, 0.5))
    w(mos("xi3n", "bgr_ok", "okb", "vssa", "vssa", "nfet", 1, 0.5))
    w("* start-up: while BGR_OK is low, okb at VDDA sinks")
    w("* a few uA from the mirror gate, which raises every branch and leaves A")
    w("* above B, the sense in which the amplifier also pulls g down. Nothing is")
    w("* injected into the core, so the R0 drop that ends the start-up is made")
    w("* by the mirror's own current.")
    w(mos("xsun", "sud", "okb", "vssa", "vssa", "nfet", SU_W, SU_L))
    w("* one unit resistor in series, whose current the benches read")
    w(res("xrsu", "g", "sud"))
    w("")
    w("* " + "-" * 77)
    w("* wire load estimates")
    w("* " + "-" * 77)
    for n, c in [("g", 20), ("a", 10), ("b", 10), ("e8", 10), ("e3", 5), ("tail", 5),
                 ("da", 3), ("db", 3), ("pm", 3), ("dtail", 3), ("df", 3), ("ds", 3),
                 ("ok_i", 3), ("okb", 3), ("msen", 3), ("msen_n", 2), ("mbias", 2), ("ok_m", 2), ("bgr_ok", 3), ("vref_int", 10)]:
        w(f"cw_{n:<8} {n:<8} vssa {c}f")
    w("")
    w(".ends hacbor_bgr")
    open(path, "w").write("\n".join(L) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/hacbor_bgr.spice")
