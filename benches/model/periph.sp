model periph: deep-sleep current of the periphery at three temperatures, at the supply that periph_state.sp gives

* every block on one source; CLK stopped low, address, enables and data low, SLEEP and DEEP high; the decoder's RDY
* held low, as the controller holds it asleep
VP VP 0 {vp}
VSS VSS 0 0

XDEC VSS VSS VSS VSS VSS VSS VSS VSS RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WSTB RSTB LOPEN VP VSS vhr_rowdec

* write drivers idle, holding both write bitlines high
XWD0 VSS LOPEN WSTB WBL0 WBLB0 VP VSS vhr_wdrv
XWD1 VSS LOPEN WSTB WBL1 WBLB1 VP VSS vhr_wdrv
XWD2 VSS LOPEN WSTB WBL2 WBLB2 VP VSS vhr_wdrv
XWD3 VSS LOPEN WSTB WBL3 WBLB3 VP VSS vhr_wdrv
XWD4 VSS LOPEN WSTB WBL4 WBLB4 VP VSS vhr_wdrv
XWD5 VSS LOPEN WSTB WBL5 WBLB5 VP VSS vhr_wdrv
XWD6 VSS LOPEN WSTB WBL6 WBLB6 VP VSS vhr_wdrv
XWD7 VSS LOPEN WSTB WBL7 WBLB7 VP VSS vhr_wdrv
XWD8 VSS LOPEN WSTB WBL8 WBLB8 VP VSS vhr_wdrv
XWD9 VSS LOPEN WSTB WBL9 WBLB9 VP VSS vhr_wdrv
XWD10 VSS LOPEN WSTB WBL10 WBLB10 VP VSS vhr_wdrv
XWD11 VSS LOPEN WSTB WBL11 WBLB11 VP VSS vhr_wdrv
XWD12 VSS LOPEN WSTB WBL12 WBLB12 VP VSS vhr_wdrv
XWD13 VSS LOPEN WSTB WBL13 WBLB13 VP VSS vhr_wdrv
XWD14 VSS LOPEN WSTB WBL14 WBLB14 VP VSS vhr_wdrv
XWD15 VSS LOPEN WSTB WBL15 WBLB15 VP VSS vhr_wdrv

* read columns parked, each output latch holding the last word read (a checkerboard, set in periph_state.sp)
XRS0 RBL0 LOPEN PARK RSTB Q0 VP VSS vhr_rdsense
XRS1 RBL1 LOPEN PARK RSTB Q1 VP VSS vhr_rdsense
XRS2 RBL2 LOPEN PARK RSTB Q2 VP VSS vhr_rdsense
XRS3 RBL3 LOPEN PARK RSTB Q3 VP VSS vhr_rdsense
XRS4 RBL4 LOPEN PARK RSTB Q4 VP VSS vhr_rdsense
XRS5 RBL5 LOPEN PARK RSTB Q5 VP VSS vhr_rdsense
XRS6 RBL6 LOPEN PARK RSTB Q6 VP VSS vhr_rdsense
XRS7 RBL7 LOPEN PARK RSTB Q7 VP VSS vhr_rdsense
XRS8 RBL8 LOPEN PARK RSTB Q8 VP VSS vhr_rdsense
XRS9 RBL9 LOPEN PARK RSTB Q9 VP VSS vhr_rdsense
XRS10 RBL10 LOPEN PARK RSTB Q10 VP VSS vhr_rdsense
XRS11 RBL11 LOPEN PARK RSTB Q11 VP VSS vhr_rdsense
XRS12 RBL12 LOPEN PARK RSTB Q12 VP VSS vhr_rdsense
XRS13 RBL13 LOPEN PARK RSTB Q13 VP VSS vhr_rdsense
XRS14 RBL14 LOPEN PARK RSTB Q14 VP VSS vhr_rdsense
XRS15 RBL15 LOPEN PARK RSTB Q15 VP VSS vhr_rdsense

* the controller, CLK stopped low, asleep in deep sleep: its state (periph_state.sp, written from the run of
* benches/model/ctrl.sp at 40 ns and scaled to this supply, vp) and the output latches' come in as initial
* conditions; the current is read at the transient's first point, the operating point with those nodes held (an
* operating point alone lets the output latches settle half-way at 85 C, and a transient from it would take
* microseconds to settle the leakage of the stacked nodes)
XCTRL VSS VP VP VP RDYI SLPI LIGHTI PARKI VP VSS vhr_ctrl
.include periph_state.sp

* the controller's line drivers across the array
XBRDY RDY RDYI VP VSS sg13g2_buf_1
XBSLP SLP SLPI VP VSS sg13g2_buf_4
XBLIGHT LIGHT_N LIGHTI VP VSS sg13g2_buf_4
XBPARK PARK PARKI VP VSS sg13g2_buf_4

.option method=gear reltol=1e-4 klu

.control
foreach t -40 27 85
  option temp=$t
  tran 1p 10p
  let i_p = -i(VP)[0] * 1e12
  let v_p = v(VP)[0]
  echo "periph_point $t $&v_p $&i_p"
end
.endc

.end
