#!/usr/bin/env python3
"""Types out cells/vhr_rowdec.sp: the row decoder's latches, strobes, predecoders and 32 wordline drivers."""

from pathlib import Path

HERE = Path(__file__).resolve().parent


def fmt(x):
    """A size in um without trailing zeros."""
    s = ("%.4f" % x).rstrip("0").rstrip(".")
    return s

def dev(name, d, g, s, kind, w, l=0.13):
    """One single-finger lv device with its junction areas."""
    b = "VSS" if kind == "n" else "VDD"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    a = fmt(w * 0.34)
    p = fmt(2 * (w + 0.34))
    return f"{name} {d} {g} {s} {b} {model} w={fmt(w)}u l={fmt(l)}u ng=1 ad={a}p as={a}p pd={p}u ps={p}u"


S = dict(
    nor_clk_n=0.6, nor_stb_n=0.15, nor_p=0.6,
    lib_p=1.5, lib_n=0.3,
    sn=0.9, sp=0.3,              # strobe nand3
    si_p=4.0, si_n=2.0,          # internal strobe inverter
    rn=0.9, rp=0.6, rpa=0.15,    # row nand3: nmos, strobe pmos, predecode pmos
    ww_p=2.4, ww_n=1.0, ww_l=0.18,
    rw_p=1.6, rw_n=0.6, rw_l=0.18,
    pd_p=0.9, pd_n=0.3,          # predecode inverter
    lip=0.45, lin=0.3, lo_p=1.5, lo_n=1.5, sp_clk=0.6, rp_stb=0.6,
)

# wordline clamp, on while ISO = 1: it only holds a line that its driver leaves low, so it is small
CLAMP_W = 0.3
# a write wordline's wire: 5.98 fF along each extracted tile, four tiles, and about 0.64 fF between tiles
# (2.3 um at the extraction's 0.28 fF/um)
REPLICA_WIRE_FF = 27

L = []
o = L.append
ports = "A0 A1 A2 A3 RE WE RDY CLK " + " ".join(f"RWL{i}" for i in range(16)) + " " + \
        " ".join(f"WWL{i}" for i in range(16)) + " WSTB RSTB LOPEN ISO VDD VSS"
o("* vhr_rowdec: input latches, 2-to-4 predecoders, NAND3 wordline drivers and the access strobes")
o("* typed out by cells/gen_rowdec.py, edit the generator and not this file")
o("")
o(f".subckt vhr_rowdec {ports}")
o("")

o("* enables gated by RDY")
for e in ("RE", "WE"):
    o(dev(f"X{e}GP1", f"{e}GN", e, "VDD", "p", 0.15))
    o(dev(f"X{e}GP2", f"{e}GN", "RDY", "VDD", "p", 0.15))
    o(dev(f"X{e}GN1", f"{e}GN", e, f"{e}GS", "n", 0.15))
    o(dev(f"X{e}GN2", f"{e}GS", "RDY", "VSS", "n", 0.15))
    o(dev(f"X{e}GIP", f"{e}G", f"{e}GN", "VDD", "p", 0.3))
    o(dev(f"X{e}GIN", f"{e}G", f"{e}GN", "VSS", "n", 0.15))
o("")

o("* latch enable LI = !(CLK | RSTB | WSTB), from the port strobes so the latches reopen after both are low")
o("* only the clock input must pull LI down fast, the strobe inputs merely hold it low after CLK falls")
o(dev("XLOP1", "LOP1", "CLK", "VDD", "p", S["nor_p"]))
o(dev("XLOP2", "LOP2", "RSTB", "LOP1", "p", S["nor_p"]))
o(dev("XLOP3", "LI", "WSTB", "LOP2", "p", S["nor_p"]))
o(dev("XLON1", "LI", "CLK", "VSS", "n", S["nor_clk_n"]))
o(dev("XLON2", "LI", "RSTB", "VSS", "n", S["nor_stb_n"]))
o(dev("XLON3", "LI", "WSTB", "VSS", "n", S["nor_stb_n"]))
o(dev("XLIBP", "LIB", "LI", "VDD", "p", S["lib_p"]))
o(dev("XLIBN", "LIB", "LI", "VSS", "n", S["lib_n"]))
o("")
o("* LOPEN for 16 write drivers and 16 sense blocks: its own gate, one stage from CLK like LI, to keep their hold short")
o(dev("XLPP1", "LPP1", "CLK", "VDD", "p", S["lo_p"]))
o(dev("XLPP2", "LPP2", "RSTB", "LPP1", "p", S["lo_p"]))
o(dev("XLPP3", "LOPEN", "WSTB", "LPP2", "p", S["lo_p"]))
o(dev("XLPN1", "LOPEN", "CLK", "VSS", "n", S["lo_n"]))
o(dev("XLPN2", "LOPEN", "RSTB", "VSS", "n", 0.15))
o(dev("XLPN3", "LOPEN", "WSTB", "VSS", "n", 0.15))
o("")

o("* address inputs inverted ahead of the latches: the stage also covers the LI to LIB skew at the hold edge")
for k in range(4):
    o(dev(f"XA{k}DP", f"A{k}N", f"A{k}", "VDD", "p", 0.3))
    o(dev(f"XA{k}DN", f"A{k}N", f"A{k}", "VSS", "n", 0.15))
o("")
o("* transparent latches, open while LI = 1; S = !IN holds through the clocked feedback, Q = IN")
for b, d, sn, q in (("A0", "A0N", "A0L", "A0B"), ("A1", "A1N", "A1L", "A1B"), ("A2", "A2N", "A2L", "A2B"),
                    ("A3", "A3N", "A3L", "A3B"), ("RE", "REG", "REB", "REL"), ("WE", "WEG", "WEB", "WEL")):
    o(dev(f"X{b}IP1", f"{b}IP", d, "VDD", "p", S["lip"]))
    o(dev(f"X{b}IP2", sn, "LIB", f"{b}IP", "p", S["lip"]))
    o(dev(f"X{b}IN2", sn, "LI", f"{b}IN", "n", S["lin"]))
    o(dev(f"X{b}IN1", f"{b}IN", d, "VSS", "n", S["lin"]))
    o(dev(f"X{b}QP", q, sn, "VDD", "p", 0.3))
    o(dev(f"X{b}QN", q, sn, "VSS", "n", 0.15))
    o(dev(f"X{b}FP1", f"{b}FP", q, "VDD", "p", 0.15))
    o(dev(f"X{b}FP2", sn, "LI", f"{b}FP", "p", 0.15))
    o(dev(f"X{b}FN2", sn, "LIB", f"{b}FN", "n", 0.15))
    o(dev(f"X{b}FN1", f"{b}FN", q, "VSS", "n", 0.15))
o("")

o("* ISO resets the enables to disabled, so a latch that powers up closed (CLK high) fires no strobe or wordline;")
o("* 0.6 um against the 0.3 um pull-up of the latch's output inverter")
o(dev("XRERST", "REL", "ISO", "VSS", "n", 0.6))
o(dev("XWERST", "WEL", "ISO", "VSS", "n", 0.6))
o("")

o("* read only when not writing, RDEN = REL & !WEL")
o(dev("XRDP1", "RDP", "REB", "VDD", "p", 0.3))
o(dev("XRDP2", "RDEN", "WEL", "RDP", "p", 0.3))
o(dev("XRDN1", "RDEN", "REB", "VSS", "n", 0.15))
o(dev("XRDN2", "RDEN", "WEL", "VSS", "n", 0.15))
o("")

for nm, en in (("WS", "WEL"), ("RS", "RDEN")):
    o(f"* internal {'write' if nm == 'WS' else 'read'} strobe {nm}I = CLK & LIB & {en}, 4 um pull-up for {17 if nm == 'WS' else 16} row gates")
    o(dev(f"X{nm}P1", f"{nm}N", "CLK", "VDD", "p", S["sp_clk"]))
    o(dev(f"X{nm}P2", f"{nm}N", "LIB", "VDD", "p", S["sp"]))
    o(dev(f"X{nm}P3", f"{nm}N", en, "VDD", "p", S["sp"]))
    o(dev(f"X{nm}N1", f"{nm}N", "LIB", f"{nm}S1", "n", S["sn"]))
    o(dev(f"X{nm}N2", f"{nm}S1", "CLK", f"{nm}S2", "n", S["sn"]))
    o(dev(f"X{nm}N3", f"{nm}S2", en, "VSS", "n", S["sn"]))
    o(dev(f"X{nm}IP", f"{nm}I", f"{nm}N", "VDD", "p", S["si_p"]))
    o(dev(f"X{nm}IN", f"{nm}I", f"{nm}N", "VSS", "n", S["si_n"]))
    o("")

def row(name, pa, pb, stb, wl, wp, wn, wlen):
    o(dev(f"X{name}P1", f"{name}N", stb, "VDD", "p", S["rp"]))
    o(dev(f"X{name}P2", f"{name}N", pa, "VDD", "p", S["rpa"]))
    o(dev(f"X{name}P3", f"{name}N", pb, "VDD", "p", S["rpa"]))
    o(dev(f"X{name}N1", f"{name}N", stb, f"{name}S1", "n", S["rn"]))
    o(dev(f"X{name}N2", f"{name}S1", pb, f"{name}S2", "n", S["rn"]))
    o(dev(f"X{name}N3", f"{name}S2", pa, "VSS", "n", S["rn"]))
    o(dev(f"X{name}DP", wl, f"{name}N", "VDD", "p", wp, wlen))
    o(dev(f"X{name}DN", wl, f"{name}N", "VSS", "n", wn))
    o(dev(f"X{name}K", wl, "ISO", "VSS", "n", CLAMP_W))

o("* replica write wordline: one always-selected driver with a wordline's load")
o("* WSTB follows it, so the write bitline is released only once the wordlines are down: a cell on a high WWL")
o("* with both write bitlines at VDD loses its data at ff_hot")
row("RR", "VDD", "VDD", "WSI", "RWW", S["ww_p"], S["ww_n"], S["ww_l"])
o(f"* replica load: four 2.4 um gates for 32 access gates (16 fF against 14 fF), and the rest of a write wordline")
o(f"* as extracted along four drawn tiles with the wire between them ({REPLICA_WIRE_FF:g} fF), so that WSTB falls after")
o("* the real wordlines")
for k in range(4):
    o(dev(f"XRRC{k}", "VSS", "RWW", "VSS", "n", 2.4))
o(f"CRRW RWW VSS {REPLICA_WIRE_FF:g}f")
o("")
o("* strobe buffers for 16 write drivers and 16 sense blocks")
o("* WSTB is held at VSS while ISO = 1: the write drivers' idle pull-ups on VDD then hold the bitlines")
o(dev("XWSK", "WSTB", "ISO", "VSS", "n", 0.6))
o(dev("XWBP1", "WBN", "RWW", "VDD", "p", 0.6))
o(dev("XWBN1", "WBN", "RWW", "VSS", "n", 0.3))
o(dev("XWBP2", "WSTB", "WBN", "VDD", "p", 2.0))
o(dev("XWBN2", "WSTB", "WBN", "VSS", "n", 1.0))
o(dev("XRBP1", "RBN", "RSI", "VDD", "p", 0.6))
o(dev("XRBN1", "RBN", "RSI", "VSS", "n", 0.3))
o(dev("XRBP2", "RSTB", "RBN", "VDD", "p", 2.0))
o(dev("XRBN2", "RSTB", "RBN", "VSS", "n", 1.0))
o("")

o("* predecoders, one-hot high: PA from A1 A0, PB from A3 A2")
for grp, hi, lo in (("PA", "A1", "A0"), ("PB", "A3", "A2")):
    for k in range(4):
        h = hi + ("L" if k & 2 else "B")
        l_ = lo + ("L" if k & 1 else "B")
        n = f"{grp}{k}"
        o(dev(f"X{n}P1", f"{n}N", h, "VDD", "p", 0.3))
        o(dev(f"X{n}P2", f"{n}N", l_, "VDD", "p", 0.3))
        o(dev(f"X{n}N1", f"{n}N", h, f"{n}S", "n", 0.3))
        o(dev(f"X{n}N2", f"{n}S", l_, "VSS", "n", 0.3))
        o(dev(f"X{n}IP", n, f"{n}N", "VDD", "p", S["pd_p"]))
        o(dev(f"X{n}IN", n, f"{n}N", "VSS", "n", S["pd_n"]))
o("")

o("* write wordlines, NAND3(PA, PB, WSI), driver for about 41 fF (32 access gates, the extracted wire and the wire")
o("* between tiles) and the clamp that ISO turns on")
o("* every idle driver leaks through its pull-up, so it is 2.4 um at L = 0.18 um: a third of the off-current")
o("* of a minimum-length device for 0.6 of its drive")
for r in range(16):
    row(f"W{r}", f"PA{r % 4}", f"PB{r // 4}", "WSI", f"WWL{r}", S["ww_p"], S["ww_n"], S["ww_l"])
o("")
o("* read wordlines, driver for 17 fF and clamp")
for r in range(16):
    row(f"R{r}", f"PA{r % 4}", f"PB{r // 4}", "RSI", f"RWL{r}", S["rw_p"], S["rw_n"], S["rw_l"])
o("")
o(".ends vhr_rowdec")
(HERE / "vhr_rowdec.sp").write_text("\n".join(L) + "\n")
