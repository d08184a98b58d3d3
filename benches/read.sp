read: access time of a 16-row column from the real wordline driver, and a read with a 10 us high phase

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp

VDD VDD 0 {vdd}
VSS VSS 0 0

* column of four tiles (columns 0 to 3) and the rest of row group 4 to 7 (columns 4 to 15), so that RWL4 to RWL7
* carry a full row of 16 read gates; write bitlines idle high, footers on, light clamps off
XT0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 VDD VDD VDD VDD VDD VDD VDD VDD RBL0 RBL1 RBL2 RBL3 VSS VDD VDD VSS vhr_tile4x4
XT1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 VDD VDD VDD VDD VDD VDD VDD VDD RBL0 RBL1 RBL2 RBL3 VSS VDD VDD VSS vhr_tile4x4
XT2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 VDD VDD VDD VDD VDD VDD VDD VDD RBL0 RBL1 RBL2 RBL3 VSS VDD VDD VSS vhr_tile4x4
XT3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 VDD VDD VDD VDD VDD VDD VDD VDD RBL0 RBL1 RBL2 RBL3 VSS VDD VDD VSS vhr_tile4x4
XT1_1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 VDD VDD VDD VDD VDD VDD VDD VDD RBL4 RBL5 RBL6 RBL7 VSS VDD VDD VSS vhr_tile4x4
XT1_2 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 VDD VDD VDD VDD VDD VDD VDD VDD RBL8 RBL9 RBL10 RBL11 VSS VDD VDD VSS vhr_tile4x4
XT1_3 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 VDD VDD VDD VDD VDD VDD VDD VDD RBL12 RBL13 RBL14 RBL15 VSS VDD VDD VSS vhr_tile4x4

* data set by initial conditions: column 0 holds 1 at row 5 and 0 elsewhere (15 leaking cells against a 1),
* column 1 holds 0 at row 5 and 1 elsewhere, the other columns a checkerboard
.ic v(xt0.xc0_0.q)=0 v(xt0.xc0_0.qb)={vdd} v(xt0.xc0_1.q)={vdd} v(xt0.xc0_1.qb)=0 v(xt0.xc0_2.q)=0 v(xt0.xc0_2.qb)={vdd} v(xt0.xc0_3.q)={vdd} v(xt0.xc0_3.qb)=0
.ic v(xt0.xc1_0.q)=0 v(xt0.xc1_0.qb)={vdd} v(xt0.xc1_1.q)={vdd} v(xt0.xc1_1.qb)=0 v(xt0.xc1_2.q)={vdd} v(xt0.xc1_2.qb)=0 v(xt0.xc1_3.q)=0 v(xt0.xc1_3.qb)={vdd}
.ic v(xt0.xc2_0.q)=0 v(xt0.xc2_0.qb)={vdd} v(xt0.xc2_1.q)={vdd} v(xt0.xc2_1.qb)=0 v(xt0.xc2_2.q)=0 v(xt0.xc2_2.qb)={vdd} v(xt0.xc2_3.q)={vdd} v(xt0.xc2_3.qb)=0
.ic v(xt0.xc3_0.q)=0 v(xt0.xc3_0.qb)={vdd} v(xt0.xc3_1.q)={vdd} v(xt0.xc3_1.qb)=0 v(xt0.xc3_2.q)={vdd} v(xt0.xc3_2.qb)=0 v(xt0.xc3_3.q)=0 v(xt0.xc3_3.qb)={vdd}
.ic v(xt1.xc0_0.q)=0 v(xt1.xc0_0.qb)={vdd} v(xt1.xc0_1.q)={vdd} v(xt1.xc0_1.qb)=0 v(xt1.xc0_2.q)=0 v(xt1.xc0_2.qb)={vdd} v(xt1.xc0_3.q)={vdd} v(xt1.xc0_3.qb)=0
.ic v(xt1.xc1_0.q)={vdd} v(xt1.xc1_0.qb)=0 v(xt1.xc1_1.q)=0 v(xt1.xc1_1.qb)={vdd} v(xt1.xc1_2.q)={vdd} v(xt1.xc1_2.qb)=0 v(xt1.xc1_3.q)=0 v(xt1.xc1_3.qb)={vdd}
.ic v(xt1.xc2_0.q)=0 v(xt1.xc2_0.qb)={vdd} v(xt1.xc2_1.q)={vdd} v(xt1.xc2_1.qb)=0 v(xt1.xc2_2.q)=0 v(xt1.xc2_2.qb)={vdd} v(xt1.xc2_3.q)={vdd} v(xt1.xc2_3.qb)=0
.ic v(xt1.xc3_0.q)=0 v(xt1.xc3_0.qb)={vdd} v(xt1.xc3_1.q)={vdd} v(xt1.xc3_1.qb)=0 v(xt1.xc3_2.q)={vdd} v(xt1.xc3_2.qb)=0 v(xt1.xc3_3.q)=0 v(xt1.xc3_3.qb)={vdd}
.ic v(xt2.xc0_0.q)=0 v(xt2.xc0_0.qb)={vdd} v(xt2.xc0_1.q)={vdd} v(xt2.xc0_1.qb)=0 v(xt2.xc0_2.q)=0 v(xt2.xc0_2.qb)={vdd} v(xt2.xc0_3.q)={vdd} v(xt2.xc0_3.qb)=0
.ic v(xt2.xc1_0.q)=0 v(xt2.xc1_0.qb)={vdd} v(xt2.xc1_1.q)={vdd} v(xt2.xc1_1.qb)=0 v(xt2.xc1_2.q)={vdd} v(xt2.xc1_2.qb)=0 v(xt2.xc1_3.q)=0 v(xt2.xc1_3.qb)={vdd}
.ic v(xt2.xc2_0.q)=0 v(xt2.xc2_0.qb)={vdd} v(xt2.xc2_1.q)={vdd} v(xt2.xc2_1.qb)=0 v(xt2.xc2_2.q)=0 v(xt2.xc2_2.qb)={vdd} v(xt2.xc2_3.q)={vdd} v(xt2.xc2_3.qb)=0
.ic v(xt2.xc3_0.q)=0 v(xt2.xc3_0.qb)={vdd} v(xt2.xc3_1.q)={vdd} v(xt2.xc3_1.qb)=0 v(xt2.xc3_2.q)={vdd} v(xt2.xc3_2.qb)=0 v(xt2.xc3_3.q)=0 v(xt2.xc3_3.qb)={vdd}
.ic v(xt3.xc0_0.q)=0 v(xt3.xc0_0.qb)={vdd} v(xt3.xc0_1.q)={vdd} v(xt3.xc0_1.qb)=0 v(xt3.xc0_2.q)=0 v(xt3.xc0_2.qb)={vdd} v(xt3.xc0_3.q)={vdd} v(xt3.xc0_3.qb)=0
.ic v(xt3.xc1_0.q)=0 v(xt3.xc1_0.qb)={vdd} v(xt3.xc1_1.q)={vdd} v(xt3.xc1_1.qb)=0 v(xt3.xc1_2.q)={vdd} v(xt3.xc1_2.qb)=0 v(xt3.xc1_3.q)=0 v(xt3.xc1_3.qb)={vdd}
.ic v(xt3.xc2_0.q)=0 v(xt3.xc2_0.qb)={vdd} v(xt3.xc2_1.q)={vdd} v(xt3.xc2_1.qb)=0 v(xt3.xc2_2.q)=0 v(xt3.xc2_2.qb)={vdd} v(xt3.xc2_3.q)={vdd} v(xt3.xc2_3.qb)=0
.ic v(xt3.xc3_0.q)=0 v(xt3.xc3_0.qb)={vdd} v(xt3.xc3_1.q)={vdd} v(xt3.xc3_1.qb)=0 v(xt3.xc3_2.q)={vdd} v(xt3.xc3_2.qb)=0 v(xt3.xc3_3.q)=0 v(xt3.xc3_3.qb)={vdd}
.ic v(xt1_1.xc0_0.q)=0 v(xt1_1.xc0_0.qb)={vdd} v(xt1_1.xc0_1.q)={vdd} v(xt1_1.xc0_1.qb)=0 v(xt1_1.xc0_2.q)=0 v(xt1_1.xc0_2.qb)={vdd} v(xt1_1.xc0_3.q)={vdd} v(xt1_1.xc0_3.qb)=0
.ic v(xt1_1.xc1_0.q)={vdd} v(xt1_1.xc1_0.qb)=0 v(xt1_1.xc1_1.q)=0 v(xt1_1.xc1_1.qb)={vdd} v(xt1_1.xc1_2.q)={vdd} v(xt1_1.xc1_2.qb)=0 v(xt1_1.xc1_3.q)=0 v(xt1_1.xc1_3.qb)={vdd}
.ic v(xt1_1.xc2_0.q)=0 v(xt1_1.xc2_0.qb)={vdd} v(xt1_1.xc2_1.q)={vdd} v(xt1_1.xc2_1.qb)=0 v(xt1_1.xc2_2.q)=0 v(xt1_1.xc2_2.qb)={vdd} v(xt1_1.xc2_3.q)={vdd} v(xt1_1.xc2_3.qb)=0
.ic v(xt1_1.xc3_0.q)={vdd} v(xt1_1.xc3_0.qb)=0 v(xt1_1.xc3_1.q)=0 v(xt1_1.xc3_1.qb)={vdd} v(xt1_1.xc3_2.q)={vdd} v(xt1_1.xc3_2.qb)=0 v(xt1_1.xc3_3.q)=0 v(xt1_1.xc3_3.qb)={vdd}
.ic v(xt1_2.xc0_0.q)=0 v(xt1_2.xc0_0.qb)={vdd} v(xt1_2.xc0_1.q)={vdd} v(xt1_2.xc0_1.qb)=0 v(xt1_2.xc0_2.q)=0 v(xt1_2.xc0_2.qb)={vdd} v(xt1_2.xc0_3.q)={vdd} v(xt1_2.xc0_3.qb)=0
.ic v(xt1_2.xc1_0.q)={vdd} v(xt1_2.xc1_0.qb)=0 v(xt1_2.xc1_1.q)=0 v(xt1_2.xc1_1.qb)={vdd} v(xt1_2.xc1_2.q)={vdd} v(xt1_2.xc1_2.qb)=0 v(xt1_2.xc1_3.q)=0 v(xt1_2.xc1_3.qb)={vdd}
.ic v(xt1_2.xc2_0.q)=0 v(xt1_2.xc2_0.qb)={vdd} v(xt1_2.xc2_1.q)={vdd} v(xt1_2.xc2_1.qb)=0 v(xt1_2.xc2_2.q)=0 v(xt1_2.xc2_2.qb)={vdd} v(xt1_2.xc2_3.q)={vdd} v(xt1_2.xc2_3.qb)=0
.ic v(xt1_2.xc3_0.q)={vdd} v(xt1_2.xc3_0.qb)=0 v(xt1_2.xc3_1.q)=0 v(xt1_2.xc3_1.qb)={vdd} v(xt1_2.xc3_2.q)={vdd} v(xt1_2.xc3_2.qb)=0 v(xt1_2.xc3_3.q)=0 v(xt1_2.xc3_3.qb)={vdd}
.ic v(xt1_3.xc0_0.q)=0 v(xt1_3.xc0_0.qb)={vdd} v(xt1_3.xc0_1.q)={vdd} v(xt1_3.xc0_1.qb)=0 v(xt1_3.xc0_2.q)=0 v(xt1_3.xc0_2.qb)={vdd} v(xt1_3.xc0_3.q)={vdd} v(xt1_3.xc0_3.qb)=0
.ic v(xt1_3.xc1_0.q)={vdd} v(xt1_3.xc1_0.qb)=0 v(xt1_3.xc1_1.q)=0 v(xt1_3.xc1_1.qb)={vdd} v(xt1_3.xc1_2.q)={vdd} v(xt1_3.xc1_2.qb)=0 v(xt1_3.xc1_3.q)=0 v(xt1_3.xc1_3.qb)={vdd}
.ic v(xt1_3.xc2_0.q)=0 v(xt1_3.xc2_0.qb)={vdd} v(xt1_3.xc2_1.q)={vdd} v(xt1_3.xc2_1.qb)=0 v(xt1_3.xc2_2.q)=0 v(xt1_3.xc2_2.qb)={vdd} v(xt1_3.xc2_3.q)={vdd} v(xt1_3.xc2_3.qb)=0
.ic v(xt1_3.xc3_0.q)={vdd} v(xt1_3.xc3_0.qb)=0 v(xt1_3.xc3_1.q)=0 v(xt1_3.xc3_1.qb)={vdd} v(xt1_3.xc3_2.q)={vdd} v(xt1_3.xc3_2.qb)=0 v(xt1_3.xc3_3.q)=0 v(xt1_3.xc3_3.qb)={vdd}

* word- and bitline wire from the array's own estimate, periphery wire as in vhr_sram16x16
XW WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VSS vhr_array_wires
CLOPEN LOPEN VSS 17.15f
CRSTB RSTB VSS 17.15f
CWSTB WSTB VSS 17.15f
CPARK PARK VSS 17.15f

* park held low by its driver
XBPARK PARK VSS VDD VSS sg13g2_buf_4

* read columns, Q loaded as at the macro's pins
* the output latches start from the operating point: an initial condition on them stops it converging at ss_cold
XRS0 RBL0 LOPEN PARK RSTB Q0 VSS VDD VSS vhr_rdsense
XRS1 RBL1 LOPEN PARK RSTB Q1 VSS VDD VSS vhr_rdsense
XRS2 RBL2 LOPEN PARK RSTB Q2 VSS VDD VSS vhr_rdsense
XRS3 RBL3 LOPEN PARK RSTB Q3 VSS VDD VSS vhr_rdsense
XRS4 RBL4 LOPEN PARK RSTB Q4 VSS VDD VSS vhr_rdsense
XRS5 RBL5 LOPEN PARK RSTB Q5 VSS VDD VSS vhr_rdsense
XRS6 RBL6 LOPEN PARK RSTB Q6 VSS VDD VSS vhr_rdsense
XRS7 RBL7 LOPEN PARK RSTB Q7 VSS VDD VSS vhr_rdsense
XRS8 RBL8 LOPEN PARK RSTB Q8 VSS VDD VSS vhr_rdsense
XRS9 RBL9 LOPEN PARK RSTB Q9 VSS VDD VSS vhr_rdsense
XRS10 RBL10 LOPEN PARK RSTB Q10 VSS VDD VSS vhr_rdsense
XRS11 RBL11 LOPEN PARK RSTB Q11 VSS VDD VSS vhr_rdsense
XRS12 RBL12 LOPEN PARK RSTB Q12 VSS VDD VSS vhr_rdsense
XRS13 RBL13 LOPEN PARK RSTB Q13 VSS VDD VSS vhr_rdsense
XRS14 RBL14 LOPEN PARK RSTB Q14 VSS VDD VSS vhr_rdsense
XRS15 RBL15 LOPEN PARK RSTB Q15 VSS VDD VSS vhr_rdsense
XQL0 QL0 Q0 VDD VSS sg13g2_inv_1
CQ0 Q0 VSS 10f
XQL1 QL1 Q1 VDD VSS sg13g2_inv_1
CQ1 Q1 VSS 10f
XQL2 QL2 Q2 VDD VSS sg13g2_inv_1
CQ2 Q2 VSS 10f
XQL3 QL3 Q3 VDD VSS sg13g2_inv_1
CQ3 Q3 VSS 10f
XQL4 QL4 Q4 VDD VSS sg13g2_inv_1
CQ4 Q4 VSS 10f
XQL5 QL5 Q5 VDD VSS sg13g2_inv_1
CQ5 Q5 VSS 10f
XQL6 QL6 Q6 VDD VSS sg13g2_inv_1
CQ6 Q6 VSS 10f
XQL7 QL7 Q7 VDD VSS sg13g2_inv_1
CQ7 Q7 VSS 10f
XQL8 QL8 Q8 VDD VSS sg13g2_inv_1
CQ8 Q8 VSS 10f
XQL9 QL9 Q9 VDD VSS sg13g2_inv_1
CQ9 Q9 VSS 10f
XQL10 QL10 Q10 VDD VSS sg13g2_inv_1
CQ10 Q10 VSS 10f
XQL11 QL11 Q11 VDD VSS sg13g2_inv_1
CQ11 Q11 VSS 10f
XQL12 QL12 Q12 VDD VSS sg13g2_inv_1
CQ12 Q12 VSS 10f
XQL13 QL13 Q13 VDD VSS sg13g2_inv_1
CQ13 Q13 VSS 10f
XQL14 QL14 Q14 VDD VSS sg13g2_inv_1
CQ14 Q14 VSS 10f
XQL15 QL15 Q15 VDD VSS sg13g2_inv_1
CQ15 Q15 VSS 10f

* row decoder and its inputs: row 5, row 6, then row 5 again with a 10 us high phase
* without the keeper, 15 leaking cells pull RBL through the sense inverter's trip in a few us at ff_hot
XDEC A0 A1 A2 A3 RE WE RDY CLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WSTB RSTB LOPEN VSS VDD VSS vhr_rowdec
VCLK CLK_IN 0 PWL(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0 16.05n {vdd} 21n {vdd} 21.05n 0 26n 0 26.05n {vdd} 10026n {vdd} 10026.05n 0)
VA0 A0_IN 0 PWL(0 {vdd} 13n {vdd} 13.05n 0 23n 0 23.05n {vdd})
VA1 A1_IN 0 PWL(0 0 13n 0 13.05n {vdd} 23n {vdd} 23.05n 0)
XBCLK CLK CLK_IN VDD VSS sg13g2_buf_1
XBA0 A0 A0_IN VDD VSS sg13g2_buf_1
XBA1 A1 A1_IN VDD VSS sg13g2_buf_1
XBA2 A2 VDD VDD VSS sg13g2_buf_1
XBA3 A3 VSS VDD VSS sg13g2_buf_1
XBRE RE VDD VDD VSS sg13g2_buf_1
XBWE WE VSS VDD VSS sg13g2_buf_1
XBRDY RDY VDD VDD VSS sg13g2_buf_1

.save v(CLK) v(LOPEN) v(RSTB) v(RWL5) v(RWL6) v(RBL0) v(RBL1) v(xrs0.so) v(xrs1.so) v(Q0) v(Q1)
.tran 10p 10032n 0 10n
.option method=gear reltol=1e-4 klu

* a read of 1 counts as instant when its sense output never crosses half supply, and as 1000 ns when it does
.meas tran t_read0 trig v(RWL5) val={vdd/2} rise=1 targ v(xrs1.so) val={vdd/2} rise=1 td=6n
.meas tran t_read0_ns param='t_read0*1e9'
.meas tran so_read1_max max v(xrs0.so) from=6n to=11n
.meas tran q0_first find v(Q0) at=15n
.meas tran q1_first find v(Q1) at=15n
.meas tran q0_second find v(Q0) at=25n
.meas tran q1_second find v(Q1) at=25n
.meas tran read_ok param='(so_read1_max < vdd/2) * (q0_first > vdd/2) * (q1_first < vdd/2) * (q0_second < vdd/2) * (q1_second > vdd/2)'
.meas tran rbl_hold_v find v(RBL0) at=10025.5n
.meas tran so_hold_max max v(xrs0.so) from=26n to=10026n
.meas tran q0_hold find v(Q0) at=10031n
.meas tran q1_hold find v(Q1) at=10031n
.meas tran hold_read_ok param='(so_hold_max < vdd/2) * (q0_hold > vdd/2) * (q1_hold < vdd/2)'

* the access time stands only if the long read is right too, so a lost keeper fails it
.meas tran t_access_ns param='read_ok * hold_read_ok * t_read0_ns + (1 - read_ok * hold_read_ok) * 1000'
.end
