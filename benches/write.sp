write: static write margin of one cell in an active 4 x 4 tile, low bitline swept down from the supply

.include macro/vhr_tile4x4.sp

VDD VDD 0 {vdd}
VSS VSS 0 0

* active: SLP low, LIGHT_N high, row 0 written, the other rows idle, read bitlines precharged
VHIGH HIGH_IN 0 PWL(0 {vdd})
VLOW LOW_IN 0 PWL(0 0)
XBSLP SLP LOW_IN VDD VSS sg13g2_buf_1
XBLIGHT LIGHT HIGH_IN VDD VSS sg13g2_buf_1
XBWWL0 WWL0 HIGH_IN VDD VSS sg13g2_buf_4
XBWL WL LOW_IN VDD VSS sg13g2_buf_1
XBRBL RBL HIGH_IN VDD VSS sg13g2_buf_1
XBHIGH BLHIGH HIGH_IN VDD VSS sg13g2_buf_4
XBLOW BLLOW LOW_IN VDD VSS sg13g2_buf_4

* columns 1 to 3 are written with the values that they hold, column 0 writes 0 into a cell holding 1
* the low bitline is the swept level itself
VWBL0 WBL0 0 {vdd}
XT WWL0 WL WL WL WL WL WL WL WBL0 BLHIGH BLLOW BLHIGH BLHIGH BLLOW BLHIGH BLLOW RBL RBL RBL RBL SLP LIGHT VDD VSS vhr_tile4x4

* checkerboard, Q = 1 where row + column is odd, but cell 0_0 holds 1
.nodeset v(xt.xc0_0.q)={vdd} v(xt.xc0_0.qb)=0 v(xt.xc0_1.q)={vdd} v(xt.xc0_1.qb)=0
.nodeset v(xt.xc0_2.qb)={vdd} v(xt.xc0_2.q)=0 v(xt.xc0_3.q)={vdd} v(xt.xc0_3.qb)=0
.nodeset v(xt.xc1_0.q)={vdd} v(xt.xc1_0.qb)=0 v(xt.xc1_1.qb)={vdd} v(xt.xc1_1.q)=0
.nodeset v(xt.xc1_2.q)={vdd} v(xt.xc1_2.qb)=0 v(xt.xc1_3.qb)={vdd} v(xt.xc1_3.q)=0
.nodeset v(xt.xc2_0.qb)={vdd} v(xt.xc2_0.q)=0 v(xt.xc2_1.q)={vdd} v(xt.xc2_1.qb)=0
.nodeset v(xt.xc2_2.qb)={vdd} v(xt.xc2_2.q)=0 v(xt.xc2_3.q)={vdd} v(xt.xc2_3.qb)=0
.nodeset v(xt.xc3_0.q)={vdd} v(xt.xc3_0.qb)=0 v(xt.xc3_1.qb)={vdd} v(xt.xc3_1.q)=0
.nodeset v(xt.xc3_2.q)={vdd} v(xt.xc3_2.qb)=0 v(xt.xc3_3.qb)={vdd} v(xt.xc3_3.q)=0

.save v(VDD) v(WBL0) v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.vgnd)

* sweeping the bitline up would start on the written branch and stay there, reading near the supply
.control
op
let top = v(VDD)
set top = "$&top"
dc VWBL0 $top 0 -1m
set wr_singlescale
set wr_vecnames
wrdata write_sweep.txt v(WBL0) v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.vgnd)
.endc

.end
