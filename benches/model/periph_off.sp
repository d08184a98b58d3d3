* the periphery of the macro top without its array: always-on block, header, controller, row
* decoder, write drivers and read columns, wired as in the macro top; included by periph_deep.sp and periph_wake.sp
* VP feeds VDD and the header; the array-side lines are held as the array would leave them: wordlines by the
* decoder alone, write bitlines by the write drivers' idle pull-ups on VDD, read bitlines by PARK

XCTRL CLK RSTI_N SLEEP DEEP RDY_I SLP_I LIGHT_N_I PARK_I DS_SET VDDP VSS vhr_ctrl
XAON SLEEP RST_N DS_SET SLP_I PARK_I LIGHT_N_I RDY_I VDDP DS ISO HDRG SLP PARK LIGHT_N RDY RSTI_N VP VSS vhr_aon
XPSW VDDP HDRG VP VSS vhr_psw
XDEC A0 A1 A2 A3 RE WE RDY_I CLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WSTB RSTB LOPEN ISO VDDP VSS vhr_rowdec

XWD0 D0 LOPEN WSTB WBL0 WBLB0 VDDP VP VSS vhr_wdrv
XWD1 D1 LOPEN WSTB WBL1 WBLB1 VDDP VP VSS vhr_wdrv
XWD2 D2 LOPEN WSTB WBL2 WBLB2 VDDP VP VSS vhr_wdrv
XWD3 D3 LOPEN WSTB WBL3 WBLB3 VDDP VP VSS vhr_wdrv
XWD4 D4 LOPEN WSTB WBL4 WBLB4 VDDP VP VSS vhr_wdrv
XWD5 D5 LOPEN WSTB WBL5 WBLB5 VDDP VP VSS vhr_wdrv
XWD6 D6 LOPEN WSTB WBL6 WBLB6 VDDP VP VSS vhr_wdrv
XWD7 D7 LOPEN WSTB WBL7 WBLB7 VDDP VP VSS vhr_wdrv
XWD8 D8 LOPEN WSTB WBL8 WBLB8 VDDP VP VSS vhr_wdrv
XWD9 D9 LOPEN WSTB WBL9 WBLB9 VDDP VP VSS vhr_wdrv
XWD10 D10 LOPEN WSTB WBL10 WBLB10 VDDP VP VSS vhr_wdrv
XWD11 D11 LOPEN WSTB WBL11 WBLB11 VDDP VP VSS vhr_wdrv
XWD12 D12 LOPEN WSTB WBL12 WBLB12 VDDP VP VSS vhr_wdrv
XWD13 D13 LOPEN WSTB WBL13 WBLB13 VDDP VP VSS vhr_wdrv
XWD14 D14 LOPEN WSTB WBL14 WBLB14 VDDP VP VSS vhr_wdrv
XWD15 D15 LOPEN WSTB WBL15 WBLB15 VDDP VP VSS vhr_wdrv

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

* the macro top's line estimates; the array's own loads (gate blocks, wordlines, bitlines) are left out
CLOPEN LOPEN VSS 17.15f
CWSTB WSTB VSS 17.15f
CRSTB RSTB VSS 17.15f
CPARK PARK VSS 17.15f
CSLP SLP VSS 17.15f
CLIGHT_N LIGHT_N VSS 17.15f
CISO ISO VSS 34.94f
CRDY_I RDY_I VSS 6.00f
CSLP_I SLP_I VSS 6.00f
CPARK_I PARK_I VSS 6.00f
CLIGHT_N_I LIGHT_N_I VSS 6.00f
CDS_SET DS_SET VSS 6.00f
