model column: read current and bitline capacitance of a 16-row column of tiles, at DC and small signal

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp

VDD VDD 0 {vdd}
VSS VSS 0 0

* the column of read.sp: four tiles, write bitlines idle high, footers on, light clamps off; RBL1 is the measured
* bitline, its neighbours held at VDD; row 5 holds 0 in column 1 (its read stack conducts) and the other 15 rows 1;
* the read cell is held at 0 by its own write port (WWL5 high, WBL1 low in its tile), for an operating point from
* nodesets alone found it flipped at fs_hot
XT0 VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD RBL1 VDD VDD VSS VDD VDD VSS vhr_tile4x4
XT1 VSS VDD VSS VSS VSS RWL5 VSS VSS VDD VSS VDD VDD VDD VDD VDD VDD VDD RBL1 VDD VDD VSS VDD VDD VSS vhr_tile4x4
XT2 VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD RBL1 VDD VDD VSS VDD VDD VSS vhr_tile4x4
XT3 VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD RBL1 VDD VDD VSS VDD VDD VSS vhr_tile4x4

* the array's own wire estimate, as the read bench adds it
XW VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS RWL5 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD RBL1 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS vhr_array_wires

* the read column as during a read: precharge off (LOPEN low), not parked, output latch open (RSTB high)
XRS RBL1 VSS VSS VDD Q VSS VDD VSS vhr_rdsense
XQL QL Q VDD VSS sg13g2_inv_1
CQ Q VSS 10f

* the bitline held by a source, swept; the read wordline at VDD
VRBL RBL1 0 {vdd} ac 1
VRWL RWL5 0 {vdd}

.nodeset v(xt0.xc0_0.q)=0 v(xt0.xc0_0.qb)={vdd} v(xt0.xc0_1.q)={vdd} v(xt0.xc0_1.qb)=0 v(xt0.xc0_2.q)=0 v(xt0.xc0_2.qb)={vdd} v(xt0.xc0_3.q)={vdd} v(xt0.xc0_3.qb)=0
.nodeset v(xt0.xc1_0.q)=0 v(xt0.xc1_0.qb)={vdd} v(xt0.xc1_1.q)={vdd} v(xt0.xc1_1.qb)=0 v(xt0.xc1_2.q)={vdd} v(xt0.xc1_2.qb)=0 v(xt0.xc1_3.q)=0 v(xt0.xc1_3.qb)={vdd}
.nodeset v(xt0.xc2_0.q)=0 v(xt0.xc2_0.qb)={vdd} v(xt0.xc2_1.q)={vdd} v(xt0.xc2_1.qb)=0 v(xt0.xc2_2.q)=0 v(xt0.xc2_2.qb)={vdd} v(xt0.xc2_3.q)={vdd} v(xt0.xc2_3.qb)=0
.nodeset v(xt0.xc3_0.q)=0 v(xt0.xc3_0.qb)={vdd} v(xt0.xc3_1.q)={vdd} v(xt0.xc3_1.qb)=0 v(xt0.xc3_2.q)={vdd} v(xt0.xc3_2.qb)=0 v(xt0.xc3_3.q)=0 v(xt0.xc3_3.qb)={vdd}
.nodeset v(xt1.xc0_0.q)=0 v(xt1.xc0_0.qb)={vdd} v(xt1.xc0_1.q)={vdd} v(xt1.xc0_1.qb)=0 v(xt1.xc0_2.q)=0 v(xt1.xc0_2.qb)={vdd} v(xt1.xc0_3.q)={vdd} v(xt1.xc0_3.qb)=0
.nodeset v(xt1.xc1_0.q)={vdd} v(xt1.xc1_0.qb)=0 v(xt1.xc1_1.q)=0 v(xt1.xc1_1.qb)={vdd} v(xt1.xc1_2.q)={vdd} v(xt1.xc1_2.qb)=0 v(xt1.xc1_3.q)=0 v(xt1.xc1_3.qb)={vdd}
.nodeset v(xt1.xc2_0.q)=0 v(xt1.xc2_0.qb)={vdd} v(xt1.xc2_1.q)={vdd} v(xt1.xc2_1.qb)=0 v(xt1.xc2_2.q)=0 v(xt1.xc2_2.qb)={vdd} v(xt1.xc2_3.q)={vdd} v(xt1.xc2_3.qb)=0
.nodeset v(xt1.xc3_0.q)=0 v(xt1.xc3_0.qb)={vdd} v(xt1.xc3_1.q)={vdd} v(xt1.xc3_1.qb)=0 v(xt1.xc3_2.q)={vdd} v(xt1.xc3_2.qb)=0 v(xt1.xc3_3.q)=0 v(xt1.xc3_3.qb)={vdd}
.nodeset v(xt2.xc0_0.q)=0 v(xt2.xc0_0.qb)={vdd} v(xt2.xc0_1.q)={vdd} v(xt2.xc0_1.qb)=0 v(xt2.xc0_2.q)=0 v(xt2.xc0_2.qb)={vdd} v(xt2.xc0_3.q)={vdd} v(xt2.xc0_3.qb)=0
.nodeset v(xt2.xc1_0.q)=0 v(xt2.xc1_0.qb)={vdd} v(xt2.xc1_1.q)={vdd} v(xt2.xc1_1.qb)=0 v(xt2.xc1_2.q)={vdd} v(xt2.xc1_2.qb)=0 v(xt2.xc1_3.q)=0 v(xt2.xc1_3.qb)={vdd}
.nodeset v(xt2.xc2_0.q)=0 v(xt2.xc2_0.qb)={vdd} v(xt2.xc2_1.q)={vdd} v(xt2.xc2_1.qb)=0 v(xt2.xc2_2.q)=0 v(xt2.xc2_2.qb)={vdd} v(xt2.xc2_3.q)={vdd} v(xt2.xc2_3.qb)=0
.nodeset v(xt2.xc3_0.q)=0 v(xt2.xc3_0.qb)={vdd} v(xt2.xc3_1.q)={vdd} v(xt2.xc3_1.qb)=0 v(xt2.xc3_2.q)={vdd} v(xt2.xc3_2.qb)=0 v(xt2.xc3_3.q)=0 v(xt2.xc3_3.qb)={vdd}
.nodeset v(xt3.xc0_0.q)=0 v(xt3.xc0_0.qb)={vdd} v(xt3.xc0_1.q)={vdd} v(xt3.xc0_1.qb)=0 v(xt3.xc0_2.q)=0 v(xt3.xc0_2.qb)={vdd} v(xt3.xc0_3.q)={vdd} v(xt3.xc0_3.qb)=0
.nodeset v(xt3.xc1_0.q)=0 v(xt3.xc1_0.qb)={vdd} v(xt3.xc1_1.q)={vdd} v(xt3.xc1_1.qb)=0 v(xt3.xc1_2.q)={vdd} v(xt3.xc1_2.qb)=0 v(xt3.xc1_3.q)=0 v(xt3.xc1_3.qb)={vdd}
.nodeset v(xt3.xc2_0.q)=0 v(xt3.xc2_0.qb)={vdd} v(xt3.xc2_1.q)={vdd} v(xt3.xc2_1.qb)=0 v(xt3.xc2_2.q)=0 v(xt3.xc2_2.qb)={vdd} v(xt3.xc2_3.q)={vdd} v(xt3.xc2_3.qb)=0
.nodeset v(xt3.xc3_0.q)=0 v(xt3.xc3_0.qb)={vdd} v(xt3.xc3_1.q)={vdd} v(xt3.xc3_1.qb)=0 v(xt3.xc3_2.q)={vdd} v(xt3.xc3_2.qb)=0 v(xt3.xc3_3.q)=0 v(xt3.xc3_3.qb)={vdd}

.control
op
let vdd_v = v(VDD)
set vdd_s = "$&vdd_v"
* net current drawn from RBL by the read stack against the keeper and the column's leakage, RBL swept down
let start = $vdd_s * 0.3
set start_s = "$&start"
let step = $vdd_s / 100
set step_s = "$&step"
dc VRBL $start_s $vdd_s $step_s
wrdata column_dc.txt -i(VRBL) v(xrs.so)
* bitline capacitance at six biases from 0.4 VDD to VDD, with the wordline on: C = -Im(i) / omega
foreach f 0.40 0.52 0.64 0.76 0.88 1.00
  let bias = $vdd_s * $f
  set bias_s = "$&bias"
  alter VRBL dc = $bias_s
  ac lin 1 1g 1g
  let c_ff = -imag(i(VRBL)) / (2 * pi * 1e9) * 1e15
  echo "c_rbl_point $bias_s $&c_ff"
end
* the read wordline's capacitance across one tile, at half supply, RBL at VDD
alter VRBL dc = $vdd_s
alter @VRBL[acmag] = 0
let half = $vdd_s / 2
alter VRWL dc = $&half
alter @VRWL[acmag] = 1
ac lin 1 1g 1g
let c_rwl = -imag(i(VRWL)) / (2 * pi * 1e9) * 1e15
echo "c_rwl_tile_ff $&c_rwl"
* the read current's slope with supply: RBL at 0.78 of the supply (the middle of the swing to the trip point)
alter VRWL dc = $vdd_s
foreach dv -0.06 0 0.06
  let sup = $vdd_s + $dv
  set sup_s = "$&sup"
  let mid = $sup_s * 0.78
  set mid_s = "$&mid"
  alter VDD dc = $sup_s
  alter VRWL dc = $sup_s
  alter VRBL dc = $mid_s
  op
  let i_mid = -i(VRBL)
  echo "i_read_supply $sup_s $&i_mid"
end
.endc

.end
