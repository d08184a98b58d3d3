* periph_area test: blocks of one device each
* rowdec 0.81 x 0.3 = 0.243; wdrv 0.81 x 1.0 = 0.81; rdsense two fingers of 0.3 um, 1.32 x 0.3 = 0.396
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
