* vhr_sram16x16: 16 x 16 retention SRAM macro
* typed out by macro/gen_top.py, edit the generator and not this file

* one supply at the pins
.subckt vhr_sram16x16 CLK A0 A1 A2 A3 RE WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP DEEP RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDD VSS
XCORE CLK A0 A1 A2 A3 RE WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP DEEP RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDD VSS VDD VSS VDD vhr_sram16x16_core
.ends vhr_sram16x16

* the array's own supply and ground, and the header's supply, are ports here so that the leakage bench can
* split them; VDDP is the periphery's switched supply, which the header turns off in deep sleep
.subckt vhr_sram16x16_core CLK A0 A1 A2 A3 RE WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP DEEP RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDD VSS VDDA VSSA VDDH

* sleep controller, on VDDP
XCTRL CLK RSTI_N SLEEP DEEP RDY_I SLP_I LIGHT_N_I PARK_I DS_SET VDDP VSS vhr_ctrl

* always-on block and header: DS, ISO, and the isolated drivers of the array's controls and of RDY
XAON SLEEP RST_N DS_SET SLP_I PARK_I LIGHT_N_I RDY_I VDDP DS ISO HDRG SLP PARK LIGHT_N RDY RSTI_N VDD VSS vhr_aon
XPSW VDDP HDRG VDDH VSS vhr_psw

* row decoder, on VDDP
XDEC A0 A1 A2 A3 RE WE RDY_I CLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WSTB RSTB LOPEN ISO VDDP VSS vhr_rowdec

* write drivers: latch and pull-downs on VDDP, bitline pull-ups on VDD
XWD0 D0 LOPEN WSTB WBL0 WBLB0 VDDP VDD VSS vhr_wdrv
XWD1 D1 LOPEN WSTB WBL1 WBLB1 VDDP VDD VSS vhr_wdrv
XWD2 D2 LOPEN WSTB WBL2 WBLB2 VDDP VDD VSS vhr_wdrv
XWD3 D3 LOPEN WSTB WBL3 WBLB3 VDDP VDD VSS vhr_wdrv
XWD4 D4 LOPEN WSTB WBL4 WBLB4 VDDP VDD VSS vhr_wdrv
XWD5 D5 LOPEN WSTB WBL5 WBLB5 VDDP VDD VSS vhr_wdrv
XWD6 D6 LOPEN WSTB WBL6 WBLB6 VDDP VDD VSS vhr_wdrv
XWD7 D7 LOPEN WSTB WBL7 WBLB7 VDDP VDD VSS vhr_wdrv
XWD8 D8 LOPEN WSTB WBL8 WBLB8 VDDP VDD VSS vhr_wdrv
XWD9 D9 LOPEN WSTB WBL9 WBLB9 VDDP VDD VSS vhr_wdrv
XWD10 D10 LOPEN WSTB WBL10 WBLB10 VDDP VDD VSS vhr_wdrv
XWD11 D11 LOPEN WSTB WBL11 WBLB11 VDDP VDD VSS vhr_wdrv
XWD12 D12 LOPEN WSTB WBL12 WBLB12 VDDP VDD VSS vhr_wdrv
XWD13 D13 LOPEN WSTB WBL13 WBLB13 VDDP VDD VSS vhr_wdrv
XWD14 D14 LOPEN WSTB WBL14 WBLB14 VDDP VDD VSS vhr_wdrv
XWD15 D15 LOPEN WSTB WBL15 WBLB15 VDDP VDD VSS vhr_wdrv

* read columns, on VDDP
XRS0 RBL0 LOPEN PARK RSTB Q0 ISO VDDP VSS vhr_rdsense
XRS1 RBL1 LOPEN PARK RSTB Q1 ISO VDDP VSS vhr_rdsense
XRS2 RBL2 LOPEN PARK RSTB Q2 ISO VDDP VSS vhr_rdsense
XRS3 RBL3 LOPEN PARK RSTB Q3 ISO VDDP VSS vhr_rdsense
XRS4 RBL4 LOPEN PARK RSTB Q4 ISO VDDP VSS vhr_rdsense
XRS5 RBL5 LOPEN PARK RSTB Q5 ISO VDDP VSS vhr_rdsense
XRS6 RBL6 LOPEN PARK RSTB Q6 ISO VDDP VSS vhr_rdsense
XRS7 RBL7 LOPEN PARK RSTB Q7 ISO VDDP VSS vhr_rdsense
XRS8 RBL8 LOPEN PARK RSTB Q8 ISO VDDP VSS vhr_rdsense
XRS9 RBL9 LOPEN PARK RSTB Q9 ISO VDDP VSS vhr_rdsense
XRS10 RBL10 LOPEN PARK RSTB Q10 ISO VDDP VSS vhr_rdsense
XRS11 RBL11 LOPEN PARK RSTB Q11 ISO VDDP VSS vhr_rdsense
XRS12 RBL12 LOPEN PARK RSTB Q12 ISO VDDP VSS vhr_rdsense
XRS13 RBL13 LOPEN PARK RSTB Q13 ISO VDDP VSS vhr_rdsense
XRS14 RBL14 LOPEN PARK RSTB Q14 ISO VDDP VSS vhr_rdsense
XRS15 RBL15 LOPEN PARK RSTB Q15 ISO VDDP VSS vhr_rdsense

* array
XARRAY WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 SLP LIGHT_N VDDA VSSA vhr_array

* control lines across the columns, estimated at 17.2 fF each; ISO also runs down the decoder's 16 rows
CLOPEN LOPEN VSS 17.15f
CWSTB WSTB VSS 17.15f
CRSTB RSTB VSS 17.15f
CPARK PARK VSS 17.15f
CSLP SLP VSS 17.15f
CLIGHT_N LIGHT_N VSS 17.15f
CISO ISO VSS 34.94f
* the controller's outputs to the always-on block and the decoder, about 30 um each
CRDY_I RDY_I VSS 6.00f
CSLP_I SLP_I VSS 6.00f
CPARK_I PARK_I VSS 6.00f
CLIGHT_N_I LIGHT_N_I VSS 6.00f
CDS_SET DS_SET VSS 6.00f

.ends vhr_sram16x16_core
