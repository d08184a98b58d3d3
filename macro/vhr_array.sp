* vhr_array: 4 x 4 tiles
* typed out by macro/gen_netlists.py, edit the generator and not this file

.subckt vhr_array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 SLP LIGHT_N VDD VSS

XT0_0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 RBL0 RBL1 RBL2 RBL3 SLP LIGHT_N VDD VSS vhr_tile4x4
XT0_1 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5 WBLB6 WBLB7 RBL4 RBL5 RBL6 RBL7 SLP LIGHT_N VDD VSS vhr_tile4x4
XT0_2 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9 WBLB10 WBLB11 RBL8 RBL9 RBL10 RBL11 SLP LIGHT_N VDD VSS vhr_tile4x4
XT0_3 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13 WBLB14 WBLB15 RBL12 RBL13 RBL14 RBL15 SLP LIGHT_N VDD VSS vhr_tile4x4
XT1_0 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 RBL0 RBL1 RBL2 RBL3 SLP LIGHT_N VDD VSS vhr_tile4x4
XT1_1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5 WBLB6 WBLB7 RBL4 RBL5 RBL6 RBL7 SLP LIGHT_N VDD VSS vhr_tile4x4
XT1_2 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9 WBLB10 WBLB11 RBL8 RBL9 RBL10 RBL11 SLP LIGHT_N VDD VSS vhr_tile4x4
XT1_3 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13 WBLB14 WBLB15 RBL12 RBL13 RBL14 RBL15 SLP LIGHT_N VDD VSS vhr_tile4x4
XT2_0 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 RBL0 RBL1 RBL2 RBL3 SLP LIGHT_N VDD VSS vhr_tile4x4
XT2_1 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5 WBLB6 WBLB7 RBL4 RBL5 RBL6 RBL7 SLP LIGHT_N VDD VSS vhr_tile4x4
XT2_2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9 WBLB10 WBLB11 RBL8 RBL9 RBL10 RBL11 SLP LIGHT_N VDD VSS vhr_tile4x4
XT2_3 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13 WBLB14 WBLB15 RBL12 RBL13 RBL14 RBL15 SLP LIGHT_N VDD VSS vhr_tile4x4
XT3_0 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 RBL0 RBL1 RBL2 RBL3 SLP LIGHT_N VDD VSS vhr_tile4x4
XT3_1 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5 WBLB6 WBLB7 RBL4 RBL5 RBL6 RBL7 SLP LIGHT_N VDD VSS vhr_tile4x4
XT3_2 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9 WBLB10 WBLB11 RBL8 RBL9 RBL10 RBL11 SLP LIGHT_N VDD VSS vhr_tile4x4
XT3_3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13 WBLB14 WBLB15 RBL12 RBL13 RBL14 RBL15 SLP LIGHT_N VDD VSS vhr_tile4x4

XW WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VSS vhr_array_wires

.ends vhr_array

.subckt vhr_array_wires WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VSS
* none: the extracted tiles hold this wire
.ends vhr_array_wires
