hold: deep-sleep butterfly of one cell in a 4 x 4 tile, VGND left to the tile's own gate block

.include macro/vhr_tile4x4.sp

* copy of vhr_cell8t, device for device, with the loop opened at the gates of XPU2 and XPD2
* IN drives the first inverter, whose output QB drives the second, so one sweep gives both curves
* the copy sits on the tile's VGND beside its 16 cells, one cell's leakage more than in the macro
.subckt hold_cell_open IN Q QB WWL WBL WBLB RWL RBL VGND VDD VSS
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU2 QB IN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD1 Q  QB VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD2 QB IN VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAX1 WBL  WWL Q  VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRA RBL RWL RX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRD RX  QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends hold_cell_open

VDD VDD 0 {vdd}
VSS VSS 0 0

* deep sleep: SLP high, LIGHT_N high, wordlines low, write bitlines high, read bitlines parked low
VHIGH HIGH_IN 0 PWL(0 {vdd})
VLOW LOW_IN 0 PWL(0 0)
XBSLP SLP HIGH_IN VDD VSS sg13g2_buf_1
XBLIGHT LIGHT HIGH_IN VDD VSS sg13g2_buf_1
XBWBL WBL HIGH_IN VDD VSS sg13g2_buf_1
XBWL WL LOW_IN VDD VSS sg13g2_buf_1
XBRBL RBL LOW_IN VDD VSS sg13g2_buf_1

XT WL WL WL WL WL WL WL WL WBL WBL WBL WBL WBL WBL WBL WBL RBL RBL RBL RBL SLP LIGHT VDD VSS vhr_tile4x4
XO IN Q QB WL WBL WBL WL RBL xt.vgnd VDD VSS hold_cell_open

* swept input of the opened cell
VIN IN 0 0

* checkerboard in the tile's own cells, low nodes near where the clamp holds VGND
.nodeset v(xt.xc0_0.qb)={vdd} v(xt.xc0_0.q)=0.3 v(xt.xc0_1.q)={vdd} v(xt.xc0_1.qb)=0.3 v(xt.xc0_2.qb)={vdd} v(xt.xc0_2.q)=0.3 v(xt.xc0_3.q)={vdd} v(xt.xc0_3.qb)=0.3
.nodeset v(xt.xc1_0.q)={vdd} v(xt.xc1_0.qb)=0.3 v(xt.xc1_1.qb)={vdd} v(xt.xc1_1.q)=0.3 v(xt.xc1_2.q)={vdd} v(xt.xc1_2.qb)=0.3 v(xt.xc1_3.qb)={vdd} v(xt.xc1_3.q)=0.3
.nodeset v(xt.xc2_0.qb)={vdd} v(xt.xc2_0.q)=0.3 v(xt.xc2_1.q)={vdd} v(xt.xc2_1.qb)=0.3 v(xt.xc2_2.qb)={vdd} v(xt.xc2_2.q)=0.3 v(xt.xc2_3.q)={vdd} v(xt.xc2_3.qb)=0.3
.nodeset v(xt.xc3_0.q)={vdd} v(xt.xc3_0.qb)=0.3 v(xt.xc3_1.qb)={vdd} v(xt.xc3_1.q)=0.3 v(xt.xc3_2.q)={vdd} v(xt.xc3_2.qb)=0.3 v(xt.xc3_3.qb)={vdd} v(xt.xc3_3.q)=0.3

.save v(VDD) v(IN) v(Q) v(QB) v(xt.vgnd)
.save v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.xc0_1.q) v(xt.xc0_1.qb) v(xt.xc0_2.q) v(xt.xc0_2.qb) v(xt.xc0_3.q) v(xt.xc0_3.qb) v(xt.xc1_0.q) v(xt.xc1_0.qb) v(xt.xc1_1.q) v(xt.xc1_1.qb) v(xt.xc1_2.q) v(xt.xc1_2.qb) v(xt.xc1_3.q) v(xt.xc1_3.qb) v(xt.xc2_0.q) v(xt.xc2_0.qb) v(xt.xc2_1.q) v(xt.xc2_1.qb) v(xt.xc2_2.q) v(xt.xc2_2.qb) v(xt.xc2_3.q) v(xt.xc2_3.qb) v(xt.xc3_0.q) v(xt.xc3_0.qb) v(xt.xc3_1.q) v(xt.xc3_1.qb) v(xt.xc3_2.q) v(xt.xc3_2.qb) v(xt.xc3_3.q) v(xt.xc3_3.qb)

.control
op
let top = v(VDD)
set top = "$&top"

* one sweep from each stable state of the opened cell
* near the trip point the shared VGND makes the pair regenerate, and the solver may fall back on gmin stepping and
* park the tile's cells at their trip points, so each sweep carries the tile's worst cell margin for the measurement
set wr_singlescale
set wr_vecnames
dc VIN 0 $top 1m
let tile = 10
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q)
  let dv = $d
  let tile = (tile + dv - abs(tile - dv))/2
end
wrdata hold_sweep_up.txt v(IN) v(QB) v(Q) v(xt.vgnd) tile

dc VIN $top 0 -1m
let tile = 10
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q)
  let dv = $d
  let tile = (tile + dv - abs(tile - dv))/2
end
wrdata hold_sweep_down.txt v(IN) v(QB) v(Q) v(xt.vgnd) tile
.endc

.end
