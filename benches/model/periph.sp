model periph: sleep current of the periphery powered, as in light sleep, over temperature and supply, at DC;
* periph_deep.sp gives the deep sleep's, powered down

* every block on one source; CLK stopped low, address, enables and data low, SLEEP and DEEP high; the decoder's RDY
* held low, as the controller holds it asleep
VP VP 0 {vdd}
VSS VSS 0 0

XDEC VSS VSS VSS VSS VSS VSS VSS VSS RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WSTB RSTB LOPEN VSS VP VSS vhr_rowdec

* write drivers idle, holding both write bitlines high
XWD0 VSS LOPEN WSTB WBL0 WBLB0 VP VP VSS vhr_wdrv
XWD1 VSS LOPEN WSTB WBL1 WBLB1 VP VP VSS vhr_wdrv
XWD2 VSS LOPEN WSTB WBL2 WBLB2 VP VP VSS vhr_wdrv
XWD3 VSS LOPEN WSTB WBL3 WBLB3 VP VP VSS vhr_wdrv
XWD4 VSS LOPEN WSTB WBL4 WBLB4 VP VP VSS vhr_wdrv
XWD5 VSS LOPEN WSTB WBL5 WBLB5 VP VP VSS vhr_wdrv
XWD6 VSS LOPEN WSTB WBL6 WBLB6 VP VP VSS vhr_wdrv
XWD7 VSS LOPEN WSTB WBL7 WBLB7 VP VP VSS vhr_wdrv
XWD8 VSS LOPEN WSTB WBL8 WBLB8 VP VP VSS vhr_wdrv
XWD9 VSS LOPEN WSTB WBL9 WBLB9 VP VP VSS vhr_wdrv
XWD10 VSS LOPEN WSTB WBL10 WBLB10 VP VP VSS vhr_wdrv
XWD11 VSS LOPEN WSTB WBL11 WBLB11 VP VP VSS vhr_wdrv
XWD12 VSS LOPEN WSTB WBL12 WBLB12 VP VP VSS vhr_wdrv
XWD13 VSS LOPEN WSTB WBL13 WBLB13 VP VP VSS vhr_wdrv
XWD14 VSS LOPEN WSTB WBL14 WBLB14 VP VP VSS vhr_wdrv
XWD15 VSS LOPEN WSTB WBL15 WBLB15 VP VP VSS vhr_wdrv

* read columns parked, each output latch holding the last word read (a checkerboard asked of the operating point;
* the bench takes either value in each latch, whose leakage barely differs, but not a latch left half-way)
XRS0 RBL0 LOPEN PARK RSTB Q0 VSS VP VSS vhr_rdsense
XRS1 RBL1 LOPEN PARK RSTB Q1 VSS VP VSS vhr_rdsense
XRS2 RBL2 LOPEN PARK RSTB Q2 VSS VP VSS vhr_rdsense
XRS3 RBL3 LOPEN PARK RSTB Q3 VSS VP VSS vhr_rdsense
XRS4 RBL4 LOPEN PARK RSTB Q4 VSS VP VSS vhr_rdsense
XRS5 RBL5 LOPEN PARK RSTB Q5 VSS VP VSS vhr_rdsense
XRS6 RBL6 LOPEN PARK RSTB Q6 VSS VP VSS vhr_rdsense
XRS7 RBL7 LOPEN PARK RSTB Q7 VSS VP VSS vhr_rdsense
XRS8 RBL8 LOPEN PARK RSTB Q8 VSS VP VSS vhr_rdsense
XRS9 RBL9 LOPEN PARK RSTB Q9 VSS VP VSS vhr_rdsense
XRS10 RBL10 LOPEN PARK RSTB Q10 VSS VP VSS vhr_rdsense
XRS11 RBL11 LOPEN PARK RSTB Q11 VSS VP VSS vhr_rdsense
XRS12 RBL12 LOPEN PARK RSTB Q12 VSS VP VSS vhr_rdsense
XRS13 RBL13 LOPEN PARK RSTB Q13 VSS VP VSS vhr_rdsense
XRS14 RBL14 LOPEN PARK RSTB Q14 VSS VP VSS vhr_rdsense
XRS15 RBL15 LOPEN PARK RSTB Q15 VSS VP VSS vhr_rdsense
.nodeset v(xrs0.ln)={vdd} v(xrs0.lb)={0}
.nodeset v(xrs1.ln)={0} v(xrs1.lb)={vdd}
.nodeset v(xrs2.ln)={vdd} v(xrs2.lb)={0}
.nodeset v(xrs3.ln)={0} v(xrs3.lb)={vdd}
.nodeset v(xrs4.ln)={vdd} v(xrs4.lb)={0}
.nodeset v(xrs5.ln)={0} v(xrs5.lb)={vdd}
.nodeset v(xrs6.ln)={vdd} v(xrs6.lb)={0}
.nodeset v(xrs7.ln)={0} v(xrs7.lb)={vdd}
.nodeset v(xrs8.ln)={vdd} v(xrs8.lb)={0}
.nodeset v(xrs9.ln)={0} v(xrs9.lb)={vdd}
.nodeset v(xrs10.ln)={vdd} v(xrs10.lb)={0}
.nodeset v(xrs11.ln)={0} v(xrs11.lb)={vdd}
.nodeset v(xrs12.ln)={vdd} v(xrs12.lb)={0}
.nodeset v(xrs13.ln)={0} v(xrs13.lb)={vdd}
.nodeset v(xrs14.ln)={vdd} v(xrs14.lb)={0}
.nodeset v(xrs15.ln)={0} v(xrs15.lb)={vdd}

* the controller, CLK stopped low, held in reset: every flop is then defined at DC (asleep, SLP, PARK and the state
* flops hold the other value, and its current differs by that)
XCTRL VSS VSS VP VP RDYI SLPI LIGHTI PARKI DSI VP VSS vhr_ctrl

* the controller's line drivers across the array, at their deep-sleep levels
XBRDY RDY VSS VP VSS sg13g2_buf_1
XBSLP SLP VP VP VSS sg13g2_buf_4
XBLIGHT LIGHT_N VP VP VSS sg13g2_buf_4
XBPARK PARK VP VP VSS sg13g2_buf_4

.control
* by continuation from the operating point at -40 C and 1.08 V: supply swept inside, temperature outside, so that
* the output latches keep the state that the nodesets gave (an operating point at each point alone may leave them
* half-way)
dc VP 1.08 1.32 0.12 TEMP -40 85 31.25
* fifteen points: -40, -8.75, 22.5, 53.75 and 85 C, each at 1.08, 1.20 and 1.32 V, for the fit's floor and
* exponential need four temperatures or more
let i_p = -i(VP) * 1e12
let sup = v(VP)
let held = sup * 0
foreach d v(xrs0.ln)-v(xrs0.lb) v(xrs1.lb)-v(xrs1.ln) v(xrs2.ln)-v(xrs2.lb) v(xrs3.lb)-v(xrs3.ln) v(xrs4.ln)-v(xrs4.lb) v(xrs5.lb)-v(xrs5.ln) v(xrs6.ln)-v(xrs6.lb) v(xrs7.lb)-v(xrs7.ln) v(xrs8.ln)-v(xrs8.lb) v(xrs9.lb)-v(xrs9.ln) v(xrs10.ln)-v(xrs10.lb) v(xrs11.lb)-v(xrs11.ln) v(xrs12.ln)-v(xrs12.lb) v(xrs13.lb)-v(xrs13.ln) v(xrs14.ln)-v(xrs14.lb) v(xrs15.lb)-v(xrs15.ln)
  let dd = $d
  let held = held + (abs(dd) gt 0.5)
end
let k = 0
while k < length(sup)
  let p0 = -40 + 31.25 * floor(k / 3)
  let p1 = sup[k]
  let p2 = i_p[k]
  let p3 = held[k]
  echo "periph_point $&p0 $&p1 $&p2 $&p3"
  let k = k + 1
end
.endc

.end
