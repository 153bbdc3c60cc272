#!/usr/bin/env python3
# =============================================================================
# gen_bgr.py : writes the bandgap netlist from its sizes
# =============================================================================
"""Resistors are given in units of the unit res_high_po (w=0.69 l=40) and
written as one long device. The kit's mismatch goes as 1/sqrt(w l), so one
device of N units draws the spread of N units in series. Its length also
adds back the heads that the N - 1 joints no longer have. The netlist it
writes is committed and is what every bench simulates. Run it from the
project's root after changing a size.
"""
import sys
from fractions import Fraction

# -----------------------------------------------------------------------------
# sizes
# -----------------------------------------------------------------------------
RU_W, RU_L = 0.69, 40          # unit res_high_po, about 19.7 kohm
RS_W, RS_L = 1.41, 82          # wide unit of the same value, mirror degeneration
RD_W, RD_L = 0.35, 62          # narrow unit, about 60 kohm, OTA degeneration
P = 2                          # Q1 side runs P times the current of the Q8 side
N0 = [47, 47, 47, 46]          # R0: strings in parallel, units each
N1 = 79                        # R1, each side
N3 = Fraction(35, 2)           # R3, curvature branch, each side
N2 = 69 + Fraction(1, 28)      # R2
NS = 40                        # mirror degeneration, wide units
MP_W, MP_L, MP_N = 4, 20, 4    # mirror: units in parallel a branch
PAIR_W, PAIR_L, PAIR_N = 50, 20, 8   # amplifier input pair: units a side
NU_W, NU_L = 20, 20            # OTA NMOS
NCOPY = 2                      # OTA copies a side
NTAIL = 4                      # tail units, each a fourth of a core branch
TN_W, TN_L = 2, 8              # tail copy NMOS mirror
TP_W, TP_L = 1, 8              # tail copy PMOS diode and tail units
ND = 8                         # OTA NMOS degeneration, narrow units
CG_N = 2                       # MIM units of 30 x 30 um from g to VDDA
NZ = 28                        # zero resistor in series with the gate MIM
SU_W, SU_L = 1, 2              # start-up sink
TB_W, TB_L = 1, 2              # tail pull-up during the start-up
NTC = 52                       # tail copy degeneration, narrow units, four branches' worth
PD_W, PD_L = 1, 8              # OTA load pull-ups during the start-up
DLY_W, DLY_L = 1, 16           # BGR_OK delay, charging current from VBP
CDLY_N, CDLY = 2, (27, 27)     # BGR_OK delay MIM units, um
CREF = (22, 22)                # MIM on VREF_INT, um
G_TAP = Fraction(21, 50)       # gate detector level, fraction of VREF_INT

# res_high_po: sheet and head of the kit's nominal model
RSH = 325.0
RHEAD = 345.8312
DL = 0.247


def head_length(w):
    """Length of body that matches one head, um."""
    return RHEAD / (w + 0.1558) * w / RSH


def length(units, w, l):
    """One device of the value of `units` units of w x l in series."""
    each = l + DL + head_length(w)
    return round(float(units) * each - DL - head_length(w), 2)


def mos(name, d, g, s, b, kind, w, l):
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return (f"{name:<8} {d:<6} {g:<6} {s:<6} {b:<6} sky130_fd_pr__{kind}_g5v0d10v5 "
            f"w={w} l={l} ad={a} as={a} pd={p} ps={p}")


def res(name, a, b, units, w=RU_W, l=RU_L, body="vssa"):
    return (f"{name:<8} {a:<6} {b:<6} {body:<4} sky130_fd_pr__res_high_po "
            f"w={w} l={length(units, w, l)}")


def main(path):
    L = []
    w = L.append
    w("* " + "=" * 77)
    w("* hacbor_bgr.spice : current-mode bandgap, VREF_INT and BGR_OK")
    w("* " + "=" * 77)
    w("* Written by scripts/gen_bgr.py from its sizes; edit the sizes there.")
    w("*")
    w("* VREF_INT = R2 (VEB1/R1 + VT ln 16 / R0) plus a curvature current through R3.")
    w("* The Q1 side runs twice the current of the Q8 side, so the PTAT voltage")
    w("* across R0 is VT ln 16, which lowers the gain from the amplifier's offset.")
    w("* Q1 is one unit PNP, Q8 eight units, a 3 x 3 common-centroid array with Q1")
    w("* in the centre. Q3, a tenth unit outside the array, carries a copy of the")
    w("* output current; R3 from each input node to its emitter adds VT ln(T) to")
    w("* the current, which cancels most of the curvature of VEB.")
    w("*")
    w("* PNP corners: the kit scales the PNP's IS (0.79, 1.00, 1.21) and BF (0.46,")
    w("* 1.13, 1.79) with the process corner (dkispp5x, dkbfpp5x), but gives it no")
    w("* mismatch, so mismatch samples vary only the MOS and resistors around it.")
    w("* Resistor lengths are unit counts: a device of N units has the value and")
    w("* the mismatch of N unit resistors in series.")
    w("")
    w(".subckt hacbor_bgr vdda vssa vbp vref_int bgr_ok")
    w("")

    w("* " + "-" * 77)
    w("* PMOS mirror")
    w("* " + "-" * 77)
    w(f"* {NS} wide units of source degeneration a branch take the mirror's VT")
    w("* mismatch down by the degeneration. They lie over an n-well on VDDA, so")
    w("* that their own capacitance moves the sources with VDDA.")
    branches = [("a1", "a"), ("a2", "a"), ("b", "b"), ("o", "vref_int"), ("c", "e3")]
    for tag, drain in branches:
        w(res(f"xrs{tag}", "vdda", f"s{tag}", NS, RS_W, RS_L, "vdda"))
        for j in range(MP_N):
            w(mos(f"xm{tag}{chr(97 + j)}", drain, "g", f"s{tag}", "vdda", "pfet", MP_W, MP_L))
    w("* supply filter: the gate follows VDDA above the loop's bandwidth")
    for i in range(CG_N):
        w(f"xcg{i + 1}     gz     vdda   sky130_fd_pr__cap_mim_m3_1 w=30 l=30")
    w("* zero on the pole of the amplifier's input nodes")
    w(res("xrz", "g", "gz", NZ, body="vdda"))
    w("")

    w("* " + "-" * 77)
    w("* Core")
    w("* " + "-" * 77)
    w("xq1      vssa   vssa   a      sky130_fd_pr__pnp_05v5_W3p40L3p40")
    for j in range(8):
        w(f"xq8{chr(97 + j)}     vssa   vssa   e8     sky130_fd_pr__pnp_05v5_W3p40L3p40")
    w("xq3      vssa   vssa   e3     sky130_fd_pr__pnp_05v5_W3p40L3p40")
    w("* R1, one a branch into A and one into B")
    w(res("xr1a1", "a", "vssa", N1))
    w(res("xr1a2", "a", "vssa", N1))
    w(res("xr1b", "b", "vssa", N1))
    w("* R0, strings in parallel")
    for p, n in enumerate(N0):
        w(res(f"xr0{chr(97 + p)}", "b", "e8", n))
    w("* R3, curvature")
    w(res("xr3a1", "a", "e3", N3))
    w(res("xr3a2", "a", "e3", N3))
    w(res("xr3b", "b", "e3", N3))
    w("* R2")
    w("* R2, tapped for the gate detector")
    w(res("xr2a", "vref_int", "vtap", N2 * (1 - G_TAP)))
    w(res("xr2b", "vtap", "vssa", N2 * G_TAP))
    w(f"xcref    vref_int vssa sky130_fd_pr__cap_mim_m3_1 w={CREF[0]} l={CREF[1]}")
    w("")

    w("* " + "-" * 77)
    w("* Amplifier, symmetric OTA with a PMOS input pair")
    w("* " + "-" * 77)
    w("* A rise of A over B steers the pair's current to the B side, whose NMOS")
    w("* copy pulls g down and raises the core current.")
    w("* tail: one mirror unit over four times the degeneration (narrow units, for")
    w("* a fourth of the RC), an NMOS mirror,")
    w("* a PMOS diode and four copies, so the tail follows a core branch with the")
    w("* headroom of one VDS")
    w(res("xrtc", "vdda", "stc", NTC, RD_W, RD_L, "vdda"))
    w(mos("xmtc", "tcn", "g", "stc", "vdda", "pfet", MP_W, MP_L))
    w(mos("xntd", "tcn", "tcn", "vssa", "vssa", "nfet", TN_W, TN_L))
    w(mos("xnto", "tcp", "tcn", "vssa", "vssa", "nfet", TN_W, TN_L))
    w(mos("xptd", "tcp", "tcp", "vdda", "vdda", "pfet", TP_W, TP_L))
    for j in range(NTAIL):
        w(mos(f"xtail{chr(97 + j)}", "tail", "tcp", "vdda", "vdda", "pfet", TP_W, TP_L))
    w("* wells on the tail, so that VDDA does not couple into A and B")
    for j in range(PAIR_N):
        w(mos(f"xpa{j + 1}", "da", "a", "tail", "tail", "pfet", PAIR_W, PAIR_L))
        w(mos(f"xpb{j + 1}", "db", "b", "tail", "tail", "pfet", PAIR_W, PAIR_L))
    w("* long NMOS over degeneration, in strong inversion")

    def nmos(name, d, g):
        w(mos(name, d, g, f"{name}s", "vssa", "nfet", NU_W, NU_L))
        w(res(f"{name}r", f"{name}s", "vssa", ND, RD_W, RD_L))

    nmos("xnda", "da", "da")
    nmos("xndb", "db", "db")
    for c in range(NCOPY):
        nmos(f"xnca{c + 1}", "pm", "da")
        nmos(f"xncb{c + 1}", "g", "db")
    w("* top mirror: each side a replica of a core branch, so that pm sits at g")
    w(res("xrpd", "vdda", "spd", NS, RS_W, RS_L, "vdda"))
    w(res("xrpo", "vdda", "spo", NS, RS_W, RS_L, "vdda"))
    for j in range(MP_N):
        w(mos(f"xpmd{chr(97 + j)}", "pm", "pm", "spd", "vdda", "pfet", MP_W, MP_L))
        w(mos(f"xpmo{chr(97 + j)}", "g", "pm", "spo", "vdda", "pfet", MP_W, MP_L))
    w("")

    w("* " + "-" * 77)
    w("* R0 detector")
    w("* " + "-" * 77)
    w("* B on two devices against E8 on one: the E8 side wins once the drop")
    w("* across R0 exceeds n VT ln 2, about half of VT ln 8")
    w(mos("xdtail", "dtail", "vbp", "vdda", "vdda", "pfet", 1, 8))
    w(mos("xdb1", "dm", "b", "dtail", "dtail", "pfet", 4, 8))
    w(mos("xdb2", "dm", "b", "dtail", "dtail", "pfet", 4, 8))
    w(mos("xde1", "df", "e8", "dtail", "dtail", "pfet", 4, 8))
    w(mos("xdmd", "dm", "dm", "vssa", "vssa", "nfet", 2, 8))
    w(mos("xdmo", "df", "dm", "vssa", "vssa", "nfet", 2, 8))
    w("* ds high while the drop is short")
    w(mos("xds", "ds", "df", "vssa", "vssa", "nfet", 1, 2))
    w(mos("xdsl", "ds", "vbp", "vdda", "vdda", "pfet", 1, 8))
    w("* power-up defaults: ds starts at VDDA, df at VSSA")
    w("xcds     ds     vdda   sky130_fd_pr__cap_mim_m3_1 w=4 l=4")
    w("xcdf     df     vssa   sky130_fd_pr__cap_mim_m3_1 w=4 l=4")
    w("")

    w("* " + "-" * 77)
    w("* Mirror sensor")
    w("* " + "-" * 77)
    w("* msen rises once a plain copy on g outruns an eighth of a bias unit")
    w(mos("xmsp", "msen", "g", "vdda", "vdda", "pfet", 1, 20))
    w(mos("xmbp", "mbias", "vbp", "vdda", "vdda", "pfet", 1, 8))
    w(mos("xmbd", "mbias", "mbias", "vssa", "vssa", "nfet", 1, 8))
    w(mos("xmbs", "msen", "mbias", "vssa", "vssa", "nfet", 1, 8))
    w(mos("xmip", "msen_n", "msen", "vdda", "vdda", "pfet", 0.42, 1))
    w(mos("xmin", "msen_n", "msen", "vssa", "vssa", "nfet", 1, 0.5))
    w("")

    w("* " + "-" * 77)
    w("* Gate detector")
    w("* " + "-" * 77)
    w("* Falling VDDA takes g towards VSSA, where the OTA's copies leave")
    w("* saturation and the loop lets go. gn rises once g is below")
    w(f"* {float(G_TAP):.2f} of VREF_INT, before VREF_INT drops.")
    w(mos("xgtail", "gtail", "vbp", "vdda", "vdda", "pfet", 1, 8))
    w(mos("xgg", "gm", "g", "gtail", "gtail", "pfet", 4, 8))
    w(mos("xgr", "gf", "vtap", "gtail", "gtail", "pfet", 4, 8))
    w(mos("xgmd", "gm", "gm", "vssa", "vssa", "nfet", 2, 8))
    w(mos("xgmo", "gf", "gm", "vssa", "vssa", "nfet", 2, 8))
    w("* gn high while g is below the tap")
    w(mos("xgn", "gn", "gf", "vssa", "vssa", "nfet", 1, 2))
    w(mos("xgnl", "gn", "vbp", "vdda", "vdda", "pfet", 1, 8))
    w("")

    w("* " + "-" * 77)
    w("* BGR_OK and the start-up")
    w("* " + "-" * 77)
    w("* ok_i = NOR(ds, msen_n) ends the start-up")
    w(mos("xi1pa", "ok_m", "ds", "vdda", "vdda", "pfet", 0.84, 1))
    w(mos("xi1pb", "ok_i", "msen_n", "ok_m", "vdda", "pfet", 0.84, 1))
    w(mos("xi1na", "ok_i", "ds", "vssa", "vssa", "nfet", 1, 0.5))
    w(mos("xi1nb", "ok_i", "msen_n", "vssa", "vssa", "nfet", 1, 0.5))
    w(mos("xi2p", "okb", "ok_i", "vdda", "vdda", "pfet", 1, 0.5))
    w(mos("xi2n", "okb", "ok_i", "vssa", "vssa", "nfet", 0.42, 0.5))
    w("* The loop settles for tens of us after the start-up lets go (the OTA's")
    w("* own nodes, then a 6 us loop), so BGR_OK waits for a VBP current to")
    w("* charge two MIM units, and okb empties them at once")
    w(mos("xdlp", "dlys", "vbp", "vdda", "vdda", "pfet", DLY_W, DLY_L))
    w(mos("xdls", "okd", "okb", "dlys", "vdda", "pfet", 1, 1))
    w(mos("xdlr", "okd", "okb", "vssa", "vssa", "nfet", 1, 1))
    for i in range(CDLY_N):
        w(f"xcdly{i + 1}   okd    vssa   sky130_fd_pr__cap_mim_m3_1 w={CDLY[0]} l={CDLY[1]}")
    w(mos("xdlip", "okdb", "okd", "vdda", "vdda", "pfet", 1, 1))
    w(mos("xdlin", "okdb", "okd", "vssa", "vssa", "nfet", 1, 1))
    w("* BGR_OK = NOR(okdb, gn)")
    w(mos("xi3pa", "ok_o", "okdb", "vdda", "vdda", "pfet", 4, 0.5))
    w(mos("xi3pb", "bgr_ok", "gn", "ok_o", "vdda", "pfet", 4, 0.5))
    w(mos("xi3na", "bgr_ok", "okdb", "vssa", "vssa", "nfet", 1, 0.5))
    w(mos("xi3nb", "bgr_ok", "gn", "vssa", "vssa", "nfet", 1, 0.5))
    w("* While BGR_OK is low, okb sinks a few uA from the mirror gate. Every")
    w("* branch rises and A stays above B, the sense in which the amplifier also")
    w("* pulls g down. Nothing is injected into the core, so the R0 drop that")
    w("* ends the start-up is made by the mirror's own current.")
    w(mos("xsun", "sud", "okb", "vssa", "vssa", "nfet", SU_W, SU_L))
    w("* The pair's channels hold tens of pF from the tail to A and B, which the")
    w("* tail copy charges slowly. The start-up lifts the tail meanwhile.")
    w(mos("xtb", "tail", "ok_i", "vdda", "vdda", "pfet", TB_W, TB_L))
    w("* and sets the OTA's loads near their level, equally on both sides")
    w(mos("xpda", "da", "ok_i", "vdda", "vdda", "pfet", PD_W, PD_L))
    w(mos("xpdb", "db", "ok_i", "vdda", "vdda", "pfet", PD_W, PD_L))
    w("* one unit in series, whose current the benches read")
    w(res("xrsu", "g", "sud", 1))
    w("")

    w("* " + "-" * 77)
    w("* wire load estimates")
    w("* " + "-" * 77)
    for n, c in [("g", 20), ("a", 10), ("b", 10), ("e8", 10), ("e3", 5), ("tail", 5),
                 ("da", 3), ("db", 3), ("pm", 3), ("dtail", 3), ("df", 3), ("ds", 3),
                 ("gtail", 3), ("gf", 3), ("gn", 3), ("vtap", 3), ("tcn", 2), ("tcp", 2),
                 ("ok_i", 3), ("okb", 3), ("msen", 3), ("msen_n", 2), ("mbias", 2),
                 ("ok_m", 2), ("ok_o", 2), ("okd", 2), ("okdb", 2), ("dlys", 2), ("bgr_ok", 3), ("vref_int", 10)]:
        w(f"cw_{n:<8} {n:<8} vssa {c}f")
    w("")
    w(".ends hacbor_bgr")
    open(path, "w").write("\n".join(L) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/hacbor_bgr.spice")
