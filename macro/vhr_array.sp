* vhr_array: 4 x 4 tiles with estimated wire between them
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
* crossing segments between abutted tiles, estimated until the array is drawn: per tile crossed WWL 0.73 fF, RWL 0.70 fF, WBL 0.62 fF, WBLB 0.73 fF, RBL 0.76 fF
CWWL0 WWL0 VSS 2.91f
CWWL1 WWL1 VSS 2.91f
CWWL2 WWL2 VSS 2.91f
CWWL3 WWL3 VSS 2.91f
CWWL4 WWL4 VSS 2.91f
CWWL5 WWL5 VSS 2.91f
CWWL6 WWL6 VSS 2.91f
CWWL7 WWL7 VSS 2.91f
CWWL8 WWL8 VSS 2.91f
CWWL9 WWL9 VSS 2.91f
CWWL10 WWL10 VSS 2.91f
CWWL11 WWL11 VSS 2.91f
CWWL12 WWL12 VSS 2.91f
CWWL13 WWL13 VSS 2.91f
CWWL14 WWL14 VSS 2.91f
CWWL15 WWL15 VSS 2.91f
CRWL0 RWL0 VSS 2.80f
CRWL1 RWL1 VSS 2.80f
CRWL2 RWL2 VSS 2.80f
CRWL3 RWL3 VSS 2.80f
CRWL4 RWL4 VSS 2.80f
CRWL5 RWL5 VSS 2.80f
CRWL6 RWL6 VSS 2.80f
CRWL7 RWL7 VSS 2.80f
CRWL8 RWL8 VSS 2.80f
CRWL9 RWL9 VSS 2.80f
CRWL10 RWL10 VSS 2.80f
CRWL11 RWL11 VSS 2.80f
CRWL12 RWL12 VSS 2.80f
CRWL13 RWL13 VSS 2.80f
CRWL14 RWL14 VSS 2.80f
CRWL15 RWL15 VSS 2.80f
CWBL0 WBL0 VSS 2.48f
CWBL1 WBL1 VSS 2.48f
CWBL2 WBL2 VSS 2.48f
CWBL3 WBL3 VSS 2.48f
CWBL4 WBL4 VSS 2.48f
CWBL5 WBL5 VSS 2.48f
CWBL6 WBL6 VSS 2.48f
CWBL7 WBL7 VSS 2.48f
CWBL8 WBL8 VSS 2.48f
CWBL9 WBL9 VSS 2.48f
CWBL10 WBL10 VSS 2.48f
CWBL11 WBL11 VSS 2.48f
CWBL12 WBL12 VSS 2.48f
CWBL13 WBL13 VSS 2.48f
CWBL14 WBL14 VSS 2.48f
CWBL15 WBL15 VSS 2.48f
CWBLB0 WBLB0 VSS 2.93f
CWBLB1 WBLB1 VSS 2.93f
CWBLB2 WBLB2 VSS 2.93f
CWBLB3 WBLB3 VSS 2.93f
CWBLB4 WBLB4 VSS 2.93f
CWBLB5 WBLB5 VSS 2.93f
CWBLB6 WBLB6 VSS 2.93f
CWBLB7 WBLB7 VSS 2.93f
CWBLB8 WBLB8 VSS 2.93f
CWBLB9 WBLB9 VSS 2.93f
CWBLB10 WBLB10 VSS 2.93f
CWBLB11 WBLB11 VSS 2.93f
CWBLB12 WBLB12 VSS 2.93f
CWBLB13 WBLB13 VSS 2.93f
CWBLB14 WBLB14 VSS 2.93f
CWBLB15 WBLB15 VSS 2.93f
CRBL0 RBL0 VSS 3.05f
CRBL1 RBL1 VSS 3.05f
CRBL2 RBL2 VSS 3.05f
CRBL3 RBL3 VSS 3.05f
CRBL4 RBL4 VSS 3.05f
CRBL5 RBL5 VSS 3.05f
CRBL6 RBL6 VSS 3.05f
CRBL7 RBL7 VSS 3.05f
CRBL8 RBL8 VSS 3.05f
CRBL9 RBL9 VSS 3.05f
CRBL10 RBL10 VSS 3.05f
CRBL11 RBL11 VSS 3.05f
CRBL12 RBL12 VSS 3.05f
CRBL13 RBL13 VSS 3.05f
CRBL14 RBL14 VSS 3.05f
CRBL15 RBL15 VSS 3.05f
.ends vhr_array_wires
