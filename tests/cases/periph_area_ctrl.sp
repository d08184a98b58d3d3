* periph_area test: a controller of two kit cells, 2 x 1.44 x 3.78 = 10.8864 um^2
.subckt vhr_ctrl A B VDD VSS
X0 A B VDD VSS sg13g2_inv_1
X1 B A VDD VSS sg13g2_inv_1
.ends vhr_ctrl
