* setup: every other word written and read with its inputs arriving at the setup time
* typed out by benches/gen_setup.py, edit the generator and not this file

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp
.include macro/vhr_sram16x16.sp

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
XDUT clk a0 a1 a2 a3 re we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep deep rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy vdd 0 vhr_sram16x16

* each output loaded by its next stage
XLq0 q0_load q0 vbench 0 sg13g2_inv_1
Cq0 q0 0 10f
XLq1 q1_load q1 vbench 0 sg13g2_inv_1
Cq1 q1 0 10f
XLq2 q2_load q2 vbench 0 sg13g2_inv_1
Cq2 q2 0 10f
XLq3 q3_load q3 vbench 0 sg13g2_inv_1
Cq3 q3 0 10f
XLq4 q4_load q4 vbench 0 sg13g2_inv_1
Cq4 q4 0 10f
XLq5 q5_load q5 vbench 0 sg13g2_inv_1
Cq5 q5 0 10f
XLq6 q6_load q6 vbench 0 sg13g2_inv_1
Cq6 q6 0 10f
XLq7 q7_load q7 vbench 0 sg13g2_inv_1
Cq7 q7 0 10f
XLq8 q8_load q8 vbench 0 sg13g2_inv_1
Cq8 q8 0 10f
XLq9 q9_load q9 vbench 0 sg13g2_inv_1
Cq9 q9 0 10f
XLq10 q10_load q10 vbench 0 sg13g2_inv_1
Cq10 q10 0 10f
XLq11 q11_load q11 vbench 0 sg13g2_inv_1
Cq11 q11 0 10f
XLq12 q12_load q12 vbench 0 sg13g2_inv_1
Cq12 q12 0 10f
XLq13 q13_load q13 vbench 0 sg13g2_inv_1
Cq13 q13 0 10f
XLq14 q14_load q14 vbench 0 sg13g2_inv_1
Cq14 q14 0 10f
XLq15 q15_load q15 vbench 0 sg13g2_inv_1
Cq15 q15 0 10f
XLrdy rdy_load rdy vbench 0 sg13g2_inv_1
Crdy rdy 0 10f

* pins from PWL sources through kit buffers, on the bench's own supply
VCLK clk_src 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0 59.975n 0 60.025n {vdd} 64.975n {vdd} 65.025n 0 69.975n 0 70.025n {vdd} 74.975n {vdd} 75.025n 0 79.975n 0 80.025n {vdd} 84.975n {vdd} 85.025n 0 89.975n 0 90.025n {vdd} 94.975n {vdd} 95.025n 0 99.975n 0 100.025n {vdd} 104.975n {vdd} 105.025n 0 109.975n 0 110.025n {vdd} 114.975n {vdd} 115.025n 0 119.975n 0 120.025n {vdd} 124.975n {vdd} 125.025n 0 129.975n 0 130.025n {vdd} 134.975n {vdd} 135.025n 0 139.975n 0 140.025n {vdd} 144.975n {vdd} 145.025n 0 149.975n 0 150.025n {vdd} 154.975n {vdd} 155.025n 0 159.975n 0 160.025n {vdd} 164.975n {vdd} 165.025n 0 169.975n 0 170.025n {vdd} 174.975n {vdd} 175.025n 0 179.975n 0 180.025n {vdd} 184.975n {vdd} 185.025n 0 189.975n 0 190.025n {vdd} 194.975n {vdd} 195.025n 0)
XBCLK clk clk_src vbench 0 sg13g2_buf_4
VA0 a0_src 0 PWL(0.000n 0)
XBA0 a0 a0_src vbench 0 sg13g2_buf_1
VA1 a1_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 59.475n {vdd} 59.525n 0 79.475n 0 79.525n {vdd} 99.475n {vdd} 99.525n 0 109.475n 0 109.525n {vdd} 119.475n {vdd} 119.525n 0 139.475n 0 139.525n {vdd} 159.475n {vdd} 159.525n 0 179.475n 0 179.525n {vdd} 185.100n {vdd} 185.150n 0)
XBA1 a1 a1_src vbench 0 sg13g2_buf_1
VA2 a2_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 49.475n {vdd} 49.525n 0 59.475n 0 59.525n {vdd} 79.475n {vdd} 79.525n 0 89.475n 0 89.525n {vdd} 99.475n {vdd} 99.525n 0 109.475n 0 109.525n {vdd} 119.475n {vdd} 119.525n 0 139.475n 0 139.525n {vdd} 149.475n {vdd} 149.525n 0 159.475n 0 159.525n {vdd} 179.475n {vdd} 179.525n 0)
XBA2 a2 a2_src vbench 0 sg13g2_buf_1
VA3 a3_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 49.475n {vdd} 49.525n 0 59.475n 0 59.525n {vdd} 69.475n {vdd} 69.525n 0 79.475n 0 79.525n {vdd} 89.475n {vdd} 89.525n 0 99.475n 0 99.525n {vdd} 109.475n {vdd} 109.525n 0 119.475n 0 119.525n {vdd} 129.475n {vdd} 129.525n 0 139.475n 0 139.525n {vdd} 149.475n {vdd} 149.525n 0 159.475n 0 159.525n {vdd} 169.475n {vdd} 169.525n 0 179.475n 0 179.525n {vdd} 185.100n {vdd} 185.150n 0)
XBA3 a3 a3_src vbench 0 sg13g2_buf_1
VRE re_src 0 PWL(0.000n 0 109.475n 0 109.525n {vdd} 185.100n {vdd} 185.150n 0)
XBRE re re_src vbench 0 sg13g2_buf_1
VWE we_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 109.475n {vdd} 109.525n 0)
XBWE we we_src vbench 0 sg13g2_buf_1
VD0 d0_src 0 PWL(0.000n 0)
XBD0 d0 d0_src vbench 0 sg13g2_buf_1
VD1 d1_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 59.475n {vdd} 59.525n 0 79.475n 0 79.525n {vdd} 99.475n {vdd} 99.525n 0)
XBD1 d1 d1_src vbench 0 sg13g2_buf_1
VD2 d2_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 49.475n {vdd} 49.525n 0 59.475n 0 59.525n {vdd} 79.475n {vdd} 79.525n 0 89.475n 0 89.525n {vdd} 99.475n {vdd} 99.525n 0)
XBD2 d2 d2_src vbench 0 sg13g2_buf_1
VD3 d3_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 49.475n {vdd} 49.525n 0 59.475n 0 59.525n {vdd} 69.475n {vdd} 69.525n 0 79.475n 0 79.525n {vdd} 89.475n {vdd} 89.525n 0 99.475n 0 99.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD3 d3 d3_src vbench 0 sg13g2_buf_1
VD4 d4_src 0 PWL(0.000n 0)
XBD4 d4 d4_src vbench 0 sg13g2_buf_1
VD5 d5_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 59.475n {vdd} 59.525n 0 79.475n 0 79.525n {vdd} 99.475n {vdd} 99.525n 0)
XBD5 d5 d5_src vbench 0 sg13g2_buf_1
VD6 d6_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 49.475n {vdd} 49.525n 0 59.475n 0 59.525n {vdd} 79.475n {vdd} 79.525n 0 89.475n 0 89.525n {vdd} 99.475n {vdd} 99.525n 0)
XBD6 d6 d6_src vbench 0 sg13g2_buf_1
VD7 d7_src 0 PWL(0.000n 0 39.475n 0 39.525n {vdd} 49.475n {vdd} 49.525n 0 59.475n 0 59.525n {vdd} 69.475n {vdd} 69.525n 0 79.475n 0 79.525n {vdd} 89.475n {vdd} 89.525n 0 99.475n 0 99.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD7 d7 d7_src vbench 0 sg13g2_buf_1
VD8 d8_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD8 d8 d8_src vbench 0 sg13g2_buf_1
VD9 d9_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 39.475n {vdd} 39.525n 0 59.475n 0 59.525n {vdd} 79.475n {vdd} 79.525n 0 99.475n 0 99.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD9 d9 d9_src vbench 0 sg13g2_buf_1
VD10 d10_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 39.475n {vdd} 39.525n 0 49.475n 0 49.525n {vdd} 59.475n {vdd} 59.525n 0 79.475n 0 79.525n {vdd} 89.475n {vdd} 89.525n 0 99.475n 0 99.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD10 d10 d10_src vbench 0 sg13g2_buf_1
VD11 d11_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 39.475n {vdd} 39.525n 0 49.475n 0 49.525n {vdd} 59.475n {vdd} 59.525n 0 69.475n 0 69.525n {vdd} 79.475n {vdd} 79.525n 0 89.475n 0 89.525n {vdd} 99.475n {vdd} 99.525n 0)
XBD11 d11 d11_src vbench 0 sg13g2_buf_1
VD12 d12_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD12 d12 d12_src vbench 0 sg13g2_buf_1
VD13 d13_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 39.475n {vdd} 39.525n 0 59.475n 0 59.525n {vdd} 79.475n {vdd} 79.525n 0 99.475n 0 99.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD13 d13 d13_src vbench 0 sg13g2_buf_1
VD14 d14_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 39.475n {vdd} 39.525n 0 49.475n 0 49.525n {vdd} 59.475n {vdd} 59.525n 0 79.475n 0 79.525n {vdd} 89.475n {vdd} 89.525n 0 99.475n 0 99.525n {vdd} 109.475n {vdd} 109.525n 0)
XBD14 d14 d14_src vbench 0 sg13g2_buf_1
VD15 d15_src 0 PWL(0.000n 0 29.475n 0 29.525n {vdd} 39.475n {vdd} 39.525n 0 49.475n 0 49.525n {vdd} 59.475n {vdd} 59.525n 0 69.475n 0 69.525n {vdd} 79.475n {vdd} 79.525n 0 89.475n 0 89.525n {vdd} 99.475n {vdd} 99.525n 0)
XBD15 d15 d15_src vbench 0 sg13g2_buf_1
VSLEEP sleep_src 0 PWL(0.000n 0)
XBSLEEP sleep sleep_src vbench 0 sg13g2_buf_1
VDEEP deep_src 0 PWL(0.000n {vdd})
XBDEEP deep deep_src vbench 0 sg13g2_buf_1
VRST_N rst_n_src 0 PWL(0.000n 0 2.000n 0 2.050n {vdd})
XBRST_N rst_n rst_n_src vbench 0 sg13g2_buf_1

* every cell starts on the checkerboard
.ic v(xdut.xcore.xarray.xt0_0.xc0_0_q)=0 v(xdut.xcore.xarray.xt0_0.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt0_0.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc0_1_qb)=0 v(xdut.xcore.xarray.xt0_0.xc0_2_q)=0 v(xdut.xcore.xarray.xt0_0.xc0_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_0.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc0_3_qb)=0 v(xdut.xcore.xarray.xt0_0.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc1_0_qb)=0 v(xdut.xcore.xarray.xt0_0.xc1_1_q)=0 v(xdut.xcore.xarray.xt0_0.xc1_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_0.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc1_2_qb)=0 v(xdut.xcore.xarray.xt0_0.xc1_3_q)=0 v(xdut.xcore.xarray.xt0_0.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt0_0.xc2_0_q)=0 v(xdut.xcore.xarray.xt0_0.xc2_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_0.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc2_1_qb)=0 v(xdut.xcore.xarray.xt0_0.xc2_2_q)=0 v(xdut.xcore.xarray.xt0_0.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt0_0.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc2_3_qb)=0
.ic v(xdut.xcore.xarray.xt0_0.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc3_0_qb)=0 v(xdut.xcore.xarray.xt0_0.xc3_1_q)=0 v(xdut.xcore.xarray.xt0_0.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt0_0.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt0_0.xc3_2_qb)=0
.ic v(xdut.xcore.xarray.xt0_0.xc3_3_q)=0 v(xdut.xcore.xarray.xt0_0.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt0_1.xc0_0_q)=0 v(xdut.xcore.xarray.xt0_1.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt0_1.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc0_1_qb)=0
.ic v(xdut.xcore.xarray.xt0_1.xc0_2_q)=0 v(xdut.xcore.xarray.xt0_1.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt0_1.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc0_3_qb)=0 v(xdut.xcore.xarray.xt0_1.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc1_0_qb)=0
.ic v(xdut.xcore.xarray.xt0_1.xc1_1_q)=0 v(xdut.xcore.xarray.xt0_1.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt0_1.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc1_2_qb)=0 v(xdut.xcore.xarray.xt0_1.xc1_3_q)=0 v(xdut.xcore.xarray.xt0_1.xc1_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_1.xc2_0_q)=0 v(xdut.xcore.xarray.xt0_1.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt0_1.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc2_1_qb)=0 v(xdut.xcore.xarray.xt0_1.xc2_2_q)=0 v(xdut.xcore.xarray.xt0_1.xc2_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_1.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc2_3_qb)=0 v(xdut.xcore.xarray.xt0_1.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc3_0_qb)=0 v(xdut.xcore.xarray.xt0_1.xc3_1_q)=0 v(xdut.xcore.xarray.xt0_1.xc3_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_1.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt0_1.xc3_2_qb)=0 v(xdut.xcore.xarray.xt0_1.xc3_3_q)=0 v(xdut.xcore.xarray.xt0_1.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt0_2.xc0_0_q)=0 v(xdut.xcore.xarray.xt0_2.xc0_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_2.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc0_1_qb)=0 v(xdut.xcore.xarray.xt0_2.xc0_2_q)=0 v(xdut.xcore.xarray.xt0_2.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt0_2.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc0_3_qb)=0
.ic v(xdut.xcore.xarray.xt0_2.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc1_0_qb)=0 v(xdut.xcore.xarray.xt0_2.xc1_1_q)=0 v(xdut.xcore.xarray.xt0_2.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt0_2.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc1_2_qb)=0
.ic v(xdut.xcore.xarray.xt0_2.xc1_3_q)=0 v(xdut.xcore.xarray.xt0_2.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt0_2.xc2_0_q)=0 v(xdut.xcore.xarray.xt0_2.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt0_2.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc2_1_qb)=0
.ic v(xdut.xcore.xarray.xt0_2.xc2_2_q)=0 v(xdut.xcore.xarray.xt0_2.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt0_2.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc2_3_qb)=0 v(xdut.xcore.xarray.xt0_2.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc3_0_qb)=0
.ic v(xdut.xcore.xarray.xt0_2.xc3_1_q)=0 v(xdut.xcore.xarray.xt0_2.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt0_2.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt0_2.xc3_2_qb)=0 v(xdut.xcore.xarray.xt0_2.xc3_3_q)=0 v(xdut.xcore.xarray.xt0_2.xc3_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_3.xc0_0_q)=0 v(xdut.xcore.xarray.xt0_3.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt0_3.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc0_1_qb)=0 v(xdut.xcore.xarray.xt0_3.xc0_2_q)=0 v(xdut.xcore.xarray.xt0_3.xc0_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_3.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc0_3_qb)=0 v(xdut.xcore.xarray.xt0_3.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc1_0_qb)=0 v(xdut.xcore.xarray.xt0_3.xc1_1_q)=0 v(xdut.xcore.xarray.xt0_3.xc1_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_3.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc1_2_qb)=0 v(xdut.xcore.xarray.xt0_3.xc1_3_q)=0 v(xdut.xcore.xarray.xt0_3.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt0_3.xc2_0_q)=0 v(xdut.xcore.xarray.xt0_3.xc2_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt0_3.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc2_1_qb)=0 v(xdut.xcore.xarray.xt0_3.xc2_2_q)=0 v(xdut.xcore.xarray.xt0_3.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt0_3.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc2_3_qb)=0
.ic v(xdut.xcore.xarray.xt0_3.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc3_0_qb)=0 v(xdut.xcore.xarray.xt0_3.xc3_1_q)=0 v(xdut.xcore.xarray.xt0_3.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt0_3.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt0_3.xc3_2_qb)=0
.ic v(xdut.xcore.xarray.xt0_3.xc3_3_q)=0 v(xdut.xcore.xarray.xt0_3.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt1_0.xc0_0_q)=0 v(xdut.xcore.xarray.xt1_0.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt1_0.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc0_1_qb)=0
.ic v(xdut.xcore.xarray.xt1_0.xc0_2_q)=0 v(xdut.xcore.xarray.xt1_0.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt1_0.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc0_3_qb)=0 v(xdut.xcore.xarray.xt1_0.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc1_0_qb)=0
.ic v(xdut.xcore.xarray.xt1_0.xc1_1_q)=0 v(xdut.xcore.xarray.xt1_0.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt1_0.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc1_2_qb)=0 v(xdut.xcore.xarray.xt1_0.xc1_3_q)=0 v(xdut.xcore.xarray.xt1_0.xc1_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_0.xc2_0_q)=0 v(xdut.xcore.xarray.xt1_0.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt1_0.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc2_1_qb)=0 v(xdut.xcore.xarray.xt1_0.xc2_2_q)=0 v(xdut.xcore.xarray.xt1_0.xc2_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_0.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc2_3_qb)=0 v(xdut.xcore.xarray.xt1_0.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc3_0_qb)=0 v(xdut.xcore.xarray.xt1_0.xc3_1_q)=0 v(xdut.xcore.xarray.xt1_0.xc3_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_0.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt1_0.xc3_2_qb)=0 v(xdut.xcore.xarray.xt1_0.xc3_3_q)=0 v(xdut.xcore.xarray.xt1_0.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt1_1.xc0_0_q)=0 v(xdut.xcore.xarray.xt1_1.xc0_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_1.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc0_1_qb)=0 v(xdut.xcore.xarray.xt1_1.xc0_2_q)=0 v(xdut.xcore.xarray.xt1_1.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt1_1.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc0_3_qb)=0
.ic v(xdut.xcore.xarray.xt1_1.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc1_0_qb)=0 v(xdut.xcore.xarray.xt1_1.xc1_1_q)=0 v(xdut.xcore.xarray.xt1_1.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt1_1.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc1_2_qb)=0
.ic v(xdut.xcore.xarray.xt1_1.xc1_3_q)=0 v(xdut.xcore.xarray.xt1_1.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt1_1.xc2_0_q)=0 v(xdut.xcore.xarray.xt1_1.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt1_1.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc2_1_qb)=0
.ic v(xdut.xcore.xarray.xt1_1.xc2_2_q)=0 v(xdut.xcore.xarray.xt1_1.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt1_1.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc2_3_qb)=0 v(xdut.xcore.xarray.xt1_1.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc3_0_qb)=0
.ic v(xdut.xcore.xarray.xt1_1.xc3_1_q)=0 v(xdut.xcore.xarray.xt1_1.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt1_1.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt1_1.xc3_2_qb)=0 v(xdut.xcore.xarray.xt1_1.xc3_3_q)=0 v(xdut.xcore.xarray.xt1_1.xc3_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_2.xc0_0_q)=0 v(xdut.xcore.xarray.xt1_2.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt1_2.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc0_1_qb)=0 v(xdut.xcore.xarray.xt1_2.xc0_2_q)=0 v(xdut.xcore.xarray.xt1_2.xc0_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_2.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc0_3_qb)=0 v(xdut.xcore.xarray.xt1_2.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc1_0_qb)=0 v(xdut.xcore.xarray.xt1_2.xc1_1_q)=0 v(xdut.xcore.xarray.xt1_2.xc1_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_2.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc1_2_qb)=0 v(xdut.xcore.xarray.xt1_2.xc1_3_q)=0 v(xdut.xcore.xarray.xt1_2.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt1_2.xc2_0_q)=0 v(xdut.xcore.xarray.xt1_2.xc2_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_2.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc2_1_qb)=0 v(xdut.xcore.xarray.xt1_2.xc2_2_q)=0 v(xdut.xcore.xarray.xt1_2.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt1_2.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc2_3_qb)=0
.ic v(xdut.xcore.xarray.xt1_2.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc3_0_qb)=0 v(xdut.xcore.xarray.xt1_2.xc3_1_q)=0 v(xdut.xcore.xarray.xt1_2.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt1_2.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt1_2.xc3_2_qb)=0
.ic v(xdut.xcore.xarray.xt1_2.xc3_3_q)=0 v(xdut.xcore.xarray.xt1_2.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt1_3.xc0_0_q)=0 v(xdut.xcore.xarray.xt1_3.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt1_3.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc0_1_qb)=0
.ic v(xdut.xcore.xarray.xt1_3.xc0_2_q)=0 v(xdut.xcore.xarray.xt1_3.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt1_3.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc0_3_qb)=0 v(xdut.xcore.xarray.xt1_3.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc1_0_qb)=0
.ic v(xdut.xcore.xarray.xt1_3.xc1_1_q)=0 v(xdut.xcore.xarray.xt1_3.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt1_3.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc1_2_qb)=0 v(xdut.xcore.xarray.xt1_3.xc1_3_q)=0 v(xdut.xcore.xarray.xt1_3.xc1_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_3.xc2_0_q)=0 v(xdut.xcore.xarray.xt1_3.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt1_3.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc2_1_qb)=0 v(xdut.xcore.xarray.xt1_3.xc2_2_q)=0 v(xdut.xcore.xarray.xt1_3.xc2_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_3.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc2_3_qb)=0 v(xdut.xcore.xarray.xt1_3.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc3_0_qb)=0 v(xdut.xcore.xarray.xt1_3.xc3_1_q)=0 v(xdut.xcore.xarray.xt1_3.xc3_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt1_3.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt1_3.xc3_2_qb)=0 v(xdut.xcore.xarray.xt1_3.xc3_3_q)=0 v(xdut.xcore.xarray.xt1_3.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt2_0.xc0_0_q)=0 v(xdut.xcore.xarray.xt2_0.xc0_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_0.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc0_1_qb)=0 v(xdut.xcore.xarray.xt2_0.xc0_2_q)=0 v(xdut.xcore.xarray.xt2_0.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt2_0.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc0_3_qb)=0
.ic v(xdut.xcore.xarray.xt2_0.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc1_0_qb)=0 v(xdut.xcore.xarray.xt2_0.xc1_1_q)=0 v(xdut.xcore.xarray.xt2_0.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt2_0.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc1_2_qb)=0
.ic v(xdut.xcore.xarray.xt2_0.xc1_3_q)=0 v(xdut.xcore.xarray.xt2_0.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt2_0.xc2_0_q)=0 v(xdut.xcore.xarray.xt2_0.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt2_0.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc2_1_qb)=0
.ic v(xdut.xcore.xarray.xt2_0.xc2_2_q)=0 v(xdut.xcore.xarray.xt2_0.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt2_0.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc2_3_qb)=0 v(xdut.xcore.xarray.xt2_0.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc3_0_qb)=0
.ic v(xdut.xcore.xarray.xt2_0.xc3_1_q)=0 v(xdut.xcore.xarray.xt2_0.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt2_0.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt2_0.xc3_2_qb)=0 v(xdut.xcore.xarray.xt2_0.xc3_3_q)=0 v(xdut.xcore.xarray.xt2_0.xc3_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_1.xc0_0_q)=0 v(xdut.xcore.xarray.xt2_1.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt2_1.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc0_1_qb)=0 v(xdut.xcore.xarray.xt2_1.xc0_2_q)=0 v(xdut.xcore.xarray.xt2_1.xc0_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_1.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc0_3_qb)=0 v(xdut.xcore.xarray.xt2_1.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc1_0_qb)=0 v(xdut.xcore.xarray.xt2_1.xc1_1_q)=0 v(xdut.xcore.xarray.xt2_1.xc1_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_1.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc1_2_qb)=0 v(xdut.xcore.xarray.xt2_1.xc1_3_q)=0 v(xdut.xcore.xarray.xt2_1.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt2_1.xc2_0_q)=0 v(xdut.xcore.xarray.xt2_1.xc2_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_1.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc2_1_qb)=0 v(xdut.xcore.xarray.xt2_1.xc2_2_q)=0 v(xdut.xcore.xarray.xt2_1.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt2_1.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc2_3_qb)=0
.ic v(xdut.xcore.xarray.xt2_1.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc3_0_qb)=0 v(xdut.xcore.xarray.xt2_1.xc3_1_q)=0 v(xdut.xcore.xarray.xt2_1.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt2_1.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt2_1.xc3_2_qb)=0
.ic v(xdut.xcore.xarray.xt2_1.xc3_3_q)=0 v(xdut.xcore.xarray.xt2_1.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt2_2.xc0_0_q)=0 v(xdut.xcore.xarray.xt2_2.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt2_2.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc0_1_qb)=0
.ic v(xdut.xcore.xarray.xt2_2.xc0_2_q)=0 v(xdut.xcore.xarray.xt2_2.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt2_2.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc0_3_qb)=0 v(xdut.xcore.xarray.xt2_2.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc1_0_qb)=0
.ic v(xdut.xcore.xarray.xt2_2.xc1_1_q)=0 v(xdut.xcore.xarray.xt2_2.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt2_2.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc1_2_qb)=0 v(xdut.xcore.xarray.xt2_2.xc1_3_q)=0 v(xdut.xcore.xarray.xt2_2.xc1_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_2.xc2_0_q)=0 v(xdut.xcore.xarray.xt2_2.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt2_2.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc2_1_qb)=0 v(xdut.xcore.xarray.xt2_2.xc2_2_q)=0 v(xdut.xcore.xarray.xt2_2.xc2_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_2.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc2_3_qb)=0 v(xdut.xcore.xarray.xt2_2.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc3_0_qb)=0 v(xdut.xcore.xarray.xt2_2.xc3_1_q)=0 v(xdut.xcore.xarray.xt2_2.xc3_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_2.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt2_2.xc3_2_qb)=0 v(xdut.xcore.xarray.xt2_2.xc3_3_q)=0 v(xdut.xcore.xarray.xt2_2.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt2_3.xc0_0_q)=0 v(xdut.xcore.xarray.xt2_3.xc0_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt2_3.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc0_1_qb)=0 v(xdut.xcore.xarray.xt2_3.xc0_2_q)=0 v(xdut.xcore.xarray.xt2_3.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt2_3.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc0_3_qb)=0
.ic v(xdut.xcore.xarray.xt2_3.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc1_0_qb)=0 v(xdut.xcore.xarray.xt2_3.xc1_1_q)=0 v(xdut.xcore.xarray.xt2_3.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt2_3.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc1_2_qb)=0
.ic v(xdut.xcore.xarray.xt2_3.xc1_3_q)=0 v(xdut.xcore.xarray.xt2_3.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt2_3.xc2_0_q)=0 v(xdut.xcore.xarray.xt2_3.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt2_3.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc2_1_qb)=0
.ic v(xdut.xcore.xarray.xt2_3.xc2_2_q)=0 v(xdut.xcore.xarray.xt2_3.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt2_3.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc2_3_qb)=0 v(xdut.xcore.xarray.xt2_3.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc3_0_qb)=0
.ic v(xdut.xcore.xarray.xt2_3.xc3_1_q)=0 v(xdut.xcore.xarray.xt2_3.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt2_3.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt2_3.xc3_2_qb)=0 v(xdut.xcore.xarray.xt2_3.xc3_3_q)=0 v(xdut.xcore.xarray.xt2_3.xc3_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_0.xc0_0_q)=0 v(xdut.xcore.xarray.xt3_0.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt3_0.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc0_1_qb)=0 v(xdut.xcore.xarray.xt3_0.xc0_2_q)=0 v(xdut.xcore.xarray.xt3_0.xc0_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_0.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc0_3_qb)=0 v(xdut.xcore.xarray.xt3_0.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc1_0_qb)=0 v(xdut.xcore.xarray.xt3_0.xc1_1_q)=0 v(xdut.xcore.xarray.xt3_0.xc1_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_0.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc1_2_qb)=0 v(xdut.xcore.xarray.xt3_0.xc1_3_q)=0 v(xdut.xcore.xarray.xt3_0.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt3_0.xc2_0_q)=0 v(xdut.xcore.xarray.xt3_0.xc2_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_0.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc2_1_qb)=0 v(xdut.xcore.xarray.xt3_0.xc2_2_q)=0 v(xdut.xcore.xarray.xt3_0.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt3_0.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc2_3_qb)=0
.ic v(xdut.xcore.xarray.xt3_0.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc3_0_qb)=0 v(xdut.xcore.xarray.xt3_0.xc3_1_q)=0 v(xdut.xcore.xarray.xt3_0.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt3_0.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt3_0.xc3_2_qb)=0
.ic v(xdut.xcore.xarray.xt3_0.xc3_3_q)=0 v(xdut.xcore.xarray.xt3_0.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt3_1.xc0_0_q)=0 v(xdut.xcore.xarray.xt3_1.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt3_1.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc0_1_qb)=0
.ic v(xdut.xcore.xarray.xt3_1.xc0_2_q)=0 v(xdut.xcore.xarray.xt3_1.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt3_1.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc0_3_qb)=0 v(xdut.xcore.xarray.xt3_1.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc1_0_qb)=0
.ic v(xdut.xcore.xarray.xt3_1.xc1_1_q)=0 v(xdut.xcore.xarray.xt3_1.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt3_1.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc1_2_qb)=0 v(xdut.xcore.xarray.xt3_1.xc1_3_q)=0 v(xdut.xcore.xarray.xt3_1.xc1_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_1.xc2_0_q)=0 v(xdut.xcore.xarray.xt3_1.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt3_1.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc2_1_qb)=0 v(xdut.xcore.xarray.xt3_1.xc2_2_q)=0 v(xdut.xcore.xarray.xt3_1.xc2_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_1.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc2_3_qb)=0 v(xdut.xcore.xarray.xt3_1.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc3_0_qb)=0 v(xdut.xcore.xarray.xt3_1.xc3_1_q)=0 v(xdut.xcore.xarray.xt3_1.xc3_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_1.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt3_1.xc3_2_qb)=0 v(xdut.xcore.xarray.xt3_1.xc3_3_q)=0 v(xdut.xcore.xarray.xt3_1.xc3_3_qb)={vdd} v(xdut.xcore.xarray.xt3_2.xc0_0_q)=0 v(xdut.xcore.xarray.xt3_2.xc0_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_2.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc0_1_qb)=0 v(xdut.xcore.xarray.xt3_2.xc0_2_q)=0 v(xdut.xcore.xarray.xt3_2.xc0_2_qb)={vdd} v(xdut.xcore.xarray.xt3_2.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc0_3_qb)=0
.ic v(xdut.xcore.xarray.xt3_2.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc1_0_qb)=0 v(xdut.xcore.xarray.xt3_2.xc1_1_q)=0 v(xdut.xcore.xarray.xt3_2.xc1_1_qb)={vdd} v(xdut.xcore.xarray.xt3_2.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc1_2_qb)=0
.ic v(xdut.xcore.xarray.xt3_2.xc1_3_q)=0 v(xdut.xcore.xarray.xt3_2.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt3_2.xc2_0_q)=0 v(xdut.xcore.xarray.xt3_2.xc2_0_qb)={vdd} v(xdut.xcore.xarray.xt3_2.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc2_1_qb)=0
.ic v(xdut.xcore.xarray.xt3_2.xc2_2_q)=0 v(xdut.xcore.xarray.xt3_2.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt3_2.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc2_3_qb)=0 v(xdut.xcore.xarray.xt3_2.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc3_0_qb)=0
.ic v(xdut.xcore.xarray.xt3_2.xc3_1_q)=0 v(xdut.xcore.xarray.xt3_2.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt3_2.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt3_2.xc3_2_qb)=0 v(xdut.xcore.xarray.xt3_2.xc3_3_q)=0 v(xdut.xcore.xarray.xt3_2.xc3_3_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_3.xc0_0_q)=0 v(xdut.xcore.xarray.xt3_3.xc0_0_qb)={vdd} v(xdut.xcore.xarray.xt3_3.xc0_1_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc0_1_qb)=0 v(xdut.xcore.xarray.xt3_3.xc0_2_q)=0 v(xdut.xcore.xarray.xt3_3.xc0_2_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_3.xc0_3_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc0_3_qb)=0 v(xdut.xcore.xarray.xt3_3.xc1_0_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc1_0_qb)=0 v(xdut.xcore.xarray.xt3_3.xc1_1_q)=0 v(xdut.xcore.xarray.xt3_3.xc1_1_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_3.xc1_2_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc1_2_qb)=0 v(xdut.xcore.xarray.xt3_3.xc1_3_q)=0 v(xdut.xcore.xarray.xt3_3.xc1_3_qb)={vdd} v(xdut.xcore.xarray.xt3_3.xc2_0_q)=0 v(xdut.xcore.xarray.xt3_3.xc2_0_qb)={vdd}
.ic v(xdut.xcore.xarray.xt3_3.xc2_1_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc2_1_qb)=0 v(xdut.xcore.xarray.xt3_3.xc2_2_q)=0 v(xdut.xcore.xarray.xt3_3.xc2_2_qb)={vdd} v(xdut.xcore.xarray.xt3_3.xc2_3_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc2_3_qb)=0
.ic v(xdut.xcore.xarray.xt3_3.xc3_0_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc3_0_qb)=0 v(xdut.xcore.xarray.xt3_3.xc3_1_q)=0 v(xdut.xcore.xarray.xt3_3.xc3_1_qb)={vdd} v(xdut.xcore.xarray.xt3_3.xc3_2_q)={vdd} v(xdut.xcore.xarray.xt3_3.xc3_2_qb)=0
.ic v(xdut.xcore.xarray.xt3_3.xc3_3_q)=0 v(xdut.xcore.xarray.xt3_3.xc3_3_qb)={vdd}
.ic v(xdut.xcore.vddp)={vdd} v(xdut.xcore.light_n_i)={vdd} v(xdut.xcore.light_n)={vdd} v(xdut.xcore.xaon.dsb)={vdd} v(xdut.xcore.xaon.isob)={vdd} v(xdut.xcore.xaon.rdn)={vdd} v(xdut.xcore.xaon.slpn)={vdd} v(xdut.xcore.xaon.parkn)={vdd}

* Newton to reltol 1e-4; the step's truncation bound, reltol times trtol, at 3.5e-3
.option method=gear reltol=1e-4 trtol=35 klu
.save v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
.save v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
.save v(q14) v(q15) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1) v(xdut.xcore.wwl2) v(xdut.xcore.wwl3) v(xdut.xcore.wwl4) v(xdut.xcore.wwl5)
.save v(xdut.xcore.wwl6) v(xdut.xcore.wwl7) v(xdut.xcore.wwl8) v(xdut.xcore.wwl9) v(xdut.xcore.wwl10) v(xdut.xcore.wwl11) v(xdut.xcore.wwl12) v(xdut.xcore.wwl13)
.save v(xdut.xcore.wwl14) v(xdut.xcore.wwl15) v(xdut.xcore.rwl0) v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5)
.save v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10) v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13)
.save v(xdut.xcore.rwl14) v(xdut.xcore.rwl15)
* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,
* so the run starts from the cells' initial states under reset, every other node at 0 V
.control
tran 0.1n 191.0n 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata setup.txt v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1) v(xdut.xcore.wwl2) v(xdut.xcore.wwl3) v(xdut.xcore.wwl4) v(xdut.xcore.wwl5) v(xdut.xcore.wwl6) v(xdut.xcore.wwl7) v(xdut.xcore.wwl8) v(xdut.xcore.wwl9) v(xdut.xcore.wwl10) v(xdut.xcore.wwl11) v(xdut.xcore.wwl12) v(xdut.xcore.wwl13) v(xdut.xcore.wwl14) v(xdut.xcore.wwl15) v(xdut.xcore.rwl0) v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5) v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10) v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14) v(xdut.xcore.rwl15)
.endc
.end
