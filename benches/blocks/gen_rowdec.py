#!/usr/bin/env python3
"""Types out benches/blocks/rowdec.sp, the row decoder's own bench."""

from pathlib import Path

T0 = 5.0      # first CLK rise, ns
P = 10.0      # period
E = 0.05      # pwl edge
walk = []     # (row, write, re)
for r in range(16):
    walk.append((r, 1, 1 if r >= 8 else 0))
    walk.append((r, 0, 1))
setup = [0.4, 0.3, 0.25, 0.2, 0.175, 0.15, 0.125, 0.1, 0.075, 0.05, 0.025, 0.0]
ncyc = len(walk) + 1 + len(setup)
tend = T0 + P * ncyc + 5

def pwl(events, init):
    # events: list of (t_ns, level 0/1), applied as edges of E
    s = [f"0 {{{init}*vdd}}"] if False else []
    pts = [(0.0, init)]
    cur = init
    for t, v in sorted(events):
        if v == cur:
            continue
        pts.append((t, cur))
        pts.append((t + E, v))
        cur = v
    out = []
    for t, v in pts:
        out.append(f"{t:g}n {'{vdd}' if v else '0'}")
    return out

def wrap(name, node, pts):
    lines = [f"{name} {node} 0 pwl("]
    line = "+"
    for p in pts:
        if len(line) + len(p) > 110:
            lines.append(line)
            line = "+"
        line += " " + p
    lines.append(line + ")")
    lines[0] = lines[0] + lines[1][2:]
    del lines[1]
    return "\n".join(lines)

clk = []
for k in range(ncyc):
    clk.append((T0 + P * k, 1))
    clk.append((T0 + P * k + P / 2, 0))

a = {i: [] for i in range(4)}
re, we, rdy = [], [], []
# cycle k inputs set 0.1 ns after rise k-1 (the hold edge), at t=0 for k = 0
for k, (r, w, e) in enumerate(walk):
    t = 0.0 if k == 0 else T0 + P * (k - 1) + 0.1
    for i in range(4):
        a[i].append((t, (r >> i) & 1))
    we.append((t, w)); re.append((t, e)); rdy.append((t, 1))
k = len(walk)
t = T0 + P * (k - 1) + 0.1
we.append((t, 1)); re.append((t, 1)); rdy.append((t, 0))
for i in range(4):
    a[i].append((t, (5 >> i) & 1))
for j, su in enumerate(setup):
    k = len(walk) + 1 + j
    t = T0 + P * (k - 1) + 1.0
    we.append((t, 1)); re.append((t, 0)); rdy.append((t, 1))
    for i in range(4):
        a[i].append((t, (3 >> i) & 1))
    for i in range(4):
        a[i].append((T0 + P * k - su, (12 >> i) & 1))
k = ncyc
t = T0 + P * (k - 1) + 1.0
we.append((t, 0)); re.append((t, 0)); rdy.append((t, 0))

def init(ev):
    return sorted(ev)[0][1] if sorted(ev)[0][0] == 0 else 0

L = []
o = L.append
o("vhr_rowdec unit bench: 16-row walk of reads and writes, setup of a row change, phase order")
o("* typed out by benches/blocks/gen_rowdec.py, edit the generator and not this file")
o("")
o("* pins through kit buffers")
o(wrap("VCLK", "CLKI", pwl(clk, 0)))
for i in range(4):
    o(wrap(f"VA{i}", f"A{i}I", pwl(a[i], init(a[i]))))
o(wrap("VRE", "REI", pwl(re, init(re))))
o(wrap("VWE", "WEI", pwl(we, init(we))))
o(wrap("VRDY", "RDYI", pwl(rdy, init(rdy))))
o("XBCLK CLK CLKI VDD VSS sg13g2_buf_1")
for i in range(4):
    o(f"XBA{i} A{i} A{i}I VDD VSS sg13g2_buf_1")
o("XBRE RE REI VDD VSS sg13g2_buf_1")
o("XBWE WE WEI VDD VSS sg13g2_buf_1")
o("XBRDY RDY RDYI VDD VSS sg13g2_buf_1")
o("")
o("VDD VDD VSS {vdd}")
o("VSS VSS 0 0")

o("")
rw = " ".join(f"RWL{i}" for i in range(16))
ww = " ".join(f"WWL{i}" for i in range(16))
o(f"XDEC A0 A1 A2 A3 RE WE RDY CLK {rw}")
o(f"+ {ww} WSTB RSTB LOPEN VSS VDD VSS vhr_rowdec")
o("")
o("* row 3 is a real row of 16 cells, data written from fixed bitlines")
for c in range(16):
    o(f"XC{c} WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t")
o("XGATE VGND VSS VDD VDD VSS vhr_gate")
o("* estimated wordline wire")
o("CWW3 WWL3 VSS 12f")
o("CRW3 RWL3 VSS 12f")
o("")
o("* other rows: 16 cells' gates (14 fF on WWL, 5 fF on RWL, charge over swing at tt) and 12 fF of estimated wire")
for r in range(16):
    if r != 3:
        o(f"CWW{r} WWL{r} VSS 26f")
for r in range(16):
    if r != 3:
        o(f"CRW{r} RWL{r} VSS 17f")
o("")
o("* strobe and LOPEN loads: one real write driver and one real sense block, the other 15 of each as their pin")
o("* charge over swing at tt (WSTB 3.3 fF, LOPEN 1.25 fF and 1.23 fF, RSTB 1.03 fF), plus 10 fF of estimated wire")
o("XWDRV VSS LOPEN WSTB WBL WBLB VDD VDD VSS vhr_wdrv")
o("CWBL WBL VSS 11f")
o("CWBLB WBLB VSS 11f")
o("XSENSE RBL LOPEN VSS RSTB Q VSS VDD VSS vhr_rdsense")
o("CRBL RBL VSS 20f")
o("CWSTB WSTB VSS 60f")
o("CLOPEN LOPEN VSS 47f")
o("CRSTB RSTB VSS 25f")
o("")
o(".csparam supply = {vdd}")
o(".option method=gear reltol=1e-4")
o("")
o(".control")
names = " ".join(f"v(WWL{i})" for i in range(16)) + " " + " ".join(f"v(RWL{i})" for i in range(16))
o(f"save v(CLK) v(WSTB) v(RSTB) v(LOPEN) v(WBL) {names}")
o(f"tran 5p {tend:g}n 0 50p")
o("let half = supply / 2")
o("")
o("* walk: cycle k reads or writes row floor(k / 2), the inputs move 0.1 ns after each CLK rise")
o("let worst = 0")
o("let rows_ok = 0")
o("let t_rise_max = 0")
o("let t_fall_max = 0")
o("let k = 0")
o(f"while k lt {len(walk)}")
o(f"  let t1 = {T0}e-9 + k * {P}e-9")
o(f"  let t2 = t1 + {P}e-9")
o("  let win = (time ge t1) * (time lt t2)")
o("  let sel = floor(k / 2) + 16 * (k - 2 * floor(k / 2))")
o("  let n = k + 1")
o("  let idx = 0")
allwl = " ".join(f"WWL{i}" for i in range(16)) + " " + " ".join(f"RWL{i}" for i in range(16))
o(f"  foreach wl {allwl}")
o("    let peak = vecmax(v($wl) * win)")
o("    if idx = sel")
o("      if peak gt 0.9 * supply")
o("        let rows_ok = rows_ok + 1")
o("      end")
o("      meas tran t_up trig v(CLK) val=$&half rise=$&n targ v($wl) val=$&half rise=1")
o("      meas tran t_down trig v(CLK) val=$&half fall=$&n targ v($wl) val=$&half fall=1")
o("      if t_up gt t_rise_max")
o("        let t_rise_max = t_up")
o("      end")
o("      if t_down gt t_fall_max")
o("        let t_fall_max = t_down")
o("      end")
o("    else")
o("      if peak gt worst")
o("        let worst = peak")
o("      end")
o("    end")
o("    let idx = idx + 1")
o("  end")
o("  let k = k + 1")
o("end")
o("")
o("* RDY = 0 with RE = WE = 1: no wordline may rise")
kq = len(walk)
o(f"let t1 = {T0}e-9 + {kq} * {P}e-9")
o(f"let t2 = t1 + {P}e-9")
o("let win = (time ge t1) * (time lt t2)")
o(f"foreach wl {allwl}")
o("  let peak = vecmax(v($wl) * win)")
o("  if peak gt worst")
o("    let worst = peak")
o("  end")
o("end")
o("")
o("* row 3 on its real load: write in cycle 6, read in cycle 7")
o("meas tran t_wwl trig v(CLK) val=$&half rise=7 targ v(WWL3) val=$&half rise=1")
o("meas tran t_rwl trig v(CLK) val=$&half rise=8 targ v(RWL3) val=$&half rise=1")
o("meas tran t_wwl_fall trig v(CLK) val=$&half fall=7 targ v(WWL3) val=$&half fall=1")
o("")
o("* phase order in the same cycles: strobes rise after LOPEN falls, LOPEN rises after the strobe falls,")
o("* and the write bitline is released only after the wordline is down")
o("let lo = 0.1 * supply")
o("meas tran t_lopen_fall when v(LOPEN)=$&half fall=7")
o("meas tran t_wstb_rise when v(WSTB)=$&half rise=4")
o("meas tran t_wstb_fall when v(WSTB)=$&half fall=4")
o("meas tran t_lopen_rise when v(LOPEN)=$&half rise=7")
o("meas tran t_lopen_fall_read when v(LOPEN)=$&half fall=8")
o("meas tran t_rstb_rise when v(RSTB)=$&half rise=4")
o("meas tran t_rstb_fall when v(RSTB)=$&half fall=4")
o("meas tran t_lopen_rise_read when v(LOPEN)=$&half rise=8")
o("meas tran t_wwl_low when v(WWL3)=$&lo fall=1")
o("meas tran t_wbl_release when v(WBL)=$&half rise=4")
o("")
o("* setup: A moves from row 3 to row 12 at t_su before CLK rise, WE = 1")
o("let t_su_min = 1")
o("let passing = 1")
o("let j = 0")
o("compose sus values " + " ".join(f"{s:g}" for s in setup))
o("let j = 0")
o("foreach name " + " ".join((f"{int(round(s * 1000))}ps" if s >= 0 else f"minus{int(round(-s * 1000))}ps") for s in setup))
o(f"  let t1 = {T0}e-9 + ({len(walk) + 1} + j) * {P}e-9")
o(f"  let t2 = t1 + {P / 2}e-9")
o("  let win = (time ge t1) * (time lt t2)")
o("  let peak3 = vecmax(v(WWL3) * win) * 1000")
o("  let peak12 = vecmax(v(WWL12) * win) * 1000")
o("  let other = 0")
o("  foreach wl " + " ".join(f"WWL{i}" for i in range(16) if i not in (3, 12)) + " " + " ".join(f"RWL{i}" for i in range(16)))
o("    let peak = vecmax(v($wl) * win) * 1000")
o("    if peak gt other")
o("      let other = peak")
o("    end")
o("  end")
o('  echo "setup_wwl3_mv_$name = $&peak3"')
o('  echo "setup_wwl12_mv_$name = $&peak12"')
o('  echo "setup_other_mv_$name = $&other"')
o("  if passing = 1")
o("    if peak3 lt 100 and other lt 100 and peak12 gt 900 * supply")
o("      let t_su_min = sus[j]")
o("    else")
o("      let passing = 0")
o("    end")
o("  end")
o("  let j = j + 1")
o("end")
o("")

o("let t_clk_wwl_ns = t_wwl * 1e9")
o("let t_clk_rwl_ns = t_rwl * 1e9")
o("let t_clk_wl_max_ns = t_rise_max * 1e9")
o("let t_clk_fall_wl_ns = t_fall_max * 1e9")
o("let max_unselected_wl_mv = worst * 1000")
o("let t_lopen_to_wstb_ns = (t_wstb_rise - t_lopen_fall) * 1e9")
o("let t_lopen_to_rstb_ns = (t_rstb_rise - t_lopen_fall_read) * 1e9")
o("let t_wstb_to_lopen_ns = (t_lopen_rise - t_wstb_fall) * 1e9")
o("let t_rstb_to_lopen_ns = (t_lopen_rise_read - t_rstb_fall) * 1e9")
o("let t_wwl_low_to_wbl_ns = (t_wbl_release - t_wwl_low) * 1e9")

o("echo \"t_clk_wwl_ns = $&t_clk_wwl_ns\"")
o("echo \"t_clk_rwl_ns = $&t_clk_rwl_ns\"")
o("echo \"t_clk_wl_max_ns = $&t_clk_wl_max_ns\"")
o("echo \"t_clk_fall_wl_ns = $&t_clk_fall_wl_ns\"")
o("echo \"rows_ok = $&rows_ok\"")
o("echo \"max_unselected_wl_mv = $&max_unselected_wl_mv\"")
o("echo \"t_lopen_to_wstb_ns = $&t_lopen_to_wstb_ns\"")
o("echo \"t_lopen_to_rstb_ns = $&t_lopen_to_rstb_ns\"")
o("echo \"t_wstb_to_lopen_ns = $&t_wstb_to_lopen_ns\"")
o("echo \"t_rstb_to_lopen_ns = $&t_rstb_to_lopen_ns\"")
o("echo \"t_wwl_low_to_wbl_ns = $&t_wwl_low_to_wbl_ns\"")
o("if t_su_min lt 1")
o("  echo \"t_su_min_ns = $&t_su_min\"")
o("else")
o(f"  echo \"t_su_min_ns = not reached at {setup[0]:g} ns\"")
o("end")

o(".endc")
o("")
o(".end")
(Path(__file__).resolve().parent / "rowdec.sp").write_text("\n".join(L) + "\n")
