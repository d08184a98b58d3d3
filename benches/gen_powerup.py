#!/usr/bin/env python3
"""Types out benches/powerup.sp: the periphery powers up from deep sleep with CLK held high and the row decoder's
latches started on a write of the complement, then every word of a column of four extracted tiles is read back."""

from pathlib import Path

from stimulus import checkerboard

HERE = Path(__file__).resolve().parent

EDGE_NS = 0.05
PERIOD_NS = 10.0
RELEASE_NS = 2.0
CLK_FALL_NS = 20.0          # CLK held high from before the release until well after ISO falls
RDY_NS = 24.0               # the controller's RDY, as it leaves reset after ISO has fallen
FIRST_READ_NS = 30.0
COLUMNS = 4
ROW = 5                     # the row whose write the latches hold
# VDDP and the latches' high nodes start at 100 mV, between VDDP's settled levels in deep sleep at ff_hot (3 mV) and
# ss_cold (142 mV)
VDDP_START_V = 0.1
# the other 12 tiles' share of a row: their access or read gates and extracted wire, per line
WWL_REST_FF = 29
RWL_REST_FF = 23


def pwl(points):
    """A PWL from (time, level) steps with real edges; levels are 0, 1 (vdd) or a number of volts."""
    text = []
    last = None
    for time, level in points:
        value = "{vdd}" if level == 1 else ("0" if level == 0 else f"{level}")
        if last is not None and time > 0:
            text.append(f"{time:.3f}n {last}")
            text.append(f"{time + EDGE_NS:.3f}n {value}")
        else:
            text.append(f"{time:.3f}n {value}")
        last = value
    return "PWL(" + " ".join(text) + ")"


def schedule():
    reads = [(FIRST_READ_NS + PERIOD_NS * word, word) for word in range(16)]
    clock = [(0.0, 1), (CLK_FALL_NS, 0)]
    for rise, _ in reads:
        clock += [(rise - EDGE_NS / 2, 1), (rise + PERIOD_NS / 2 - EDGE_NS / 2, 0)]
    stop = reads[-1][0] + PERIOD_NS
    pins = {f"A{bit}": [(0.0, 0)] for bit in range(4)}
    pins["RE"] = [(0.0, 0), (FIRST_READ_NS - PERIOD_NS / 2 + 0.1, 1)]
    for rise, word in reads:
        for bit in range(4):
            pins[f"A{bit}"].append((rise - PERIOD_NS / 2 + 0.1, (word >> bit) & 1))
    return clock, pins, reads, stop


def deck():
    clock, pins, reads, stop = schedule()
    rows = range(16)
    lines = [
        "* powerup: the periphery powers up from deep sleep with CLK high, the decoder's latches on a write, read back",
        "* typed out by benches/gen_powerup.py, edit the generator and not this file",
        "",
        ".include macro/vhr_tile4x4.sp",
        ".include macro/vhr_array.sp",
        "",
        "VDD vdd 0 {vdd}",
        "VBENCH vbench 0 {vdd}",
        "",
        "* pins from PWL sources through kit buffers; the controller's outputs from buffers on VDDP, at their reset",
        "* values until RDY rises as the controller leaves reset",
        f"VCLK clk_src 0 {pwl(clock)}",
        "XBCLK clk clk_src vbench 0 sg13g2_buf_4",
        f"VSLEEP sleep_src 0 {pwl([(0.0, 1), (RELEASE_NS, 0)])}",
        "XBSLEEP sleep sleep_src vbench 0 sg13g2_buf_1",
        "XBRST rst_n vbench vbench 0 sg13g2_buf_1",
    ]
    for pin, steps in pins.items():
        lines += [f"V{pin} {pin.lower()}_src 0 {pwl(steps)}", f"XB{pin} {pin.lower()} {pin.lower()}_src vbench 0 sg13g2_buf_1"]
    lines += [
        "XBWE we 0 vbench 0 sg13g2_buf_1",
        f"VRDY rdy_src 0 {pwl([(0.0, 0), (RDY_NS, 1)])}",
        "XBRDY rdy_i rdy_src vddp 0 sg13g2_buf_1",
        "XBSLP slp_i 0 vddp 0 sg13g2_buf_1",
        "XBPARK park_i 0 vddp 0 sg13g2_buf_1",
        "XBLIGHT light_n_i vddp vddp 0 sg13g2_buf_1",
        "XBDS ds_set 0 vddp 0 sg13g2_buf_1",
    ]
    lines += [f"XBD{c} d{c} 0 vbench 0 sg13g2_buf_1" for c in range(COLUMNS)]
    lines += [
        "",
        "* always-on block, header, row decoder, four write drivers and read columns",
        "XAON sleep rst_n ds_set slp_i park_i light_n_i rdy_i vddp ds iso hdrg slp park light_n rdy rsti_n vdd 0 vhr_aon",
        "XPSW vddp hdrg vdd 0 vhr_psw",
        "XDEC a0 a1 a2 a3 re we rdy_i clk " + " ".join([f"rwl{r}" for r in rows] + [f"wwl{r}" for r in rows])
        + " wstb rstb lopen iso vddp 0 vhr_rowdec",
    ]
    lines += [f"XWD{c} d{c} lopen wstb wbl{c} wblb{c} vddp vdd 0 vhr_wdrv" for c in range(COLUMNS)]
    lines += [f"XRS{c} rbl{c} lopen park rstb q{c} iso vddp 0 vhr_rdsense" for c in range(COLUMNS)]
    lines += [f"XLQ{c} q{c}_load q{c} vbench 0 sg13g2_inv_1" for c in range(COLUMNS)]
    lines += [f"CQ{c} q{c} 0 10f" for c in range(COLUMNS)]
    lines += ["", "* a column of four tiles, rows 0 to 15 and bits 0 to 3"]
    for tile in range(4):
        wl = [f"wwl{4 * tile + r}" for r in range(4)] + [f"rwl{4 * tile + r}" for r in range(4)]
        bl = [f"wbl{c}" for c in range(COLUMNS)] + [f"wblb{c}" for c in range(COLUMNS)] + [f"rbl{c}" for c in range(COLUMNS)]
        lines.append(f"XT{tile} {' '.join(wl + bl)} slp light_n vdd 0 vhr_tile4x4")
    lines += ["", "* the rest of each row's load, estimated, and the wire between tiles from the array's estimate"]
    lines += [f"CWR{r} wwl{r} 0 {WWL_REST_FF}f" for r in rows]
    lines += [f"CRR{r} rwl{r} 0 {RWL_REST_FF}f" for r in rows]
    lines += ["XW " + " ".join([f"wwl{r}" for r in rows] + [f"rwl{r}" for r in rows]
                               + [f"wbl{c}" if c < COLUMNS else "vdd" for c in range(16)]
                               + [f"wblb{c}" if c < COLUMNS else "vdd" for c in range(16)]
                               + [f"rbl{c}" if c < COLUMNS else "0" for c in range(16)]) + " 0 vhr_array_wires"]
    lines += ["CLOPEN lopen 0 17.15f", "CWSTB wstb 0 17.15f", "CRSTB rstb 0 17.15f", "CPARK park 0 17.15f",
              "CSLP slp 0 17.15f", "CLIGHT_N light_n 0 17.15f", "CISO iso 0 34.94f"]

    word = checkerboard(ROW, inverse=True)
    ics = [f"v(vddp)={VDDP_START_V}"]
    high, low = VDDP_START_V, 0
    # the 32 wordlines start at VDDP's level too: settled in deep sleep at ss_cold with CLK stopped low, the whole
    # macro's DC point puts a write wordline that nothing clamps at 99.3 mV (the wake bench's start), so the clamps
    # must take them down before the window opens at 1 ns and hold them there while VDDP comes up
    ics += [f"v({kind}{r})={VDDP_START_V}" for kind in ("wwl", "rwl") for r in rows]
    # the decoder's latches hold a write of row 5 (RE and WE both latched), the write drivers the complement of its word
    ics += [f"v(xdec.wel)={high}", "v(xdec.web)=0", f"v(xdec.rel)={high}", "v(xdec.reb)=0"]
    for bit in range(4):
        level = (ROW >> bit) & 1
        ics += [f"v(xdec.a{bit}l)={high if level else low}", f"v(xdec.a{bit}b)={low if level else high}"]
    for c in range(COLUMNS):
        bit = (word >> c) & 1
        ics += [f"v(xwd{c}.dl)={high if bit else low}", f"v(xwd{c}.db)={low if bit else high}"]
    # deep sleep in the always-on block
    ics += ["v(ds)={vdd}", "v(xaon.dsb)=0", "v(hdrg)={vdd}", "v(xaon.vokn)={vdd}", "v(xaon.isob)=0",
            "v(iso)={vdd}", "v(slp)={vdd}", "v(park)={vdd}", "v(light_n)={vdd}", "v(xaon.rsn)={vdd}",
            "v(xaon.rdn)={vdd}", "v(xaon.slpn)=0", "v(xaon.parkn)=0", "v(xaon.lnn)=0"]
    ics += [f"v(wbl{c})={{vdd}}" for c in range(COLUMNS)] + [f"v(wblb{c})={{vdd}}" for c in range(COLUMNS)]
    # cells hold the checkerboard, their VGND near where the deep clamp holds it
    for tile in range(4):
        ics.append(f"v(xt{tile}.vgnd)=0.3")
        for r in range(4):
            for c in range(COLUMNS):
                bit = checkerboard(4 * tile + r) >> c & 1
                ics += [f"v(xt{tile}.xc{r}_{c}.q)={'{vdd}' if bit else 0.3}",
                        f"v(xt{tile}.xc{r}_{c}.qb)={0.3 if bit else '{vdd}'}"]
    lines += ["", "* asleep from the start: the always-on block in deep sleep, VDDP low, the latches on a write of row 5"]
    lines += [".ic " + " ".join(ics[k:k + 6]) for k in range(0, len(ics), 6)]

    half = "{vdd/2}"
    lines += ["", ".option method=gear reltol=1e-4 klu",
              ".save v(clk) v(sleep) v(vddp) v(iso) v(ds) v(hdrg) v(wstb) v(lopen) v(rdy_i) "
              + " ".join(f"v(q{c})" for c in range(COLUMNS)),
              ".save " + " ".join(f"v(wwl{r})" for r in rows), ".save " + " ".join(f"v(rwl{r})" for r in rows),
              f".tran 20p {stop:.1f}n 0 0.2n uic", ""]
    lines += [f".meas tran t_iso when v(iso)={half} fall=1",
              f".meas tran t_release_iso_ns param='(t_iso - {RELEASE_NS + EDGE_NS / 2:.3f}e-9) * 1e9'",
              f".meas tran vddp_start find v(vddp) at={RELEASE_NS}n",
              ".meas tran vddp_start_mv param='1e3 * vddp_start'"]
    wl_terms = []
    # from 1 ns: the start's first step lifts the wordlines from 100 to about 150 mV and the clamps take them to 0 V
    # by 0.9 ns (ss_cold); without them they stay at 125 to 145 mV and rise to about 164 mV as VDDP comes up
    for kind in ("wwl", "rwl"):
        for r in rows:
            name = f"{kind}{r}_max"
            lines.append(f".meas tran {name} max v({kind}{r}) from=1n to={FIRST_READ_NS - 1:.1f}n")
            wl_terms.append(name)
    # the highest of 32 maxima, as nested max()
    expr = wl_terms[0]
    for term in wl_terms[1:]:
        expr = f"max({expr}, {term})"
    lines.append(f".meas tran wl_powerup_max_mv param='1e3 * {expr}'")
    ok = []
    for rise, word_index in reads:
        expected = checkerboard(word_index)
        for c in range(COLUMNS):
            name = f"q{c}_r{word_index}"
            lines.append(f".meas tran {name} find v(q{c}) at={rise + PERIOD_NS / 2 - 0.1:.2f}n")
            ok.append(f"({name} > vdd/2)" if (expected >> c) & 1 else f"({name} < vdd/2)")
    # sixteen bits a line
    for k in range(0, len(ok), 16):
        lines.append(f".meas tran bits_ok_{k // 16} param='" + " + ".join(ok[k:k + 16]) + "'")
    lines.append(".meas tran bits_ok param='" + " + ".join(f"bits_ok_{k}" for k in range(len(ok) // 16)) + "'")
    lines += [".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "powerup.sp").write_text(deck())
