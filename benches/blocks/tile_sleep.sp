* one 4 x 4 tile in deep and one in light sleep, for tile_leak and tile_split

.include macro/vhr_tile4x4.sp

* the tiles' supplies are kept apart from the pin drivers' so that each reads its own current
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VDDB VDDB 0 {vdd}
VSS VSS 0 0

* pin drivers: sleep held, then the deep tile's SLP falls at 5 ns
VSLP SLP_IN 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)
VHIGH HIGH_IN 0 PWL(0 {vdd})
VLOW LOW_IN 0 PWL(0 0)
XBSLP SLP_D SLP_IN VDDB VSS sg13g2_buf_1
XBLIGHT LIGHT_D HIGH_IN VDDB VSS sg13g2_buf_1
XBWBL WBL_D HIGH_IN VDDB VSS sg13g2_buf_1
XBWL WL LOW_IN VDDB VSS sg13g2_buf_1
XBRBL RBL LOW_IN VDDB VSS sg13g2_buf_1
XBSLPL SLPL HIGH_IN VDDB VSS sg13g2_buf_1
XBLIGHTL LIGHTL LOW_IN VDDB VSS sg13g2_buf_1
XBWBLL WBLL HIGH_IN VDDB VSS sg13g2_buf_1

* ammeters on the deep tile's high pins
VMSLP SLP_D SLP 0
VMLIGHT LIGHT_D LIGHT 0
VMWBL WBL_D WBL 0

* deep tile: wordlines low, write bitlines high, read bitlines parked low
XT WL WL WL WL WL WL WL WL WBL WBL WBL WBL WBL WBL WBL WBL RBL RBL RBL RBL SLP LIGHT VDD VSS vhr_tile4x4

* light tile, LIGHT_N low
XL WL WL WL WL WL WL WL WL WBLL WBLL WBLL WBLL WBLL WBLL WBLL WBLL RBL RBL RBL RBL SLPL LIGHTL VDDL VSS vhr_tile4x4

* checkerboard, Q = 1 where row + column is odd, low nodes near where the clamps hold VGND
.nodeset v(xt.xc0_0.qb)={vdd} v(xt.xc0_0.q)=0.3 v(xt.xc0_1.q)={vdd} v(xt.xc0_1.qb)=0.3 v(xt.xc0_2.qb)={vdd} v(xt.xc0_2.q)=0.3 v(xt.xc0_3.q)={vdd} v(xt.xc0_3.qb)=0.3
.nodeset v(xt.xc1_0.q)={vdd} v(xt.xc1_0.qb)=0.3 v(xt.xc1_1.qb)={vdd} v(xt.xc1_1.q)=0.3 v(xt.xc1_2.q)={vdd} v(xt.xc1_2.qb)=0.3 v(xt.xc1_3.qb)={vdd} v(xt.xc1_3.q)=0.3
.nodeset v(xt.xc2_0.qb)={vdd} v(xt.xc2_0.q)=0.3 v(xt.xc2_1.q)={vdd} v(xt.xc2_1.qb)=0.3 v(xt.xc2_2.qb)={vdd} v(xt.xc2_2.q)=0.3 v(xt.xc2_3.q)={vdd} v(xt.xc2_3.qb)=0.3
.nodeset v(xt.xc3_0.q)={vdd} v(xt.xc3_0.qb)=0.3 v(xt.xc3_1.qb)={vdd} v(xt.xc3_1.q)=0.3 v(xt.xc3_2.q)={vdd} v(xt.xc3_2.qb)=0.3 v(xt.xc3_3.qb)={vdd} v(xt.xc3_3.q)=0.3
.nodeset v(xl.xc0_0.qb)={vdd} v(xl.xc0_0.q)=0.3 v(xl.xc0_1.q)={vdd} v(xl.xc0_1.qb)=0.3 v(xl.xc0_2.qb)={vdd} v(xl.xc0_2.q)=0.3 v(xl.xc0_3.q)={vdd} v(xl.xc0_3.qb)=0.3
.nodeset v(xl.xc1_0.q)={vdd} v(xl.xc1_0.qb)=0.3 v(xl.xc1_1.qb)={vdd} v(xl.xc1_1.q)=0.3 v(xl.xc1_2.q)={vdd} v(xl.xc1_2.qb)=0.3 v(xl.xc1_3.qb)={vdd} v(xl.xc1_3.q)=0.3
.nodeset v(xl.xc2_0.qb)={vdd} v(xl.xc2_0.q)=0.3 v(xl.xc2_1.q)={vdd} v(xl.xc2_1.qb)=0.3 v(xl.xc2_2.qb)={vdd} v(xl.xc2_2.q)=0.3 v(xl.xc2_3.q)={vdd} v(xl.xc2_3.qb)=0.3
.nodeset v(xl.xc3_0.q)={vdd} v(xl.xc3_0.qb)=0.3 v(xl.xc3_1.qb)={vdd} v(xl.xc3_1.q)=0.3 v(xl.xc3_2.q)={vdd} v(xl.xc3_2.qb)=0.3 v(xl.xc3_3.qb)={vdd} v(xl.xc3_3.q)=0.3

.save v(VDD) v(SLP) v(xt.vgnd) v(xl.vgnd) i(VDD) i(VMSLP) i(VMLIGHT) i(VMWBL)
.save v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.xc0_1.q) v(xt.xc0_1.qb) v(xt.xc0_2.q) v(xt.xc0_2.qb) v(xt.xc0_3.q) v(xt.xc0_3.qb) v(xt.xc1_0.q) v(xt.xc1_0.qb) v(xt.xc1_1.q) v(xt.xc1_1.qb) v(xt.xc1_2.q) v(xt.xc1_2.qb) v(xt.xc1_3.q) v(xt.xc1_3.qb) v(xt.xc2_0.q) v(xt.xc2_0.qb) v(xt.xc2_1.q) v(xt.xc2_1.qb) v(xt.xc2_2.q) v(xt.xc2_2.qb) v(xt.xc2_3.q) v(xt.xc2_3.qb) v(xt.xc3_0.q) v(xt.xc3_0.qb) v(xt.xc3_1.q) v(xt.xc3_1.qb) v(xt.xc3_2.q) v(xt.xc3_2.qb) v(xt.xc3_3.q) v(xt.xc3_3.qb) v(xl.xc0_0.q) v(xl.xc0_0.qb) v(xl.xc0_1.q) v(xl.xc0_1.qb) v(xl.xc0_2.q) v(xl.xc0_2.qb) v(xl.xc0_3.q) v(xl.xc0_3.qb) v(xl.xc1_0.q) v(xl.xc1_0.qb) v(xl.xc1_1.q) v(xl.xc1_1.qb) v(xl.xc1_2.q) v(xl.xc1_2.qb) v(xl.xc1_3.q) v(xl.xc1_3.qb) v(xl.xc2_0.q) v(xl.xc2_0.qb) v(xl.xc2_1.q) v(xl.xc2_1.qb) v(xl.xc2_2.q) v(xl.xc2_2.qb) v(xl.xc2_3.q) v(xl.xc2_3.qb) v(xl.xc3_0.q) v(xl.xc3_0.qb) v(xl.xc3_1.q) v(xl.xc3_1.qb) v(xl.xc3_2.q) v(xl.xc3_2.qb) v(xl.xc3_3.q) v(xl.xc3_3.qb)
