* periph_area test: blocks of one device each
* rowdec 0.81 x 0.3 = 0.243; wdrv 0.81 x 1.0 = 0.81; rdsense two fingers of 0.3 um, 1.32 x 0.3 = 0.396;
* aon a 0.15 um finger on 0.3 um pads, 0.87 x 0.3 = 0.261; psw four fingers of 0.6 um at 0.18 um, 2.54 x 0.6 = 1.524
.subckt vhr_rowdec A B VDD VSS
XN A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends vhr_rowdec

.subckt vhr_wdrv A B VDD VSS
XN A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends vhr_wdrv

.subckt vhr_rdsense A B VDD VSS
XN A B VSS VSS sg13_lv_nmos
+ w=0.6u l=0.13u ng=2
CW A VSS 2f
.ends vhr_rdsense

.subckt vhr_aon A B VDD VSS
XN A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends vhr_aon

.subckt vhr_psw A B VDD VSS
XP A B VDD VDD sg13_lv_pmos w=2.4u l=0.18u ng=4
.ends vhr_psw
