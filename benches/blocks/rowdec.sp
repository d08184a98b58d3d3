vhr_rowdec unit bench: 16-row walk of reads and writes, setup of a row change, phase order
* typed out by benches/blocks/gen_rowdec.py, edit the generator and not this file

* pins through kit buffers
VCLK CLKI 0 pwl(0n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd}
+ 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd}
+ 60n {vdd} 60.05n 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 75n 0 75.05n {vdd} 80n {vdd} 80.05n 0 85n 0
+ 85.05n {vdd} 90n {vdd} 90.05n 0 95n 0 95.05n {vdd} 100n {vdd} 100.05n 0 105n 0 105.05n {vdd} 110n {vdd}
+ 110.05n 0 115n 0 115.05n {vdd} 120n {vdd} 120.05n 0 125n 0 125.05n {vdd} 130n {vdd} 130.05n 0 135n 0
+ 135.05n {vdd} 140n {vdd} 140.05n 0 145n 0 145.05n {vdd} 150n {vdd} 150.05n 0 155n 0 155.05n {vdd} 160n {vdd}
+ 160.05n 0 165n 0 165.05n {vdd} 170n {vdd} 170.05n 0 175n 0 175.05n {vdd} 180n {vdd} 180.05n 0 185n 0
+ 185.05n {vdd} 190n {vdd} 190.05n 0 195n 0 195.05n {vdd} 200n {vdd} 200.05n 0 205n 0 205.05n {vdd} 210n {vdd}
+ 210.05n 0 215n 0 215.05n {vdd} 220n {vdd} 220.05n 0 225n 0 225.05n {vdd} 230n {vdd} 230.05n 0 235n 0
+ 235.05n {vdd} 240n {vdd} 240.05n 0 245n 0 245.05n {vdd} 250n {vdd} 250.05n 0 255n 0 255.05n {vdd} 260n {vdd}
+ 260.05n 0 265n 0 265.05n {vdd} 270n {vdd} 270.05n 0 275n 0 275.05n {vdd} 280n {vdd} 280.05n 0 285n 0
+ 285.05n {vdd} 290n {vdd} 290.05n 0 295n 0 295.05n {vdd} 300n {vdd} 300.05n 0 305n 0 305.05n {vdd} 310n {vdd}
+ 310.05n 0 315n 0 315.05n {vdd} 320n {vdd} 320.05n 0 325n 0 325.05n {vdd} 330n {vdd} 330.05n 0 335n 0
+ 335.05n {vdd} 340n {vdd} 340.05n 0 345n 0 345.05n {vdd} 350n {vdd} 350.05n 0 355n 0 355.05n {vdd} 360n {vdd}
+ 360.05n 0 365n 0 365.05n {vdd} 370n {vdd} 370.05n 0 375n 0 375.05n {vdd} 380n {vdd} 380.05n 0 385n 0
+ 385.05n {vdd} 390n {vdd} 390.05n 0 395n 0 395.05n {vdd} 400n {vdd} 400.05n 0 405n 0 405.05n {vdd} 410n {vdd}
+ 410.05n 0 415n 0 415.05n {vdd} 420n {vdd} 420.05n 0 425n 0 425.05n {vdd} 430n {vdd} 430.05n 0 435n 0
+ 435.05n {vdd} 440n {vdd} 440.05n 0 445n 0 445.05n {vdd} 450n {vdd} 450.05n 0)
VA0 A0I 0 pwl(0n 0 15.1n 0 15.15n {vdd} 35.1n {vdd} 35.15n 0 55.1n 0 55.15n {vdd} 75.1n {vdd} 75.15n 0 95.1n 0 95.15n {vdd}
+ 115.1n {vdd} 115.15n 0 135.1n 0 135.15n {vdd} 155.1n {vdd} 155.15n 0 175.1n 0 175.15n {vdd} 195.1n {vdd}
+ 195.15n 0 215.1n 0 215.15n {vdd} 235.1n {vdd} 235.15n 0 255.1n 0 255.15n {vdd} 275.1n {vdd} 275.15n 0
+ 295.1n 0 295.15n {vdd} 334.6n {vdd} 334.65n 0 336n 0 336.05n {vdd} 344.7n {vdd} 344.75n 0 346n 0
+ 346.05n {vdd} 354.75n {vdd} 354.8n 0 356n 0 356.05n {vdd} 364.8n {vdd} 364.85n 0 366n 0 366.05n {vdd}
+ 374.825n {vdd} 374.875n 0 376n 0 376.05n {vdd} 384.85n {vdd} 384.9n 0 386n 0 386.05n {vdd} 394.875n {vdd}
+ 394.925n 0 396n 0 396.05n {vdd} 404.9n {vdd} 404.95n 0 406n 0 406.05n {vdd} 414.925n {vdd} 414.975n 0 416n 0
+ 416.05n {vdd} 424.95n {vdd} 425n 0 426n 0 426.05n {vdd} 434.975n {vdd} 435.025n 0 436n 0 436.05n {vdd}
+ 445n {vdd} 445.05n 0)
VA1 A1I 0 pwl(0n 0 35.1n 0 35.15n {vdd} 75.1n {vdd} 75.15n 0 115.1n 0 115.15n {vdd} 155.1n {vdd} 155.15n 0 195.1n 0
+ 195.15n {vdd} 235.1n {vdd} 235.15n 0 275.1n 0 275.15n {vdd} 315.1n {vdd} 315.15n 0 326n 0 326.05n {vdd}
+ 334.6n {vdd} 334.65n 0 336n 0 336.05n {vdd} 344.7n {vdd} 344.75n 0 346n 0 346.05n {vdd} 354.75n {vdd}
+ 354.8n 0 356n 0 356.05n {vdd} 364.8n {vdd} 364.85n 0 366n 0 366.05n {vdd} 374.825n {vdd} 374.875n 0 376n 0
+ 376.05n {vdd} 384.85n {vdd} 384.9n 0 386n 0 386.05n {vdd} 394.875n {vdd} 394.925n 0 396n 0 396.05n {vdd}
+ 404.9n {vdd} 404.95n 0 406n 0 406.05n {vdd} 414.925n {vdd} 414.975n 0 416n 0 416.05n {vdd} 424.95n {vdd}
+ 425n 0 426n 0 426.05n {vdd} 434.975n {vdd} 435.025n 0 436n 0 436.05n {vdd} 445n {vdd} 445.05n 0)
VA2 A2I 0 pwl(0n 0 75.1n 0 75.15n {vdd} 155.1n {vdd} 155.15n 0 235.1n 0 235.15n {vdd} 326n {vdd} 326.05n 0 334.6n 0
+ 334.65n {vdd} 336n {vdd} 336.05n 0 344.7n 0 344.75n {vdd} 346n {vdd} 346.05n 0 354.75n 0 354.8n {vdd}
+ 356n {vdd} 356.05n 0 364.8n 0 364.85n {vdd} 366n {vdd} 366.05n 0 374.825n 0 374.875n {vdd} 376n {vdd}
+ 376.05n 0 384.85n 0 384.9n {vdd} 386n {vdd} 386.05n 0 394.875n 0 394.925n {vdd} 396n {vdd} 396.05n 0 404.9n 0
+ 404.95n {vdd} 406n {vdd} 406.05n 0 414.925n 0 414.975n {vdd} 416n {vdd} 416.05n 0 424.95n 0 425n {vdd}
+ 426n {vdd} 426.05n 0 434.975n 0 435.025n {vdd} 436n {vdd} 436.05n 0 445n 0 445.05n {vdd})
VA3 A3I 0 pwl(0n 0 155.1n 0 155.15n {vdd} 315.1n {vdd} 315.15n 0 334.6n 0 334.65n {vdd} 336n {vdd} 336.05n 0 344.7n 0
+ 344.75n {vdd} 346n {vdd} 346.05n 0 354.75n 0 354.8n {vdd} 356n {vdd} 356.05n 0 364.8n 0 364.85n {vdd}
+ 366n {vdd} 366.05n 0 374.825n 0 374.875n {vdd} 376n {vdd} 376.05n 0 384.85n 0 384.9n {vdd} 386n {vdd}
+ 386.05n 0 394.875n 0 394.925n {vdd} 396n {vdd} 396.05n 0 404.9n 0 404.95n {vdd} 406n {vdd} 406.05n 0
+ 414.925n 0 414.975n {vdd} 416n {vdd} 416.05n 0 424.95n 0 425n {vdd} 426n {vdd} 426.05n 0 434.975n 0
+ 435.025n {vdd} 436n {vdd} 436.05n 0 445n 0 445.05n {vdd})
VRE REI 0 pwl(0n 0 5.1n 0 5.15n {vdd} 15.1n {vdd} 15.15n 0 25.1n 0 25.15n {vdd} 35.1n {vdd} 35.15n 0 45.1n 0 45.15n {vdd}
+ 55.1n {vdd} 55.15n 0 65.1n 0 65.15n {vdd} 75.1n {vdd} 75.15n 0 85.1n 0 85.15n {vdd} 95.1n {vdd} 95.15n 0
+ 105.1n 0 105.15n {vdd} 115.1n {vdd} 115.15n 0 125.1n 0 125.15n {vdd} 135.1n {vdd} 135.15n 0 145.1n 0
+ 145.15n {vdd} 326n {vdd} 326.05n 0)
VWE WEI 0 pwl(0n {vdd} 5.1n {vdd} 5.15n 0 15.1n 0 15.15n {vdd} 25.1n {vdd} 25.15n 0 35.1n 0 35.15n {vdd} 45.1n {vdd}
+ 45.15n 0 55.1n 0 55.15n {vdd} 65.1n {vdd} 65.15n 0 75.1n 0 75.15n {vdd} 85.1n {vdd} 85.15n 0 95.1n 0
+ 95.15n {vdd} 105.1n {vdd} 105.15n 0 115.1n 0 115.15n {vdd} 125.1n {vdd} 125.15n 0 135.1n 0 135.15n {vdd}
+ 145.1n {vdd} 145.15n 0 155.1n 0 155.15n {vdd} 165.1n {vdd} 165.15n 0 175.1n 0 175.15n {vdd} 185.1n {vdd}
+ 185.15n 0 195.1n 0 195.15n {vdd} 205.1n {vdd} 205.15n 0 215.1n 0 215.15n {vdd} 225.1n {vdd} 225.15n 0
+ 235.1n 0 235.15n {vdd} 245.1n {vdd} 245.15n 0 255.1n 0 255.15n {vdd} 265.1n {vdd} 265.15n 0 275.1n 0
+ 275.15n {vdd} 285.1n {vdd} 285.15n 0 295.1n 0 295.15n {vdd} 305.1n {vdd} 305.15n 0 315.1n 0 315.15n {vdd}
+ 446n {vdd} 446.05n 0)
VRDY RDYI 0 pwl(0n {vdd} 315.1n {vdd} 315.15n 0 326n 0 326.05n {vdd} 446n {vdd} 446.05n 0)
XBCLK CLK CLKI VDD VSS sg13g2_buf_1
XBA0 A0 A0I VDD VSS sg13g2_buf_1
XBA1 A1 A1I VDD VSS sg13g2_buf_1
XBA2 A2 A2I VDD VSS sg13g2_buf_1
XBA3 A3 A3I VDD VSS sg13g2_buf_1
XBRE RE REI VDD VSS sg13g2_buf_1
XBWE WE WEI VDD VSS sg13g2_buf_1
XBRDY RDY RDYI VDD VSS sg13g2_buf_1

VDD VDD VSS {vdd}
VSS VSS 0 0

XDEC A0 A1 A2 A3 RE WE RDY CLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WSTB RSTB LOPEN VSS VDD VSS vhr_rowdec

* row 3 is a real row of 16 cells, data written from fixed bitlines
XC0 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC1 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC2 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC3 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC4 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC5 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC6 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC7 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC8 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC9 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC10 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC11 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC12 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC13 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC14 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XC15 WWL3 VSS VDD RWL3 VDD VGND VDD VSS vhr_cell8t
XGATE VGND VSS VDD VDD VSS vhr_gate
* estimated wordline wire
CWW3 WWL3 VSS 12f
CRW3 RWL3 VSS 12f

* other rows: 16 cells' gates (14 fF on WWL, 5 fF on RWL, charge over swing at tt) and 12 fF of estimated wire
CWW0 WWL0 VSS 26f
CWW1 WWL1 VSS 26f
CWW2 WWL2 VSS 26f
CWW4 WWL4 VSS 26f
CWW5 WWL5 VSS 26f
CWW6 WWL6 VSS 26f
CWW7 WWL7 VSS 26f
CWW8 WWL8 VSS 26f
CWW9 WWL9 VSS 26f
CWW10 WWL10 VSS 26f
CWW11 WWL11 VSS 26f
CWW12 WWL12 VSS 26f
CWW13 WWL13 VSS 26f
CWW14 WWL14 VSS 26f
CWW15 WWL15 VSS 26f
CRW0 RWL0 VSS 17f
CRW1 RWL1 VSS 17f
CRW2 RWL2 VSS 17f
CRW4 RWL4 VSS 17f
CRW5 RWL5 VSS 17f
CRW6 RWL6 VSS 17f
CRW7 RWL7 VSS 17f
CRW8 RWL8 VSS 17f
CRW9 RWL9 VSS 17f
CRW10 RWL10 VSS 17f
CRW11 RWL11 VSS 17f
CRW12 RWL12 VSS 17f
CRW13 RWL13 VSS 17f
CRW14 RWL14 VSS 17f
CRW15 RWL15 VSS 17f

* strobe and LOPEN loads: one real write driver and one real sense block, the other 15 of each as their pin
* charge over swing at tt (WSTB 3.3 fF, LOPEN 1.25 fF and 1.23 fF, RSTB 1.03 fF), plus 10 fF of estimated wire
XWDRV VSS LOPEN WSTB WBL WBLB VDD VDD VSS vhr_wdrv
CWBL WBL VSS 11f
CWBLB WBLB VSS 11f
XSENSE RBL LOPEN VSS RSTB Q VSS VDD VSS vhr_rdsense
CRBL RBL VSS 20f
CWSTB WSTB VSS 60f
CLOPEN LOPEN VSS 47f
CRSTB RSTB VSS 25f

.csparam supply = {vdd}
.option method=gear reltol=1e-4

.control
save v(CLK) v(WSTB) v(RSTB) v(LOPEN) v(WBL) v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7) v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15) v(RWL0) v(RWL1) v(RWL2) v(RWL3) v(RWL4) v(RWL5) v(RWL6) v(RWL7) v(RWL8) v(RWL9) v(RWL10) v(RWL11) v(RWL12) v(RWL13) v(RWL14) v(RWL15)
tran 5p 460n 0 50p
let half = supply / 2

* walk: cycle k reads or writes row floor(k / 2), the inputs move 0.1 ns after each CLK rise
let worst = 0
let rows_ok = 0
let t_rise_max = 0
let t_fall_max = 0
let k = 0
while k lt 32
  let t1 = 5.0e-9 + k * 10.0e-9
  let t2 = t1 + 10.0e-9
  let win = (time ge t1) * (time lt t2)
  let sel = floor(k / 2) + 16 * (k - 2 * floor(k / 2))
  let n = k + 1
  let idx = 0
  foreach wl WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
    let peak = vecmax(v($wl) * win)
    if idx = sel
      if peak gt 0.9 * supply
        let rows_ok = rows_ok + 1
      end
      meas tran t_up trig v(CLK) val=$&half rise=$&n targ v($wl) val=$&half rise=1
      meas tran t_down trig v(CLK) val=$&half fall=$&n targ v($wl) val=$&half fall=1
      if t_up gt t_rise_max
        let t_rise_max = t_up
      end
      if t_down gt t_fall_max
        let t_fall_max = t_down
      end
    else
      if peak gt worst
        let worst = peak
      end
    end
    let idx = idx + 1
  end
  let k = k + 1
end

* RDY = 0 with RE = WE = 1: no wordline may rise
let t1 = 5.0e-9 + 32 * 10.0e-9
let t2 = t1 + 10.0e-9
let win = (time ge t1) * (time lt t2)
foreach wl WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
  let peak = vecmax(v($wl) * win)
  if peak gt worst
    let worst = peak
  end
end

* row 3 on its real load: write in cycle 6, read in cycle 7
meas tran t_wwl trig v(CLK) val=$&half rise=7 targ v(WWL3) val=$&half rise=1
meas tran t_rwl trig v(CLK) val=$&half rise=8 targ v(RWL3) val=$&half rise=1
meas tran t_wwl_fall trig v(CLK) val=$&half fall=7 targ v(WWL3) val=$&half fall=1

* phase order in the same cycles: strobes rise after LOPEN falls, LOPEN rises after the strobe falls,
* and the write bitline is released only after the wordline is down
let lo = 0.1 * supply
meas tran t_lopen_fall when v(LOPEN)=$&half fall=7
meas tran t_wstb_rise when v(WSTB)=$&half rise=4
meas tran t_wstb_fall when v(WSTB)=$&half fall=4
meas tran t_lopen_rise when v(LOPEN)=$&half rise=7
meas tran t_lopen_fall_read when v(LOPEN)=$&half fall=8
meas tran t_rstb_rise when v(RSTB)=$&half rise=4
meas tran t_rstb_fall when v(RSTB)=$&half fall=4
meas tran t_lopen_rise_read when v(LOPEN)=$&half rise=8
meas tran t_wwl_low when v(WWL3)=$&lo fall=1
meas tran t_wbl_release when v(WBL)=$&half rise=4

* setup: A moves from row 3 to row 12 at t_su before CLK rise, WE = 1
let t_su_min = 1
let passing = 1
let j = 0
compose sus values 0.4 0.3 0.25 0.2 0.175 0.15 0.125 0.1 0.075 0.05 0.025 0
let j = 0
foreach name 400ps 300ps 250ps 200ps 175ps 150ps 125ps 100ps 75ps 50ps 25ps 0ps
  let t1 = 5.0e-9 + (33 + j) * 10.0e-9
  let t2 = t1 + 5.0e-9
  let win = (time ge t1) * (time lt t2)
  let peak3 = vecmax(v(WWL3) * win) * 1000
  let peak12 = vecmax(v(WWL12) * win) * 1000
  let other = 0
  foreach wl WWL0 WWL1 WWL2 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
    let peak = vecmax(v($wl) * win) * 1000
    if peak gt other
      let other = peak
    end
  end
  echo "setup_wwl3_mv_$name = $&peak3"
  echo "setup_wwl12_mv_$name = $&peak12"
  echo "setup_other_mv_$name = $&other"
  if passing = 1
    if peak3 lt 100 and other lt 100 and peak12 gt 900 * supply
      let t_su_min = sus[j]
    else
      let passing = 0
    end
  end
  let j = j + 1
end

let t_clk_wwl_ns = t_wwl * 1e9
let t_clk_rwl_ns = t_rwl * 1e9
let t_clk_wl_max_ns = t_rise_max * 1e9
let t_clk_fall_wl_ns = t_fall_max * 1e9
let max_unselected_wl_mv = worst * 1000
let t_lopen_to_wstb_ns = (t_wstb_rise - t_lopen_fall) * 1e9
let t_lopen_to_rstb_ns = (t_rstb_rise - t_lopen_fall_read) * 1e9
let t_wstb_to_lopen_ns = (t_lopen_rise - t_wstb_fall) * 1e9
let t_rstb_to_lopen_ns = (t_lopen_rise_read - t_rstb_fall) * 1e9
let t_wwl_low_to_wbl_ns = (t_wbl_release - t_wwl_low) * 1e9
echo "t_clk_wwl_ns = $&t_clk_wwl_ns"
echo "t_clk_rwl_ns = $&t_clk_rwl_ns"
echo "t_clk_wl_max_ns = $&t_clk_wl_max_ns"
echo "t_clk_fall_wl_ns = $&t_clk_fall_wl_ns"
echo "rows_ok = $&rows_ok"
echo "max_unselected_wl_mv = $&max_unselected_wl_mv"
echo "t_lopen_to_wstb_ns = $&t_lopen_to_wstb_ns"
echo "t_lopen_to_rstb_ns = $&t_lopen_to_rstb_ns"
echo "t_wstb_to_lopen_ns = $&t_wstb_to_lopen_ns"
echo "t_rstb_to_lopen_ns = $&t_rstb_to_lopen_ns"
echo "t_wwl_low_to_wbl_ns = $&t_wwl_low_to_wbl_ns"
if t_su_min lt 1
  echo "t_su_min_ns = $&t_su_min"
else
  echo "t_su_min_ns = not reached at 0.4 ns"
end
.endc

.end
