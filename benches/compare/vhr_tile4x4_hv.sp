* vhr_tile4x4_hv: the product tile with the sg13_hv footer's gate block, for the datasheet's comparison only
* typed out by benches/compare/gen_compare.py, edit the generator and not this file

.subckt vhr_tile4x4_hv WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 RBL0 RBL1 RBL2 RBL3 SLP LIGHT_N VDD VSS

XC0_0 WWL0 WBL0 WBLB0 RWL0 RBL0 VGND VDD VSS vhr_cell8t
XC0_1 WWL0 WBL1 WBLB1 RWL0 RBL1 VGND VDD VSS vhr_cell8t
XC0_2 WWL0 WBL2 WBLB2 RWL0 RBL2 VGND VDD VSS vhr_cell8t
XC0_3 WWL0 WBL3 WBLB3 RWL0 RBL3 VGND VDD VSS vhr_cell8t
XC1_0 WWL1 WBL0 WBLB0 RWL1 RBL0 VGND VDD VSS vhr_cell8t
XC1_1 WWL1 WBL1 WBLB1 RWL1 RBL1 VGND VDD VSS vhr_cell8t
XC1_2 WWL1 WBL2 WBLB2 RWL1 RBL2 VGND VDD VSS vhr_cell8t
XC1_3 WWL1 WBL3 WBLB3 RWL1 RBL3 VGND VDD VSS vhr_cell8t
XC2_0 WWL2 WBL0 WBLB0 RWL2 RBL0 VGND VDD VSS vhr_cell8t
XC2_1 WWL2 WBL1 WBLB1 RWL2 RBL1 VGND VDD VSS vhr_cell8t
XC2_2 WWL2 WBL2 WBLB2 RWL2 RBL2 VGND VDD VSS vhr_cell8t
XC2_3 WWL2 WBL3 WBLB3 RWL2 RBL3 VGND VDD VSS vhr_cell8t
XC3_0 WWL3 WBL0 WBLB0 RWL3 RBL0 VGND VDD VSS vhr_cell8t
XC3_1 WWL3 WBL1 WBLB1 RWL3 RBL1 VGND VDD VSS vhr_cell8t
XC3_2 WWL3 WBL2 WBLB2 RWL3 RBL2 VGND VDD VSS vhr_cell8t
XC3_3 WWL3 WBL3 WBLB3 RWL3 RBL3 VGND VDD VSS vhr_cell8t

XG VGND SLP LIGHT_N VDD VSS vhr_gate_hv

.ends vhr_tile4x4_hv
