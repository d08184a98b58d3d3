* periph_area test: a top with one of each part and a wire load
.subckt vhr_sram16x16_core A B VDD VSS
XCTRL A B VDD VSS vhr_ctrl
XB A B VDD VSS sg13g2_buf_1
XDEC A B VDD VSS vhr_rowdec
XWD0 A B VDD VSS vhr_wdrv
XWD1 A B VDD VSS vhr_wdrv
XRS0 A B VDD VSS vhr_rdsense
XAON A B VDD VSS vhr_aon
XPSW A B VDD VSS vhr_psw
XARRAY A B VSS vhr_array
CL A VSS 1.5f
.ends vhr_sram16x16_core
