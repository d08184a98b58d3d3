* leak: deep-sleep current of the array and of the periphery, settled
* typed out by benches/gen_leak.py, edit the generator and not this file

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp
.include macro/vhr_sram16x16.sp

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
* pins from PWL sources through kit buffers, on the bench's own supply
VCLK clk_src 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0)
XBCLK clk clk_src vbench 0 sg13g2_buf_4
VA0 a0_src 0 PWL(0.000n 0)
XBA0 a0 a0_src vbench 0 sg13g2_buf_1
VA1 a1_src 0 PWL(0.000n 0)
XBA1 a1 a1_src vbench 0 sg13g2_buf_1
VA2 a2_src 0 PWL(0.000n 0)
XBA2 a2 a2_src vbench 0 sg13g2_buf_1
VA3 a3_src 0 PWL(0.000n 0)
XBA3 a3 a3_src vbench 0 sg13g2_buf_1
VRE re_src 0 PWL(0.000n 0)
XBRE re re_src vbench 0 sg13g2_buf_1
VWE we_src 0 PWL(0.000n 0)
XBWE we we_src vbench 0 sg13g2_buf_1
VD0 d0_src 0 PWL(0.000n 0)
XBD0 d0 d0_src vbench 0 sg13g2_buf_1
VD1 d1_src 0 PWL(0.000n 0)
XBD1 d1 d1_src vbench 0 sg13g2_buf_1
VD2 d2_src 0 PWL(0.000n 0)
XBD2 d2 d2_src vbench 0 sg13g2_buf_1
VD3 d3_src 0 PWL(0.000n 0)
XBD3 d3 d3_src vbench 0 sg13g2_buf_1
VD4 d4_src 0 PWL(0.000n 0)
XBD4 d4 d4_src vbench 0 sg13g2_buf_1
VD5 d5_src 0 PWL(0.000n 0)
XBD5 d5 d5_src vbench 0 sg13g2_buf_1
VD6 d6_src 0 PWL(0.000n 0)
XBD6 d6 d6_src vbench 0 sg13g2_buf_1
VD7 d7_src 0 PWL(0.000n 0)
XBD7 d7 d7_src vbench 0 sg13g2_buf_1
VD8 d8_src 0 PWL(0.000n 0)
XBD8 d8 d8_src vbench 0 sg13g2_buf_1
VD9 d9_src 0 PWL(0.000n 0)
XBD9 d9 d9_src vbench 0 sg13g2_buf_1
VD10 d10_src 0 PWL(0.000n 0)
XBD10 d10 d10_src vbench 0 sg13g2_buf_1
VD11 d11_src 0 PWL(0.000n 0)
XBD11 d11 d11_src vbench 0 sg13g2_buf_1
VD12 d12_src 0 PWL(0.000n 0)
XBD12 d12 d12_src vbench 0 sg13g2_buf_1
VD13 d13_src 0 PWL(0.000n 0)
XBD13 d13 d13_src vbench 0 sg13g2_buf_1
VD14 d14_src 0 PWL(0.000n 0)
XBD14 d14 d14_src vbench 0 sg13g2_buf_1
VD15 d15_src 0 PWL(0.000n 0)
XBD15 d15 d15_src vbench 0 sg13g2_buf_1
VSLEEP sleep_src 0 PWL(0.000n 0 25.100n 0 25.150n {vdd})
XBSLEEP sleep sleep_src vbench 0 sg13g2_buf_1
VDEEP deep_src 0 PWL(0.000n {vdd})
XBDEEP deep deep_src vbench 0 sg13g2_buf_1
VRST_N rst_n_src 0 PWL(0.000n 0 2.000n 0 2.050n {vdd})
XBRST_N rst_n rst_n_src vbench 0 sg13g2_buf_1

* cells all at 0, array supply and ground on their own sources
Xzeros clk a0 a1 a2 a3 re we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep deep rst_n q0_zeros q1_zeros q2_zeros q3_zeros q4_zeros q5_zeros q6_zeros q7_zeros q8_zeros q9_zeros q10_zeros q11_zeros q12_zeros q13_zeros q14_zeros q15_zeros rdy_zeros vdd 0 vdda_zeros vssa_zeros vhr_sram16x16_core

* each output loaded by its next stage
XLq0_zeros q0_load_zeros q0_zeros vbench 0 sg13g2_inv_1
Cq0_zeros q0_zeros 0 10f
XLq1_zeros q1_load_zeros q1_zeros vbench 0 sg13g2_inv_1
Cq1_zeros q1_zeros 0 10f
XLq2_zeros q2_load_zeros q2_zeros vbench 0 sg13g2_inv_1
Cq2_zeros q2_zeros 0 10f
XLq3_zeros q3_load_zeros q3_zeros vbench 0 sg13g2_inv_1
Cq3_zeros q3_zeros 0 10f
XLq4_zeros q4_load_zeros q4_zeros vbench 0 sg13g2_inv_1
Cq4_zeros q4_zeros 0 10f
XLq5_zeros q5_load_zeros q5_zeros vbench 0 sg13g2_inv_1
Cq5_zeros q5_zeros 0 10f
XLq6_zeros q6_load_zeros q6_zeros vbench 0 sg13g2_inv_1
Cq6_zeros q6_zeros 0 10f
XLq7_zeros q7_load_zeros q7_zeros vbench 0 sg13g2_inv_1
Cq7_zeros q7_zeros 0 10f
XLq8_zeros q8_load_zeros q8_zeros vbench 0 sg13g2_inv_1
Cq8_zeros q8_zeros 0 10f
XLq9_zeros q9_load_zeros q9_zeros vbench 0 sg13g2_inv_1
Cq9_zeros q9_zeros 0 10f
XLq10_zeros q10_load_zeros q10_zeros vbench 0 sg13g2_inv_1
Cq10_zeros q10_zeros 0 10f
XLq11_zeros q11_load_zeros q11_zeros vbench 0 sg13g2_inv_1
Cq11_zeros q11_zeros 0 10f
XLq12_zeros q12_load_zeros q12_zeros vbench 0 sg13g2_inv_1
Cq12_zeros q12_zeros 0 10f
XLq13_zeros q13_load_zeros q13_zeros vbench 0 sg13g2_inv_1
Cq13_zeros q13_zeros 0 10f
XLq14_zeros q14_load_zeros q14_zeros vbench 0 sg13g2_inv_1
Cq14_zeros q14_zeros 0 10f
XLq15_zeros q15_load_zeros q15_zeros vbench 0 sg13g2_inv_1
Cq15_zeros q15_zeros 0 10f
XLrdy_zeros rdy_load_zeros rdy_zeros vbench 0 sg13g2_inv_1
Crdy_zeros rdy_zeros 0 10f
VDDA_zeros vdda_zeros 0 {vdd}
VSSA_zeros vssa_zeros 0 0
.ic v(xzeros.xarray.xt0_0.xc0_0_q)=0 v(xzeros.xarray.xt0_0.xc0_0_qb)={vdd} v(xzeros.xarray.xt0_0.xc0_1_q)=0 v(xzeros.xarray.xt0_0.xc0_1_qb)={vdd} v(xzeros.xarray.xt0_0.xc0_2_q)=0 v(xzeros.xarray.xt0_0.xc0_2_qb)={vdd}
.ic v(xzeros.xarray.xt0_0.xc0_3_q)=0 v(xzeros.xarray.xt0_0.xc0_3_qb)={vdd} v(xzeros.xarray.xt0_0.xc1_0_q)=0 v(xzeros.xarray.xt0_0.xc1_0_qb)={vdd} v(xzeros.xarray.xt0_0.xc1_1_q)=0 v(xzeros.xarray.xt0_0.xc1_1_qb)={vdd}
.ic v(xzeros.xarray.xt0_0.xc1_2_q)=0 v(xzeros.xarray.xt0_0.xc1_2_qb)={vdd} v(xzeros.xarray.xt0_0.xc1_3_q)=0 v(xzeros.xarray.xt0_0.xc1_3_qb)={vdd} v(xzeros.xarray.xt0_0.xc2_0_q)=0 v(xzeros.xarray.xt0_0.xc2_0_qb)={vdd}
.ic v(xzeros.xarray.xt0_0.xc2_1_q)=0 v(xzeros.xarray.xt0_0.xc2_1_qb)={vdd} v(xzeros.xarray.xt0_0.xc2_2_q)=0 v(xzeros.xarray.xt0_0.xc2_2_qb)={vdd} v(xzeros.xarray.xt0_0.xc2_3_q)=0 v(xzeros.xarray.xt0_0.xc2_3_qb)={vdd}
.ic v(xzeros.xarray.xt0_0.xc3_0_q)=0 v(xzeros.xarray.xt0_0.xc3_0_qb)={vdd} v(xzeros.xarray.xt0_0.xc3_1_q)=0 v(xzeros.xarray.xt0_0.xc3_1_qb)={vdd} v(xzeros.xarray.xt0_0.xc3_2_q)=0 v(xzeros.xarray.xt0_0.xc3_2_qb)={vdd}
.ic v(xzeros.xarray.xt0_0.xc3_3_q)=0 v(xzeros.xarray.xt0_0.xc3_3_qb)={vdd} v(xzeros.xarray.xt0_1.xc0_0_q)=0 v(xzeros.xarray.xt0_1.xc0_0_qb)={vdd} v(xzeros.xarray.xt0_1.xc0_1_q)=0 v(xzeros.xarray.xt0_1.xc0_1_qb)={vdd}
.ic v(xzeros.xarray.xt0_1.xc0_2_q)=0 v(xzeros.xarray.xt0_1.xc0_2_qb)={vdd} v(xzeros.xarray.xt0_1.xc0_3_q)=0 v(xzeros.xarray.xt0_1.xc0_3_qb)={vdd} v(xzeros.xarray.xt0_1.xc1_0_q)=0 v(xzeros.xarray.xt0_1.xc1_0_qb)={vdd}
.ic v(xzeros.xarray.xt0_1.xc1_1_q)=0 v(xzeros.xarray.xt0_1.xc1_1_qb)={vdd} v(xzeros.xarray.xt0_1.xc1_2_q)=0 v(xzeros.xarray.xt0_1.xc1_2_qb)={vdd} v(xzeros.xarray.xt0_1.xc1_3_q)=0 v(xzeros.xarray.xt0_1.xc1_3_qb)={vdd}
.ic v(xzeros.xarray.xt0_1.xc2_0_q)=0 v(xzeros.xarray.xt0_1.xc2_0_qb)={vdd} v(xzeros.xarray.xt0_1.xc2_1_q)=0 v(xzeros.xarray.xt0_1.xc2_1_qb)={vdd} v(xzeros.xarray.xt0_1.xc2_2_q)=0 v(xzeros.xarray.xt0_1.xc2_2_qb)={vdd}
.ic v(xzeros.xarray.xt0_1.xc2_3_q)=0 v(xzeros.xarray.xt0_1.xc2_3_qb)={vdd} v(xzeros.xarray.xt0_1.xc3_0_q)=0 v(xzeros.xarray.xt0_1.xc3_0_qb)={vdd} v(xzeros.xarray.xt0_1.xc3_1_q)=0 v(xzeros.xarray.xt0_1.xc3_1_qb)={vdd}
.ic v(xzeros.xarray.xt0_1.xc3_2_q)=0 v(xzeros.xarray.xt0_1.xc3_2_qb)={vdd} v(xzeros.xarray.xt0_1.xc3_3_q)=0 v(xzeros.xarray.xt0_1.xc3_3_qb)={vdd} v(xzeros.xarray.xt0_2.xc0_0_q)=0 v(xzeros.xarray.xt0_2.xc0_0_qb)={vdd}
.ic v(xzeros.xarray.xt0_2.xc0_1_q)=0 v(xzeros.xarray.xt0_2.xc0_1_qb)={vdd} v(xzeros.xarray.xt0_2.xc0_2_q)=0 v(xzeros.xarray.xt0_2.xc0_2_qb)={vdd} v(xzeros.xarray.xt0_2.xc0_3_q)=0 v(xzeros.xarray.xt0_2.xc0_3_qb)={vdd}
.ic v(xzeros.xarray.xt0_2.xc1_0_q)=0 v(xzeros.xarray.xt0_2.xc1_0_qb)={vdd} v(xzeros.xarray.xt0_2.xc1_1_q)=0 v(xzeros.xarray.xt0_2.xc1_1_qb)={vdd} v(xzeros.xarray.xt0_2.xc1_2_q)=0 v(xzeros.xarray.xt0_2.xc1_2_qb)={vdd}
.ic v(xzeros.xarray.xt0_2.xc1_3_q)=0 v(xzeros.xarray.xt0_2.xc1_3_qb)={vdd} v(xzeros.xarray.xt0_2.xc2_0_q)=0 v(xzeros.xarray.xt0_2.xc2_0_qb)={vdd} v(xzeros.xarray.xt0_2.xc2_1_q)=0 v(xzeros.xarray.xt0_2.xc2_1_qb)={vdd}
.ic v(xzeros.xarray.xt0_2.xc2_2_q)=0 v(xzeros.xarray.xt0_2.xc2_2_qb)={vdd} v(xzeros.xarray.xt0_2.xc2_3_q)=0 v(xzeros.xarray.xt0_2.xc2_3_qb)={vdd} v(xzeros.xarray.xt0_2.xc3_0_q)=0 v(xzeros.xarray.xt0_2.xc3_0_qb)={vdd}
.ic v(xzeros.xarray.xt0_2.xc3_1_q)=0 v(xzeros.xarray.xt0_2.xc3_1_qb)={vdd} v(xzeros.xarray.xt0_2.xc3_2_q)=0 v(xzeros.xarray.xt0_2.xc3_2_qb)={vdd} v(xzeros.xarray.xt0_2.xc3_3_q)=0 v(xzeros.xarray.xt0_2.xc3_3_qb)={vdd}
.ic v(xzeros.xarray.xt0_3.xc0_0_q)=0 v(xzeros.xarray.xt0_3.xc0_0_qb)={vdd} v(xzeros.xarray.xt0_3.xc0_1_q)=0 v(xzeros.xarray.xt0_3.xc0_1_qb)={vdd} v(xzeros.xarray.xt0_3.xc0_2_q)=0 v(xzeros.xarray.xt0_3.xc0_2_qb)={vdd}
.ic v(xzeros.xarray.xt0_3.xc0_3_q)=0 v(xzeros.xarray.xt0_3.xc0_3_qb)={vdd} v(xzeros.xarray.xt0_3.xc1_0_q)=0 v(xzeros.xarray.xt0_3.xc1_0_qb)={vdd} v(xzeros.xarray.xt0_3.xc1_1_q)=0 v(xzeros.xarray.xt0_3.xc1_1_qb)={vdd}
.ic v(xzeros.xarray.xt0_3.xc1_2_q)=0 v(xzeros.xarray.xt0_3.xc1_2_qb)={vdd} v(xzeros.xarray.xt0_3.xc1_3_q)=0 v(xzeros.xarray.xt0_3.xc1_3_qb)={vdd} v(xzeros.xarray.xt0_3.xc2_0_q)=0 v(xzeros.xarray.xt0_3.xc2_0_qb)={vdd}
.ic v(xzeros.xarray.xt0_3.xc2_1_q)=0 v(xzeros.xarray.xt0_3.xc2_1_qb)={vdd} v(xzeros.xarray.xt0_3.xc2_2_q)=0 v(xzeros.xarray.xt0_3.xc2_2_qb)={vdd} v(xzeros.xarray.xt0_3.xc2_3_q)=0 v(xzeros.xarray.xt0_3.xc2_3_qb)={vdd}
.ic v(xzeros.xarray.xt0_3.xc3_0_q)=0 v(xzeros.xarray.xt0_3.xc3_0_qb)={vdd} v(xzeros.xarray.xt0_3.xc3_1_q)=0 v(xzeros.xarray.xt0_3.xc3_1_qb)={vdd} v(xzeros.xarray.xt0_3.xc3_2_q)=0 v(xzeros.xarray.xt0_3.xc3_2_qb)={vdd}
.ic v(xzeros.xarray.xt0_3.xc3_3_q)=0 v(xzeros.xarray.xt0_3.xc3_3_qb)={vdd} v(xzeros.xarray.xt1_0.xc0_0_q)=0 v(xzeros.xarray.xt1_0.xc0_0_qb)={vdd} v(xzeros.xarray.xt1_0.xc0_1_q)=0 v(xzeros.xarray.xt1_0.xc0_1_qb)={vdd}
.ic v(xzeros.xarray.xt1_0.xc0_2_q)=0 v(xzeros.xarray.xt1_0.xc0_2_qb)={vdd} v(xzeros.xarray.xt1_0.xc0_3_q)=0 v(xzeros.xarray.xt1_0.xc0_3_qb)={vdd} v(xzeros.xarray.xt1_0.xc1_0_q)=0 v(xzeros.xarray.xt1_0.xc1_0_qb)={vdd}
.ic v(xzeros.xarray.xt1_0.xc1_1_q)=0 v(xzeros.xarray.xt1_0.xc1_1_qb)={vdd} v(xzeros.xarray.xt1_0.xc1_2_q)=0 v(xzeros.xarray.xt1_0.xc1_2_qb)={vdd} v(xzeros.xarray.xt1_0.xc1_3_q)=0 v(xzeros.xarray.xt1_0.xc1_3_qb)={vdd}
.ic v(xzeros.xarray.xt1_0.xc2_0_q)=0 v(xzeros.xarray.xt1_0.xc2_0_qb)={vdd} v(xzeros.xarray.xt1_0.xc2_1_q)=0 v(xzeros.xarray.xt1_0.xc2_1_qb)={vdd} v(xzeros.xarray.xt1_0.xc2_2_q)=0 v(xzeros.xarray.xt1_0.xc2_2_qb)={vdd}
.ic v(xzeros.xarray.xt1_0.xc2_3_q)=0 v(xzeros.xarray.xt1_0.xc2_3_qb)={vdd} v(xzeros.xarray.xt1_0.xc3_0_q)=0 v(xzeros.xarray.xt1_0.xc3_0_qb)={vdd} v(xzeros.xarray.xt1_0.xc3_1_q)=0 v(xzeros.xarray.xt1_0.xc3_1_qb)={vdd}
.ic v(xzeros.xarray.xt1_0.xc3_2_q)=0 v(xzeros.xarray.xt1_0.xc3_2_qb)={vdd} v(xzeros.xarray.xt1_0.xc3_3_q)=0 v(xzeros.xarray.xt1_0.xc3_3_qb)={vdd} v(xzeros.xarray.xt1_1.xc0_0_q)=0 v(xzeros.xarray.xt1_1.xc0_0_qb)={vdd}
.ic v(xzeros.xarray.xt1_1.xc0_1_q)=0 v(xzeros.xarray.xt1_1.xc0_1_qb)={vdd} v(xzeros.xarray.xt1_1.xc0_2_q)=0 v(xzeros.xarray.xt1_1.xc0_2_qb)={vdd} v(xzeros.xarray.xt1_1.xc0_3_q)=0 v(xzeros.xarray.xt1_1.xc0_3_qb)={vdd}
.ic v(xzeros.xarray.xt1_1.xc1_0_q)=0 v(xzeros.xarray.xt1_1.xc1_0_qb)={vdd} v(xzeros.xarray.xt1_1.xc1_1_q)=0 v(xzeros.xarray.xt1_1.xc1_1_qb)={vdd} v(xzeros.xarray.xt1_1.xc1_2_q)=0 v(xzeros.xarray.xt1_1.xc1_2_qb)={vdd}
.ic v(xzeros.xarray.xt1_1.xc1_3_q)=0 v(xzeros.xarray.xt1_1.xc1_3_qb)={vdd} v(xzeros.xarray.xt1_1.xc2_0_q)=0 v(xzeros.xarray.xt1_1.xc2_0_qb)={vdd} v(xzeros.xarray.xt1_1.xc2_1_q)=0 v(xzeros.xarray.xt1_1.xc2_1_qb)={vdd}
.ic v(xzeros.xarray.xt1_1.xc2_2_q)=0 v(xzeros.xarray.xt1_1.xc2_2_qb)={vdd} v(xzeros.xarray.xt1_1.xc2_3_q)=0 v(xzeros.xarray.xt1_1.xc2_3_qb)={vdd} v(xzeros.xarray.xt1_1.xc3_0_q)=0 v(xzeros.xarray.xt1_1.xc3_0_qb)={vdd}
.ic v(xzeros.xarray.xt1_1.xc3_1_q)=0 v(xzeros.xarray.xt1_1.xc3_1_qb)={vdd} v(xzeros.xarray.xt1_1.xc3_2_q)=0 v(xzeros.xarray.xt1_1.xc3_2_qb)={vdd} v(xzeros.xarray.xt1_1.xc3_3_q)=0 v(xzeros.xarray.xt1_1.xc3_3_qb)={vdd}
.ic v(xzeros.xarray.xt1_2.xc0_0_q)=0 v(xzeros.xarray.xt1_2.xc0_0_qb)={vdd} v(xzeros.xarray.xt1_2.xc0_1_q)=0 v(xzeros.xarray.xt1_2.xc0_1_qb)={vdd} v(xzeros.xarray.xt1_2.xc0_2_q)=0 v(xzeros.xarray.xt1_2.xc0_2_qb)={vdd}
.ic v(xzeros.xarray.xt1_2.xc0_3_q)=0 v(xzeros.xarray.xt1_2.xc0_3_qb)={vdd} v(xzeros.xarray.xt1_2.xc1_0_q)=0 v(xzeros.xarray.xt1_2.xc1_0_qb)={vdd} v(xzeros.xarray.xt1_2.xc1_1_q)=0 v(xzeros.xarray.xt1_2.xc1_1_qb)={vdd}
.ic v(xzeros.xarray.xt1_2.xc1_2_q)=0 v(xzeros.xarray.xt1_2.xc1_2_qb)={vdd} v(xzeros.xarray.xt1_2.xc1_3_q)=0 v(xzeros.xarray.xt1_2.xc1_3_qb)={vdd} v(xzeros.xarray.xt1_2.xc2_0_q)=0 v(xzeros.xarray.xt1_2.xc2_0_qb)={vdd}
.ic v(xzeros.xarray.xt1_2.xc2_1_q)=0 v(xzeros.xarray.xt1_2.xc2_1_qb)={vdd} v(xzeros.xarray.xt1_2.xc2_2_q)=0 v(xzeros.xarray.xt1_2.xc2_2_qb)={vdd} v(xzeros.xarray.xt1_2.xc2_3_q)=0 v(xzeros.xarray.xt1_2.xc2_3_qb)={vdd}
.ic v(xzeros.xarray.xt1_2.xc3_0_q)=0 v(xzeros.xarray.xt1_2.xc3_0_qb)={vdd} v(xzeros.xarray.xt1_2.xc3_1_q)=0 v(xzeros.xarray.xt1_2.xc3_1_qb)={vdd} v(xzeros.xarray.xt1_2.xc3_2_q)=0 v(xzeros.xarray.xt1_2.xc3_2_qb)={vdd}
.ic v(xzeros.xarray.xt1_2.xc3_3_q)=0 v(xzeros.xarray.xt1_2.xc3_3_qb)={vdd} v(xzeros.xarray.xt1_3.xc0_0_q)=0 v(xzeros.xarray.xt1_3.xc0_0_qb)={vdd} v(xzeros.xarray.xt1_3.xc0_1_q)=0 v(xzeros.xarray.xt1_3.xc0_1_qb)={vdd}
.ic v(xzeros.xarray.xt1_3.xc0_2_q)=0 v(xzeros.xarray.xt1_3.xc0_2_qb)={vdd} v(xzeros.xarray.xt1_3.xc0_3_q)=0 v(xzeros.xarray.xt1_3.xc0_3_qb)={vdd} v(xzeros.xarray.xt1_3.xc1_0_q)=0 v(xzeros.xarray.xt1_3.xc1_0_qb)={vdd}
.ic v(xzeros.xarray.xt1_3.xc1_1_q)=0 v(xzeros.xarray.xt1_3.xc1_1_qb)={vdd} v(xzeros.xarray.xt1_3.xc1_2_q)=0 v(xzeros.xarray.xt1_3.xc1_2_qb)={vdd} v(xzeros.xarray.xt1_3.xc1_3_q)=0 v(xzeros.xarray.xt1_3.xc1_3_qb)={vdd}
.ic v(xzeros.xarray.xt1_3.xc2_0_q)=0 v(xzeros.xarray.xt1_3.xc2_0_qb)={vdd} v(xzeros.xarray.xt1_3.xc2_1_q)=0 v(xzeros.xarray.xt1_3.xc2_1_qb)={vdd} v(xzeros.xarray.xt1_3.xc2_2_q)=0 v(xzeros.xarray.xt1_3.xc2_2_qb)={vdd}
.ic v(xzeros.xarray.xt1_3.xc2_3_q)=0 v(xzeros.xarray.xt1_3.xc2_3_qb)={vdd} v(xzeros.xarray.xt1_3.xc3_0_q)=0 v(xzeros.xarray.xt1_3.xc3_0_qb)={vdd} v(xzeros.xarray.xt1_3.xc3_1_q)=0 v(xzeros.xarray.xt1_3.xc3_1_qb)={vdd}
.ic v(xzeros.xarray.xt1_3.xc3_2_q)=0 v(xzeros.xarray.xt1_3.xc3_2_qb)={vdd} v(xzeros.xarray.xt1_3.xc3_3_q)=0 v(xzeros.xarray.xt1_3.xc3_3_qb)={vdd} v(xzeros.xarray.xt2_0.xc0_0_q)=0 v(xzeros.xarray.xt2_0.xc0_0_qb)={vdd}
.ic v(xzeros.xarray.xt2_0.xc0_1_q)=0 v(xzeros.xarray.xt2_0.xc0_1_qb)={vdd} v(xzeros.xarray.xt2_0.xc0_2_q)=0 v(xzeros.xarray.xt2_0.xc0_2_qb)={vdd} v(xzeros.xarray.xt2_0.xc0_3_q)=0 v(xzeros.xarray.xt2_0.xc0_3_qb)={vdd}
.ic v(xzeros.xarray.xt2_0.xc1_0_q)=0 v(xzeros.xarray.xt2_0.xc1_0_qb)={vdd} v(xzeros.xarray.xt2_0.xc1_1_q)=0 v(xzeros.xarray.xt2_0.xc1_1_qb)={vdd} v(xzeros.xarray.xt2_0.xc1_2_q)=0 v(xzeros.xarray.xt2_0.xc1_2_qb)={vdd}
.ic v(xzeros.xarray.xt2_0.xc1_3_q)=0 v(xzeros.xarray.xt2_0.xc1_3_qb)={vdd} v(xzeros.xarray.xt2_0.xc2_0_q)=0 v(xzeros.xarray.xt2_0.xc2_0_qb)={vdd} v(xzeros.xarray.xt2_0.xc2_1_q)=0 v(xzeros.xarray.xt2_0.xc2_1_qb)={vdd}
.ic v(xzeros.xarray.xt2_0.xc2_2_q)=0 v(xzeros.xarray.xt2_0.xc2_2_qb)={vdd} v(xzeros.xarray.xt2_0.xc2_3_q)=0 v(xzeros.xarray.xt2_0.xc2_3_qb)={vdd} v(xzeros.xarray.xt2_0.xc3_0_q)=0 v(xzeros.xarray.xt2_0.xc3_0_qb)={vdd}
.ic v(xzeros.xarray.xt2_0.xc3_1_q)=0 v(xzeros.xarray.xt2_0.xc3_1_qb)={vdd} v(xzeros.xarray.xt2_0.xc3_2_q)=0 v(xzeros.xarray.xt2_0.xc3_2_qb)={vdd} v(xzeros.xarray.xt2_0.xc3_3_q)=0 v(xzeros.xarray.xt2_0.xc3_3_qb)={vdd}
.ic v(xzeros.xarray.xt2_1.xc0_0_q)=0 v(xzeros.xarray.xt2_1.xc0_0_qb)={vdd} v(xzeros.xarray.xt2_1.xc0_1_q)=0 v(xzeros.xarray.xt2_1.xc0_1_qb)={vdd} v(xzeros.xarray.xt2_1.xc0_2_q)=0 v(xzeros.xarray.xt2_1.xc0_2_qb)={vdd}
.ic v(xzeros.xarray.xt2_1.xc0_3_q)=0 v(xzeros.xarray.xt2_1.xc0_3_qb)={vdd} v(xzeros.xarray.xt2_1.xc1_0_q)=0 v(xzeros.xarray.xt2_1.xc1_0_qb)={vdd} v(xzeros.xarray.xt2_1.xc1_1_q)=0 v(xzeros.xarray.xt2_1.xc1_1_qb)={vdd}
.ic v(xzeros.xarray.xt2_1.xc1_2_q)=0 v(xzeros.xarray.xt2_1.xc1_2_qb)={vdd} v(xzeros.xarray.xt2_1.xc1_3_q)=0 v(xzeros.xarray.xt2_1.xc1_3_qb)={vdd} v(xzeros.xarray.xt2_1.xc2_0_q)=0 v(xzeros.xarray.xt2_1.xc2_0_qb)={vdd}
.ic v(xzeros.xarray.xt2_1.xc2_1_q)=0 v(xzeros.xarray.xt2_1.xc2_1_qb)={vdd} v(xzeros.xarray.xt2_1.xc2_2_q)=0 v(xzeros.xarray.xt2_1.xc2_2_qb)={vdd} v(xzeros.xarray.xt2_1.xc2_3_q)=0 v(xzeros.xarray.xt2_1.xc2_3_qb)={vdd}
.ic v(xzeros.xarray.xt2_1.xc3_0_q)=0 v(xzeros.xarray.xt2_1.xc3_0_qb)={vdd} v(xzeros.xarray.xt2_1.xc3_1_q)=0 v(xzeros.xarray.xt2_1.xc3_1_qb)={vdd} v(xzeros.xarray.xt2_1.xc3_2_q)=0 v(xzeros.xarray.xt2_1.xc3_2_qb)={vdd}
.ic v(xzeros.xarray.xt2_1.xc3_3_q)=0 v(xzeros.xarray.xt2_1.xc3_3_qb)={vdd} v(xzeros.xarray.xt2_2.xc0_0_q)=0 v(xzeros.xarray.xt2_2.xc0_0_qb)={vdd} v(xzeros.xarray.xt2_2.xc0_1_q)=0 v(xzeros.xarray.xt2_2.xc0_1_qb)={vdd}
.ic v(xzeros.xarray.xt2_2.xc0_2_q)=0 v(xzeros.xarray.xt2_2.xc0_2_qb)={vdd} v(xzeros.xarray.xt2_2.xc0_3_q)=0 v(xzeros.xarray.xt2_2.xc0_3_qb)={vdd} v(xzeros.xarray.xt2_2.xc1_0_q)=0 v(xzeros.xarray.xt2_2.xc1_0_qb)={vdd}
.ic v(xzeros.xarray.xt2_2.xc1_1_q)=0 v(xzeros.xarray.xt2_2.xc1_1_qb)={vdd} v(xzeros.xarray.xt2_2.xc1_2_q)=0 v(xzeros.xarray.xt2_2.xc1_2_qb)={vdd} v(xzeros.xarray.xt2_2.xc1_3_q)=0 v(xzeros.xarray.xt2_2.xc1_3_qb)={vdd}
.ic v(xzeros.xarray.xt2_2.xc2_0_q)=0 v(xzeros.xarray.xt2_2.xc2_0_qb)={vdd} v(xzeros.xarray.xt2_2.xc2_1_q)=0 v(xzeros.xarray.xt2_2.xc2_1_qb)={vdd} v(xzeros.xarray.xt2_2.xc2_2_q)=0 v(xzeros.xarray.xt2_2.xc2_2_qb)={vdd}
.ic v(xzeros.xarray.xt2_2.xc2_3_q)=0 v(xzeros.xarray.xt2_2.xc2_3_qb)={vdd} v(xzeros.xarray.xt2_2.xc3_0_q)=0 v(xzeros.xarray.xt2_2.xc3_0_qb)={vdd} v(xzeros.xarray.xt2_2.xc3_1_q)=0 v(xzeros.xarray.xt2_2.xc3_1_qb)={vdd}
.ic v(xzeros.xarray.xt2_2.xc3_2_q)=0 v(xzeros.xarray.xt2_2.xc3_2_qb)={vdd} v(xzeros.xarray.xt2_2.xc3_3_q)=0 v(xzeros.xarray.xt2_2.xc3_3_qb)={vdd} v(xzeros.xarray.xt2_3.xc0_0_q)=0 v(xzeros.xarray.xt2_3.xc0_0_qb)={vdd}
.ic v(xzeros.xarray.xt2_3.xc0_1_q)=0 v(xzeros.xarray.xt2_3.xc0_1_qb)={vdd} v(xzeros.xarray.xt2_3.xc0_2_q)=0 v(xzeros.xarray.xt2_3.xc0_2_qb)={vdd} v(xzeros.xarray.xt2_3.xc0_3_q)=0 v(xzeros.xarray.xt2_3.xc0_3_qb)={vdd}
.ic v(xzeros.xarray.xt2_3.xc1_0_q)=0 v(xzeros.xarray.xt2_3.xc1_0_qb)={vdd} v(xzeros.xarray.xt2_3.xc1_1_q)=0 v(xzeros.xarray.xt2_3.xc1_1_qb)={vdd} v(xzeros.xarray.xt2_3.xc1_2_q)=0 v(xzeros.xarray.xt2_3.xc1_2_qb)={vdd}
.ic v(xzeros.xarray.xt2_3.xc1_3_q)=0 v(xzeros.xarray.xt2_3.xc1_3_qb)={vdd} v(xzeros.xarray.xt2_3.xc2_0_q)=0 v(xzeros.xarray.xt2_3.xc2_0_qb)={vdd} v(xzeros.xarray.xt2_3.xc2_1_q)=0 v(xzeros.xarray.xt2_3.xc2_1_qb)={vdd}
.ic v(xzeros.xarray.xt2_3.xc2_2_q)=0 v(xzeros.xarray.xt2_3.xc2_2_qb)={vdd} v(xzeros.xarray.xt2_3.xc2_3_q)=0 v(xzeros.xarray.xt2_3.xc2_3_qb)={vdd} v(xzeros.xarray.xt2_3.xc3_0_q)=0 v(xzeros.xarray.xt2_3.xc3_0_qb)={vdd}
.ic v(xzeros.xarray.xt2_3.xc3_1_q)=0 v(xzeros.xarray.xt2_3.xc3_1_qb)={vdd} v(xzeros.xarray.xt2_3.xc3_2_q)=0 v(xzeros.xarray.xt2_3.xc3_2_qb)={vdd} v(xzeros.xarray.xt2_3.xc3_3_q)=0 v(xzeros.xarray.xt2_3.xc3_3_qb)={vdd}
.ic v(xzeros.xarray.xt3_0.xc0_0_q)=0 v(xzeros.xarray.xt3_0.xc0_0_qb)={vdd} v(xzeros.xarray.xt3_0.xc0_1_q)=0 v(xzeros.xarray.xt3_0.xc0_1_qb)={vdd} v(xzeros.xarray.xt3_0.xc0_2_q)=0 v(xzeros.xarray.xt3_0.xc0_2_qb)={vdd}
.ic v(xzeros.xarray.xt3_0.xc0_3_q)=0 v(xzeros.xarray.xt3_0.xc0_3_qb)={vdd} v(xzeros.xarray.xt3_0.xc1_0_q)=0 v(xzeros.xarray.xt3_0.xc1_0_qb)={vdd} v(xzeros.xarray.xt3_0.xc1_1_q)=0 v(xzeros.xarray.xt3_0.xc1_1_qb)={vdd}
.ic v(xzeros.xarray.xt3_0.xc1_2_q)=0 v(xzeros.xarray.xt3_0.xc1_2_qb)={vdd} v(xzeros.xarray.xt3_0.xc1_3_q)=0 v(xzeros.xarray.xt3_0.xc1_3_qb)={vdd} v(xzeros.xarray.xt3_0.xc2_0_q)=0 v(xzeros.xarray.xt3_0.xc2_0_qb)={vdd}
.ic v(xzeros.xarray.xt3_0.xc2_1_q)=0 v(xzeros.xarray.xt3_0.xc2_1_qb)={vdd} v(xzeros.xarray.xt3_0.xc2_2_q)=0 v(xzeros.xarray.xt3_0.xc2_2_qb)={vdd} v(xzeros.xarray.xt3_0.xc2_3_q)=0 v(xzeros.xarray.xt3_0.xc2_3_qb)={vdd}
.ic v(xzeros.xarray.xt3_0.xc3_0_q)=0 v(xzeros.xarray.xt3_0.xc3_0_qb)={vdd} v(xzeros.xarray.xt3_0.xc3_1_q)=0 v(xzeros.xarray.xt3_0.xc3_1_qb)={vdd} v(xzeros.xarray.xt3_0.xc3_2_q)=0 v(xzeros.xarray.xt3_0.xc3_2_qb)={vdd}
.ic v(xzeros.xarray.xt3_0.xc3_3_q)=0 v(xzeros.xarray.xt3_0.xc3_3_qb)={vdd} v(xzeros.xarray.xt3_1.xc0_0_q)=0 v(xzeros.xarray.xt3_1.xc0_0_qb)={vdd} v(xzeros.xarray.xt3_1.xc0_1_q)=0 v(xzeros.xarray.xt3_1.xc0_1_qb)={vdd}
.ic v(xzeros.xarray.xt3_1.xc0_2_q)=0 v(xzeros.xarray.xt3_1.xc0_2_qb)={vdd} v(xzeros.xarray.xt3_1.xc0_3_q)=0 v(xzeros.xarray.xt3_1.xc0_3_qb)={vdd} v(xzeros.xarray.xt3_1.xc1_0_q)=0 v(xzeros.xarray.xt3_1.xc1_0_qb)={vdd}
.ic v(xzeros.xarray.xt3_1.xc1_1_q)=0 v(xzeros.xarray.xt3_1.xc1_1_qb)={vdd} v(xzeros.xarray.xt3_1.xc1_2_q)=0 v(xzeros.xarray.xt3_1.xc1_2_qb)={vdd} v(xzeros.xarray.xt3_1.xc1_3_q)=0 v(xzeros.xarray.xt3_1.xc1_3_qb)={vdd}
.ic v(xzeros.xarray.xt3_1.xc2_0_q)=0 v(xzeros.xarray.xt3_1.xc2_0_qb)={vdd} v(xzeros.xarray.xt3_1.xc2_1_q)=0 v(xzeros.xarray.xt3_1.xc2_1_qb)={vdd} v(xzeros.xarray.xt3_1.xc2_2_q)=0 v(xzeros.xarray.xt3_1.xc2_2_qb)={vdd}
.ic v(xzeros.xarray.xt3_1.xc2_3_q)=0 v(xzeros.xarray.xt3_1.xc2_3_qb)={vdd} v(xzeros.xarray.xt3_1.xc3_0_q)=0 v(xzeros.xarray.xt3_1.xc3_0_qb)={vdd} v(xzeros.xarray.xt3_1.xc3_1_q)=0 v(xzeros.xarray.xt3_1.xc3_1_qb)={vdd}
.ic v(xzeros.xarray.xt3_1.xc3_2_q)=0 v(xzeros.xarray.xt3_1.xc3_2_qb)={vdd} v(xzeros.xarray.xt3_1.xc3_3_q)=0 v(xzeros.xarray.xt3_1.xc3_3_qb)={vdd} v(xzeros.xarray.xt3_2.xc0_0_q)=0 v(xzeros.xarray.xt3_2.xc0_0_qb)={vdd}
.ic v(xzeros.xarray.xt3_2.xc0_1_q)=0 v(xzeros.xarray.xt3_2.xc0_1_qb)={vdd} v(xzeros.xarray.xt3_2.xc0_2_q)=0 v(xzeros.xarray.xt3_2.xc0_2_qb)={vdd} v(xzeros.xarray.xt3_2.xc0_3_q)=0 v(xzeros.xarray.xt3_2.xc0_3_qb)={vdd}
.ic v(xzeros.xarray.xt3_2.xc1_0_q)=0 v(xzeros.xarray.xt3_2.xc1_0_qb)={vdd} v(xzeros.xarray.xt3_2.xc1_1_q)=0 v(xzeros.xarray.xt3_2.xc1_1_qb)={vdd} v(xzeros.xarray.xt3_2.xc1_2_q)=0 v(xzeros.xarray.xt3_2.xc1_2_qb)={vdd}
.ic v(xzeros.xarray.xt3_2.xc1_3_q)=0 v(xzeros.xarray.xt3_2.xc1_3_qb)={vdd} v(xzeros.xarray.xt3_2.xc2_0_q)=0 v(xzeros.xarray.xt3_2.xc2_0_qb)={vdd} v(xzeros.xarray.xt3_2.xc2_1_q)=0 v(xzeros.xarray.xt3_2.xc2_1_qb)={vdd}
.ic v(xzeros.xarray.xt3_2.xc2_2_q)=0 v(xzeros.xarray.xt3_2.xc2_2_qb)={vdd} v(xzeros.xarray.xt3_2.xc2_3_q)=0 v(xzeros.xarray.xt3_2.xc2_3_qb)={vdd} v(xzeros.xarray.xt3_2.xc3_0_q)=0 v(xzeros.xarray.xt3_2.xc3_0_qb)={vdd}
.ic v(xzeros.xarray.xt3_2.xc3_1_q)=0 v(xzeros.xarray.xt3_2.xc3_1_qb)={vdd} v(xzeros.xarray.xt3_2.xc3_2_q)=0 v(xzeros.xarray.xt3_2.xc3_2_qb)={vdd} v(xzeros.xarray.xt3_2.xc3_3_q)=0 v(xzeros.xarray.xt3_2.xc3_3_qb)={vdd}
.ic v(xzeros.xarray.xt3_3.xc0_0_q)=0 v(xzeros.xarray.xt3_3.xc0_0_qb)={vdd} v(xzeros.xarray.xt3_3.xc0_1_q)=0 v(xzeros.xarray.xt3_3.xc0_1_qb)={vdd} v(xzeros.xarray.xt3_3.xc0_2_q)=0 v(xzeros.xarray.xt3_3.xc0_2_qb)={vdd}
.ic v(xzeros.xarray.xt3_3.xc0_3_q)=0 v(xzeros.xarray.xt3_3.xc0_3_qb)={vdd} v(xzeros.xarray.xt3_3.xc1_0_q)=0 v(xzeros.xarray.xt3_3.xc1_0_qb)={vdd} v(xzeros.xarray.xt3_3.xc1_1_q)=0 v(xzeros.xarray.xt3_3.xc1_1_qb)={vdd}
.ic v(xzeros.xarray.xt3_3.xc1_2_q)=0 v(xzeros.xarray.xt3_3.xc1_2_qb)={vdd} v(xzeros.xarray.xt3_3.xc1_3_q)=0 v(xzeros.xarray.xt3_3.xc1_3_qb)={vdd} v(xzeros.xarray.xt3_3.xc2_0_q)=0 v(xzeros.xarray.xt3_3.xc2_0_qb)={vdd}
.ic v(xzeros.xarray.xt3_3.xc2_1_q)=0 v(xzeros.xarray.xt3_3.xc2_1_qb)={vdd} v(xzeros.xarray.xt3_3.xc2_2_q)=0 v(xzeros.xarray.xt3_3.xc2_2_qb)={vdd} v(xzeros.xarray.xt3_3.xc2_3_q)=0 v(xzeros.xarray.xt3_3.xc2_3_qb)={vdd}
.ic v(xzeros.xarray.xt3_3.xc3_0_q)=0 v(xzeros.xarray.xt3_3.xc3_0_qb)={vdd} v(xzeros.xarray.xt3_3.xc3_1_q)=0 v(xzeros.xarray.xt3_3.xc3_1_qb)={vdd} v(xzeros.xarray.xt3_3.xc3_2_q)=0 v(xzeros.xarray.xt3_3.xc3_2_qb)={vdd}
.ic v(xzeros.xarray.xt3_3.xc3_3_q)=0 v(xzeros.xarray.xt3_3.xc3_3_qb)={vdd}

* cells all at 1, array supply and ground on their own sources
Xones clk a0 a1 a2 a3 re we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep deep rst_n q0_ones q1_ones q2_ones q3_ones q4_ones q5_ones q6_ones q7_ones q8_ones q9_ones q10_ones q11_ones q12_ones q13_ones q14_ones q15_ones rdy_ones vdd 0 vdda_ones vssa_ones vhr_sram16x16_core

* each output loaded by its next stage
XLq0_ones q0_load_ones q0_ones vbench 0 sg13g2_inv_1
Cq0_ones q0_ones 0 10f
XLq1_ones q1_load_ones q1_ones vbench 0 sg13g2_inv_1
Cq1_ones q1_ones 0 10f
XLq2_ones q2_load_ones q2_ones vbench 0 sg13g2_inv_1
Cq2_ones q2_ones 0 10f
XLq3_ones q3_load_ones q3_ones vbench 0 sg13g2_inv_1
Cq3_ones q3_ones 0 10f
XLq4_ones q4_load_ones q4_ones vbench 0 sg13g2_inv_1
Cq4_ones q4_ones 0 10f
XLq5_ones q5_load_ones q5_ones vbench 0 sg13g2_inv_1
Cq5_ones q5_ones 0 10f
XLq6_ones q6_load_ones q6_ones vbench 0 sg13g2_inv_1
Cq6_ones q6_ones 0 10f
XLq7_ones q7_load_ones q7_ones vbench 0 sg13g2_inv_1
Cq7_ones q7_ones 0 10f
XLq8_ones q8_load_ones q8_ones vbench 0 sg13g2_inv_1
Cq8_ones q8_ones 0 10f
XLq9_ones q9_load_ones q9_ones vbench 0 sg13g2_inv_1
Cq9_ones q9_ones 0 10f
XLq10_ones q10_load_ones q10_ones vbench 0 sg13g2_inv_1
Cq10_ones q10_ones 0 10f
XLq11_ones q11_load_ones q11_ones vbench 0 sg13g2_inv_1
Cq11_ones q11_ones 0 10f
XLq12_ones q12_load_ones q12_ones vbench 0 sg13g2_inv_1
Cq12_ones q12_ones 0 10f
XLq13_ones q13_load_ones q13_ones vbench 0 sg13g2_inv_1
Cq13_ones q13_ones 0 10f
XLq14_ones q14_load_ones q14_ones vbench 0 sg13g2_inv_1
Cq14_ones q14_ones 0 10f
XLq15_ones q15_load_ones q15_ones vbench 0 sg13g2_inv_1
Cq15_ones q15_ones 0 10f
XLrdy_ones rdy_load_ones rdy_ones vbench 0 sg13g2_inv_1
Crdy_ones rdy_ones 0 10f
VDDA_ones vdda_ones 0 {vdd}
VSSA_ones vssa_ones 0 0
.ic v(xones.xarray.xt0_0.xc0_0_q)={vdd} v(xones.xarray.xt0_0.xc0_0_qb)=0 v(xones.xarray.xt0_0.xc0_1_q)={vdd} v(xones.xarray.xt0_0.xc0_1_qb)=0 v(xones.xarray.xt0_0.xc0_2_q)={vdd} v(xones.xarray.xt0_0.xc0_2_qb)=0
.ic v(xones.xarray.xt0_0.xc0_3_q)={vdd} v(xones.xarray.xt0_0.xc0_3_qb)=0 v(xones.xarray.xt0_0.xc1_0_q)={vdd} v(xones.xarray.xt0_0.xc1_0_qb)=0 v(xones.xarray.xt0_0.xc1_1_q)={vdd} v(xones.xarray.xt0_0.xc1_1_qb)=0
.ic v(xones.xarray.xt0_0.xc1_2_q)={vdd} v(xones.xarray.xt0_0.xc1_2_qb)=0 v(xones.xarray.xt0_0.xc1_3_q)={vdd} v(xones.xarray.xt0_0.xc1_3_qb)=0 v(xones.xarray.xt0_0.xc2_0_q)={vdd} v(xones.xarray.xt0_0.xc2_0_qb)=0
.ic v(xones.xarray.xt0_0.xc2_1_q)={vdd} v(xones.xarray.xt0_0.xc2_1_qb)=0 v(xones.xarray.xt0_0.xc2_2_q)={vdd} v(xones.xarray.xt0_0.xc2_2_qb)=0 v(xones.xarray.xt0_0.xc2_3_q)={vdd} v(xones.xarray.xt0_0.xc2_3_qb)=0
.ic v(xones.xarray.xt0_0.xc3_0_q)={vdd} v(xones.xarray.xt0_0.xc3_0_qb)=0 v(xones.xarray.xt0_0.xc3_1_q)={vdd} v(xones.xarray.xt0_0.xc3_1_qb)=0 v(xones.xarray.xt0_0.xc3_2_q)={vdd} v(xones.xarray.xt0_0.xc3_2_qb)=0
.ic v(xones.xarray.xt0_0.xc3_3_q)={vdd} v(xones.xarray.xt0_0.xc3_3_qb)=0 v(xones.xarray.xt0_1.xc0_0_q)={vdd} v(xones.xarray.xt0_1.xc0_0_qb)=0 v(xones.xarray.xt0_1.xc0_1_q)={vdd} v(xones.xarray.xt0_1.xc0_1_qb)=0
.ic v(xones.xarray.xt0_1.xc0_2_q)={vdd} v(xones.xarray.xt0_1.xc0_2_qb)=0 v(xones.xarray.xt0_1.xc0_3_q)={vdd} v(xones.xarray.xt0_1.xc0_3_qb)=0 v(xones.xarray.xt0_1.xc1_0_q)={vdd} v(xones.xarray.xt0_1.xc1_0_qb)=0
.ic v(xones.xarray.xt0_1.xc1_1_q)={vdd} v(xones.xarray.xt0_1.xc1_1_qb)=0 v(xones.xarray.xt0_1.xc1_2_q)={vdd} v(xones.xarray.xt0_1.xc1_2_qb)=0 v(xones.xarray.xt0_1.xc1_3_q)={vdd} v(xones.xarray.xt0_1.xc1_3_qb)=0
.ic v(xones.xarray.xt0_1.xc2_0_q)={vdd} v(xones.xarray.xt0_1.xc2_0_qb)=0 v(xones.xarray.xt0_1.xc2_1_q)={vdd} v(xones.xarray.xt0_1.xc2_1_qb)=0 v(xones.xarray.xt0_1.xc2_2_q)={vdd} v(xones.xarray.xt0_1.xc2_2_qb)=0
.ic v(xones.xarray.xt0_1.xc2_3_q)={vdd} v(xones.xarray.xt0_1.xc2_3_qb)=0 v(xones.xarray.xt0_1.xc3_0_q)={vdd} v(xones.xarray.xt0_1.xc3_0_qb)=0 v(xones.xarray.xt0_1.xc3_1_q)={vdd} v(xones.xarray.xt0_1.xc3_1_qb)=0
.ic v(xones.xarray.xt0_1.xc3_2_q)={vdd} v(xones.xarray.xt0_1.xc3_2_qb)=0 v(xones.xarray.xt0_1.xc3_3_q)={vdd} v(xones.xarray.xt0_1.xc3_3_qb)=0 v(xones.xarray.xt0_2.xc0_0_q)={vdd} v(xones.xarray.xt0_2.xc0_0_qb)=0
.ic v(xones.xarray.xt0_2.xc0_1_q)={vdd} v(xones.xarray.xt0_2.xc0_1_qb)=0 v(xones.xarray.xt0_2.xc0_2_q)={vdd} v(xones.xarray.xt0_2.xc0_2_qb)=0 v(xones.xarray.xt0_2.xc0_3_q)={vdd} v(xones.xarray.xt0_2.xc0_3_qb)=0
.ic v(xones.xarray.xt0_2.xc1_0_q)={vdd} v(xones.xarray.xt0_2.xc1_0_qb)=0 v(xones.xarray.xt0_2.xc1_1_q)={vdd} v(xones.xarray.xt0_2.xc1_1_qb)=0 v(xones.xarray.xt0_2.xc1_2_q)={vdd} v(xones.xarray.xt0_2.xc1_2_qb)=0
.ic v(xones.xarray.xt0_2.xc1_3_q)={vdd} v(xones.xarray.xt0_2.xc1_3_qb)=0 v(xones.xarray.xt0_2.xc2_0_q)={vdd} v(xones.xarray.xt0_2.xc2_0_qb)=0 v(xones.xarray.xt0_2.xc2_1_q)={vdd} v(xones.xarray.xt0_2.xc2_1_qb)=0
.ic v(xones.xarray.xt0_2.xc2_2_q)={vdd} v(xones.xarray.xt0_2.xc2_2_qb)=0 v(xones.xarray.xt0_2.xc2_3_q)={vdd} v(xones.xarray.xt0_2.xc2_3_qb)=0 v(xones.xarray.xt0_2.xc3_0_q)={vdd} v(xones.xarray.xt0_2.xc3_0_qb)=0
.ic v(xones.xarray.xt0_2.xc3_1_q)={vdd} v(xones.xarray.xt0_2.xc3_1_qb)=0 v(xones.xarray.xt0_2.xc3_2_q)={vdd} v(xones.xarray.xt0_2.xc3_2_qb)=0 v(xones.xarray.xt0_2.xc3_3_q)={vdd} v(xones.xarray.xt0_2.xc3_3_qb)=0
.ic v(xones.xarray.xt0_3.xc0_0_q)={vdd} v(xones.xarray.xt0_3.xc0_0_qb)=0 v(xones.xarray.xt0_3.xc0_1_q)={vdd} v(xones.xarray.xt0_3.xc0_1_qb)=0 v(xones.xarray.xt0_3.xc0_2_q)={vdd} v(xones.xarray.xt0_3.xc0_2_qb)=0
.ic v(xones.xarray.xt0_3.xc0_3_q)={vdd} v(xones.xarray.xt0_3.xc0_3_qb)=0 v(xones.xarray.xt0_3.xc1_0_q)={vdd} v(xones.xarray.xt0_3.xc1_0_qb)=0 v(xones.xarray.xt0_3.xc1_1_q)={vdd} v(xones.xarray.xt0_3.xc1_1_qb)=0
.ic v(xones.xarray.xt0_3.xc1_2_q)={vdd} v(xones.xarray.xt0_3.xc1_2_qb)=0 v(xones.xarray.xt0_3.xc1_3_q)={vdd} v(xones.xarray.xt0_3.xc1_3_qb)=0 v(xones.xarray.xt0_3.xc2_0_q)={vdd} v(xones.xarray.xt0_3.xc2_0_qb)=0
.ic v(xones.xarray.xt0_3.xc2_1_q)={vdd} v(xones.xarray.xt0_3.xc2_1_qb)=0 v(xones.xarray.xt0_3.xc2_2_q)={vdd} v(xones.xarray.xt0_3.xc2_2_qb)=0 v(xones.xarray.xt0_3.xc2_3_q)={vdd} v(xones.xarray.xt0_3.xc2_3_qb)=0
.ic v(xones.xarray.xt0_3.xc3_0_q)={vdd} v(xones.xarray.xt0_3.xc3_0_qb)=0 v(xones.xarray.xt0_3.xc3_1_q)={vdd} v(xones.xarray.xt0_3.xc3_1_qb)=0 v(xones.xarray.xt0_3.xc3_2_q)={vdd} v(xones.xarray.xt0_3.xc3_2_qb)=0
.ic v(xones.xarray.xt0_3.xc3_3_q)={vdd} v(xones.xarray.xt0_3.xc3_3_qb)=0 v(xones.xarray.xt1_0.xc0_0_q)={vdd} v(xones.xarray.xt1_0.xc0_0_qb)=0 v(xones.xarray.xt1_0.xc0_1_q)={vdd} v(xones.xarray.xt1_0.xc0_1_qb)=0
.ic v(xones.xarray.xt1_0.xc0_2_q)={vdd} v(xones.xarray.xt1_0.xc0_2_qb)=0 v(xones.xarray.xt1_0.xc0_3_q)={vdd} v(xones.xarray.xt1_0.xc0_3_qb)=0 v(xones.xarray.xt1_0.xc1_0_q)={vdd} v(xones.xarray.xt1_0.xc1_0_qb)=0
.ic v(xones.xarray.xt1_0.xc1_1_q)={vdd} v(xones.xarray.xt1_0.xc1_1_qb)=0 v(xones.xarray.xt1_0.xc1_2_q)={vdd} v(xones.xarray.xt1_0.xc1_2_qb)=0 v(xones.xarray.xt1_0.xc1_3_q)={vdd} v(xones.xarray.xt1_0.xc1_3_qb)=0
.ic v(xones.xarray.xt1_0.xc2_0_q)={vdd} v(xones.xarray.xt1_0.xc2_0_qb)=0 v(xones.xarray.xt1_0.xc2_1_q)={vdd} v(xones.xarray.xt1_0.xc2_1_qb)=0 v(xones.xarray.xt1_0.xc2_2_q)={vdd} v(xones.xarray.xt1_0.xc2_2_qb)=0
.ic v(xones.xarray.xt1_0.xc2_3_q)={vdd} v(xones.xarray.xt1_0.xc2_3_qb)=0 v(xones.xarray.xt1_0.xc3_0_q)={vdd} v(xones.xarray.xt1_0.xc3_0_qb)=0 v(xones.xarray.xt1_0.xc3_1_q)={vdd} v(xones.xarray.xt1_0.xc3_1_qb)=0
.ic v(xones.xarray.xt1_0.xc3_2_q)={vdd} v(xones.xarray.xt1_0.xc3_2_qb)=0 v(xones.xarray.xt1_0.xc3_3_q)={vdd} v(xones.xarray.xt1_0.xc3_3_qb)=0 v(xones.xarray.xt1_1.xc0_0_q)={vdd} v(xones.xarray.xt1_1.xc0_0_qb)=0
.ic v(xones.xarray.xt1_1.xc0_1_q)={vdd} v(xones.xarray.xt1_1.xc0_1_qb)=0 v(xones.xarray.xt1_1.xc0_2_q)={vdd} v(xones.xarray.xt1_1.xc0_2_qb)=0 v(xones.xarray.xt1_1.xc0_3_q)={vdd} v(xones.xarray.xt1_1.xc0_3_qb)=0
.ic v(xones.xarray.xt1_1.xc1_0_q)={vdd} v(xones.xarray.xt1_1.xc1_0_qb)=0 v(xones.xarray.xt1_1.xc1_1_q)={vdd} v(xones.xarray.xt1_1.xc1_1_qb)=0 v(xones.xarray.xt1_1.xc1_2_q)={vdd} v(xones.xarray.xt1_1.xc1_2_qb)=0
.ic v(xones.xarray.xt1_1.xc1_3_q)={vdd} v(xones.xarray.xt1_1.xc1_3_qb)=0 v(xones.xarray.xt1_1.xc2_0_q)={vdd} v(xones.xarray.xt1_1.xc2_0_qb)=0 v(xones.xarray.xt1_1.xc2_1_q)={vdd} v(xones.xarray.xt1_1.xc2_1_qb)=0
.ic v(xones.xarray.xt1_1.xc2_2_q)={vdd} v(xones.xarray.xt1_1.xc2_2_qb)=0 v(xones.xarray.xt1_1.xc2_3_q)={vdd} v(xones.xarray.xt1_1.xc2_3_qb)=0 v(xones.xarray.xt1_1.xc3_0_q)={vdd} v(xones.xarray.xt1_1.xc3_0_qb)=0
.ic v(xones.xarray.xt1_1.xc3_1_q)={vdd} v(xones.xarray.xt1_1.xc3_1_qb)=0 v(xones.xarray.xt1_1.xc3_2_q)={vdd} v(xones.xarray.xt1_1.xc3_2_qb)=0 v(xones.xarray.xt1_1.xc3_3_q)={vdd} v(xones.xarray.xt1_1.xc3_3_qb)=0
.ic v(xones.xarray.xt1_2.xc0_0_q)={vdd} v(xones.xarray.xt1_2.xc0_0_qb)=0 v(xones.xarray.xt1_2.xc0_1_q)={vdd} v(xones.xarray.xt1_2.xc0_1_qb)=0 v(xones.xarray.xt1_2.xc0_2_q)={vdd} v(xones.xarray.xt1_2.xc0_2_qb)=0
.ic v(xones.xarray.xt1_2.xc0_3_q)={vdd} v(xones.xarray.xt1_2.xc0_3_qb)=0 v(xones.xarray.xt1_2.xc1_0_q)={vdd} v(xones.xarray.xt1_2.xc1_0_qb)=0 v(xones.xarray.xt1_2.xc1_1_q)={vdd} v(xones.xarray.xt1_2.xc1_1_qb)=0
.ic v(xones.xarray.xt1_2.xc1_2_q)={vdd} v(xones.xarray.xt1_2.xc1_2_qb)=0 v(xones.xarray.xt1_2.xc1_3_q)={vdd} v(xones.xarray.xt1_2.xc1_3_qb)=0 v(xones.xarray.xt1_2.xc2_0_q)={vdd} v(xones.xarray.xt1_2.xc2_0_qb)=0
.ic v(xones.xarray.xt1_2.xc2_1_q)={vdd} v(xones.xarray.xt1_2.xc2_1_qb)=0 v(xones.xarray.xt1_2.xc2_2_q)={vdd} v(xones.xarray.xt1_2.xc2_2_qb)=0 v(xones.xarray.xt1_2.xc2_3_q)={vdd} v(xones.xarray.xt1_2.xc2_3_qb)=0
.ic v(xones.xarray.xt1_2.xc3_0_q)={vdd} v(xones.xarray.xt1_2.xc3_0_qb)=0 v(xones.xarray.xt1_2.xc3_1_q)={vdd} v(xones.xarray.xt1_2.xc3_1_qb)=0 v(xones.xarray.xt1_2.xc3_2_q)={vdd} v(xones.xarray.xt1_2.xc3_2_qb)=0
.ic v(xones.xarray.xt1_2.xc3_3_q)={vdd} v(xones.xarray.xt1_2.xc3_3_qb)=0 v(xones.xarray.xt1_3.xc0_0_q)={vdd} v(xones.xarray.xt1_3.xc0_0_qb)=0 v(xones.xarray.xt1_3.xc0_1_q)={vdd} v(xones.xarray.xt1_3.xc0_1_qb)=0
.ic v(xones.xarray.xt1_3.xc0_2_q)={vdd} v(xones.xarray.xt1_3.xc0_2_qb)=0 v(xones.xarray.xt1_3.xc0_3_q)={vdd} v(xones.xarray.xt1_3.xc0_3_qb)=0 v(xones.xarray.xt1_3.xc1_0_q)={vdd} v(xones.xarray.xt1_3.xc1_0_qb)=0
.ic v(xones.xarray.xt1_3.xc1_1_q)={vdd} v(xones.xarray.xt1_3.xc1_1_qb)=0 v(xones.xarray.xt1_3.xc1_2_q)={vdd} v(xones.xarray.xt1_3.xc1_2_qb)=0 v(xones.xarray.xt1_3.xc1_3_q)={vdd} v(xones.xarray.xt1_3.xc1_3_qb)=0
.ic v(xones.xarray.xt1_3.xc2_0_q)={vdd} v(xones.xarray.xt1_3.xc2_0_qb)=0 v(xones.xarray.xt1_3.xc2_1_q)={vdd} v(xones.xarray.xt1_3.xc2_1_qb)=0 v(xones.xarray.xt1_3.xc2_2_q)={vdd} v(xones.xarray.xt1_3.xc2_2_qb)=0
.ic v(xones.xarray.xt1_3.xc2_3_q)={vdd} v(xones.xarray.xt1_3.xc2_3_qb)=0 v(xones.xarray.xt1_3.xc3_0_q)={vdd} v(xones.xarray.xt1_3.xc3_0_qb)=0 v(xones.xarray.xt1_3.xc3_1_q)={vdd} v(xones.xarray.xt1_3.xc3_1_qb)=0
.ic v(xones.xarray.xt1_3.xc3_2_q)={vdd} v(xones.xarray.xt1_3.xc3_2_qb)=0 v(xones.xarray.xt1_3.xc3_3_q)={vdd} v(xones.xarray.xt1_3.xc3_3_qb)=0 v(xones.xarray.xt2_0.xc0_0_q)={vdd} v(xones.xarray.xt2_0.xc0_0_qb)=0
.ic v(xones.xarray.xt2_0.xc0_1_q)={vdd} v(xones.xarray.xt2_0.xc0_1_qb)=0 v(xones.xarray.xt2_0.xc0_2_q)={vdd} v(xones.xarray.xt2_0.xc0_2_qb)=0 v(xones.xarray.xt2_0.xc0_3_q)={vdd} v(xones.xarray.xt2_0.xc0_3_qb)=0
.ic v(xones.xarray.xt2_0.xc1_0_q)={vdd} v(xones.xarray.xt2_0.xc1_0_qb)=0 v(xones.xarray.xt2_0.xc1_1_q)={vdd} v(xones.xarray.xt2_0.xc1_1_qb)=0 v(xones.xarray.xt2_0.xc1_2_q)={vdd} v(xones.xarray.xt2_0.xc1_2_qb)=0
.ic v(xones.xarray.xt2_0.xc1_3_q)={vdd} v(xones.xarray.xt2_0.xc1_3_qb)=0 v(xones.xarray.xt2_0.xc2_0_q)={vdd} v(xones.xarray.xt2_0.xc2_0_qb)=0 v(xones.xarray.xt2_0.xc2_1_q)={vdd} v(xones.xarray.xt2_0.xc2_1_qb)=0
.ic v(xones.xarray.xt2_0.xc2_2_q)={vdd} v(xones.xarray.xt2_0.xc2_2_qb)=0 v(xones.xarray.xt2_0.xc2_3_q)={vdd} v(xones.xarray.xt2_0.xc2_3_qb)=0 v(xones.xarray.xt2_0.xc3_0_q)={vdd} v(xones.xarray.xt2_0.xc3_0_qb)=0
.ic v(xones.xarray.xt2_0.xc3_1_q)={vdd} v(xones.xarray.xt2_0.xc3_1_qb)=0 v(xones.xarray.xt2_0.xc3_2_q)={vdd} v(xones.xarray.xt2_0.xc3_2_qb)=0 v(xones.xarray.xt2_0.xc3_3_q)={vdd} v(xones.xarray.xt2_0.xc3_3_qb)=0
.ic v(xones.xarray.xt2_1.xc0_0_q)={vdd} v(xones.xarray.xt2_1.xc0_0_qb)=0 v(xones.xarray.xt2_1.xc0_1_q)={vdd} v(xones.xarray.xt2_1.xc0_1_qb)=0 v(xones.xarray.xt2_1.xc0_2_q)={vdd} v(xones.xarray.xt2_1.xc0_2_qb)=0
.ic v(xones.xarray.xt2_1.xc0_3_q)={vdd} v(xones.xarray.xt2_1.xc0_3_qb)=0 v(xones.xarray.xt2_1.xc1_0_q)={vdd} v(xones.xarray.xt2_1.xc1_0_qb)=0 v(xones.xarray.xt2_1.xc1_1_q)={vdd} v(xones.xarray.xt2_1.xc1_1_qb)=0
.ic v(xones.xarray.xt2_1.xc1_2_q)={vdd} v(xones.xarray.xt2_1.xc1_2_qb)=0 v(xones.xarray.xt2_1.xc1_3_q)={vdd} v(xones.xarray.xt2_1.xc1_3_qb)=0 v(xones.xarray.xt2_1.xc2_0_q)={vdd} v(xones.xarray.xt2_1.xc2_0_qb)=0
.ic v(xones.xarray.xt2_1.xc2_1_q)={vdd} v(xones.xarray.xt2_1.xc2_1_qb)=0 v(xones.xarray.xt2_1.xc2_2_q)={vdd} v(xones.xarray.xt2_1.xc2_2_qb)=0 v(xones.xarray.xt2_1.xc2_3_q)={vdd} v(xones.xarray.xt2_1.xc2_3_qb)=0
.ic v(xones.xarray.xt2_1.xc3_0_q)={vdd} v(xones.xarray.xt2_1.xc3_0_qb)=0 v(xones.xarray.xt2_1.xc3_1_q)={vdd} v(xones.xarray.xt2_1.xc3_1_qb)=0 v(xones.xarray.xt2_1.xc3_2_q)={vdd} v(xones.xarray.xt2_1.xc3_2_qb)=0
.ic v(xones.xarray.xt2_1.xc3_3_q)={vdd} v(xones.xarray.xt2_1.xc3_3_qb)=0 v(xones.xarray.xt2_2.xc0_0_q)={vdd} v(xones.xarray.xt2_2.xc0_0_qb)=0 v(xones.xarray.xt2_2.xc0_1_q)={vdd} v(xones.xarray.xt2_2.xc0_1_qb)=0
.ic v(xones.xarray.xt2_2.xc0_2_q)={vdd} v(xones.xarray.xt2_2.xc0_2_qb)=0 v(xones.xarray.xt2_2.xc0_3_q)={vdd} v(xones.xarray.xt2_2.xc0_3_qb)=0 v(xones.xarray.xt2_2.xc1_0_q)={vdd} v(xones.xarray.xt2_2.xc1_0_qb)=0
.ic v(xones.xarray.xt2_2.xc1_1_q)={vdd} v(xones.xarray.xt2_2.xc1_1_qb)=0 v(xones.xarray.xt2_2.xc1_2_q)={vdd} v(xones.xarray.xt2_2.xc1_2_qb)=0 v(xones.xarray.xt2_2.xc1_3_q)={vdd} v(xones.xarray.xt2_2.xc1_3_qb)=0
.ic v(xones.xarray.xt2_2.xc2_0_q)={vdd} v(xones.xarray.xt2_2.xc2_0_qb)=0 v(xones.xarray.xt2_2.xc2_1_q)={vdd} v(xones.xarray.xt2_2.xc2_1_qb)=0 v(xones.xarray.xt2_2.xc2_2_q)={vdd} v(xones.xarray.xt2_2.xc2_2_qb)=0
.ic v(xones.xarray.xt2_2.xc2_3_q)={vdd} v(xones.xarray.xt2_2.xc2_3_qb)=0 v(xones.xarray.xt2_2.xc3_0_q)={vdd} v(xones.xarray.xt2_2.xc3_0_qb)=0 v(xones.xarray.xt2_2.xc3_1_q)={vdd} v(xones.xarray.xt2_2.xc3_1_qb)=0
.ic v(xones.xarray.xt2_2.xc3_2_q)={vdd} v(xones.xarray.xt2_2.xc3_2_qb)=0 v(xones.xarray.xt2_2.xc3_3_q)={vdd} v(xones.xarray.xt2_2.xc3_3_qb)=0 v(xones.xarray.xt2_3.xc0_0_q)={vdd} v(xones.xarray.xt2_3.xc0_0_qb)=0
.ic v(xones.xarray.xt2_3.xc0_1_q)={vdd} v(xones.xarray.xt2_3.xc0_1_qb)=0 v(xones.xarray.xt2_3.xc0_2_q)={vdd} v(xones.xarray.xt2_3.xc0_2_qb)=0 v(xones.xarray.xt2_3.xc0_3_q)={vdd} v(xones.xarray.xt2_3.xc0_3_qb)=0
.ic v(xones.xarray.xt2_3.xc1_0_q)={vdd} v(xones.xarray.xt2_3.xc1_0_qb)=0 v(xones.xarray.xt2_3.xc1_1_q)={vdd} v(xones.xarray.xt2_3.xc1_1_qb)=0 v(xones.xarray.xt2_3.xc1_2_q)={vdd} v(xones.xarray.xt2_3.xc1_2_qb)=0
.ic v(xones.xarray.xt2_3.xc1_3_q)={vdd} v(xones.xarray.xt2_3.xc1_3_qb)=0 v(xones.xarray.xt2_3.xc2_0_q)={vdd} v(xones.xarray.xt2_3.xc2_0_qb)=0 v(xones.xarray.xt2_3.xc2_1_q)={vdd} v(xones.xarray.xt2_3.xc2_1_qb)=0
.ic v(xones.xarray.xt2_3.xc2_2_q)={vdd} v(xones.xarray.xt2_3.xc2_2_qb)=0 v(xones.xarray.xt2_3.xc2_3_q)={vdd} v(xones.xarray.xt2_3.xc2_3_qb)=0 v(xones.xarray.xt2_3.xc3_0_q)={vdd} v(xones.xarray.xt2_3.xc3_0_qb)=0
.ic v(xones.xarray.xt2_3.xc3_1_q)={vdd} v(xones.xarray.xt2_3.xc3_1_qb)=0 v(xones.xarray.xt2_3.xc3_2_q)={vdd} v(xones.xarray.xt2_3.xc3_2_qb)=0 v(xones.xarray.xt2_3.xc3_3_q)={vdd} v(xones.xarray.xt2_3.xc3_3_qb)=0
.ic v(xones.xarray.xt3_0.xc0_0_q)={vdd} v(xones.xarray.xt3_0.xc0_0_qb)=0 v(xones.xarray.xt3_0.xc0_1_q)={vdd} v(xones.xarray.xt3_0.xc0_1_qb)=0 v(xones.xarray.xt3_0.xc0_2_q)={vdd} v(xones.xarray.xt3_0.xc0_2_qb)=0
.ic v(xones.xarray.xt3_0.xc0_3_q)={vdd} v(xones.xarray.xt3_0.xc0_3_qb)=0 v(xones.xarray.xt3_0.xc1_0_q)={vdd} v(xones.xarray.xt3_0.xc1_0_qb)=0 v(xones.xarray.xt3_0.xc1_1_q)={vdd} v(xones.xarray.xt3_0.xc1_1_qb)=0
.ic v(xones.xarray.xt3_0.xc1_2_q)={vdd} v(xones.xarray.xt3_0.xc1_2_qb)=0 v(xones.xarray.xt3_0.xc1_3_q)={vdd} v(xones.xarray.xt3_0.xc1_3_qb)=0 v(xones.xarray.xt3_0.xc2_0_q)={vdd} v(xones.xarray.xt3_0.xc2_0_qb)=0
.ic v(xones.xarray.xt3_0.xc2_1_q)={vdd} v(xones.xarray.xt3_0.xc2_1_qb)=0 v(xones.xarray.xt3_0.xc2_2_q)={vdd} v(xones.xarray.xt3_0.xc2_2_qb)=0 v(xones.xarray.xt3_0.xc2_3_q)={vdd} v(xones.xarray.xt3_0.xc2_3_qb)=0
.ic v(xones.xarray.xt3_0.xc3_0_q)={vdd} v(xones.xarray.xt3_0.xc3_0_qb)=0 v(xones.xarray.xt3_0.xc3_1_q)={vdd} v(xones.xarray.xt3_0.xc3_1_qb)=0 v(xones.xarray.xt3_0.xc3_2_q)={vdd} v(xones.xarray.xt3_0.xc3_2_qb)=0
.ic v(xones.xarray.xt3_0.xc3_3_q)={vdd} v(xones.xarray.xt3_0.xc3_3_qb)=0 v(xones.xarray.xt3_1.xc0_0_q)={vdd} v(xones.xarray.xt3_1.xc0_0_qb)=0 v(xones.xarray.xt3_1.xc0_1_q)={vdd} v(xones.xarray.xt3_1.xc0_1_qb)=0
.ic v(xones.xarray.xt3_1.xc0_2_q)={vdd} v(xones.xarray.xt3_1.xc0_2_qb)=0 v(xones.xarray.xt3_1.xc0_3_q)={vdd} v(xones.xarray.xt3_1.xc0_3_qb)=0 v(xones.xarray.xt3_1.xc1_0_q)={vdd} v(xones.xarray.xt3_1.xc1_0_qb)=0
.ic v(xones.xarray.xt3_1.xc1_1_q)={vdd} v(xones.xarray.xt3_1.xc1_1_qb)=0 v(xones.xarray.xt3_1.xc1_2_q)={vdd} v(xones.xarray.xt3_1.xc1_2_qb)=0 v(xones.xarray.xt3_1.xc1_3_q)={vdd} v(xones.xarray.xt3_1.xc1_3_qb)=0
.ic v(xones.xarray.xt3_1.xc2_0_q)={vdd} v(xones.xarray.xt3_1.xc2_0_qb)=0 v(xones.xarray.xt3_1.xc2_1_q)={vdd} v(xones.xarray.xt3_1.xc2_1_qb)=0 v(xones.xarray.xt3_1.xc2_2_q)={vdd} v(xones.xarray.xt3_1.xc2_2_qb)=0
.ic v(xones.xarray.xt3_1.xc2_3_q)={vdd} v(xones.xarray.xt3_1.xc2_3_qb)=0 v(xones.xarray.xt3_1.xc3_0_q)={vdd} v(xones.xarray.xt3_1.xc3_0_qb)=0 v(xones.xarray.xt3_1.xc3_1_q)={vdd} v(xones.xarray.xt3_1.xc3_1_qb)=0
.ic v(xones.xarray.xt3_1.xc3_2_q)={vdd} v(xones.xarray.xt3_1.xc3_2_qb)=0 v(xones.xarray.xt3_1.xc3_3_q)={vdd} v(xones.xarray.xt3_1.xc3_3_qb)=0 v(xones.xarray.xt3_2.xc0_0_q)={vdd} v(xones.xarray.xt3_2.xc0_0_qb)=0
.ic v(xones.xarray.xt3_2.xc0_1_q)={vdd} v(xones.xarray.xt3_2.xc0_1_qb)=0 v(xones.xarray.xt3_2.xc0_2_q)={vdd} v(xones.xarray.xt3_2.xc0_2_qb)=0 v(xones.xarray.xt3_2.xc0_3_q)={vdd} v(xones.xarray.xt3_2.xc0_3_qb)=0
.ic v(xones.xarray.xt3_2.xc1_0_q)={vdd} v(xones.xarray.xt3_2.xc1_0_qb)=0 v(xones.xarray.xt3_2.xc1_1_q)={vdd} v(xones.xarray.xt3_2.xc1_1_qb)=0 v(xones.xarray.xt3_2.xc1_2_q)={vdd} v(xones.xarray.xt3_2.xc1_2_qb)=0
.ic v(xones.xarray.xt3_2.xc1_3_q)={vdd} v(xones.xarray.xt3_2.xc1_3_qb)=0 v(xones.xarray.xt3_2.xc2_0_q)={vdd} v(xones.xarray.xt3_2.xc2_0_qb)=0 v(xones.xarray.xt3_2.xc2_1_q)={vdd} v(xones.xarray.xt3_2.xc2_1_qb)=0
.ic v(xones.xarray.xt3_2.xc2_2_q)={vdd} v(xones.xarray.xt3_2.xc2_2_qb)=0 v(xones.xarray.xt3_2.xc2_3_q)={vdd} v(xones.xarray.xt3_2.xc2_3_qb)=0 v(xones.xarray.xt3_2.xc3_0_q)={vdd} v(xones.xarray.xt3_2.xc3_0_qb)=0
.ic v(xones.xarray.xt3_2.xc3_1_q)={vdd} v(xones.xarray.xt3_2.xc3_1_qb)=0 v(xones.xarray.xt3_2.xc3_2_q)={vdd} v(xones.xarray.xt3_2.xc3_2_qb)=0 v(xones.xarray.xt3_2.xc3_3_q)={vdd} v(xones.xarray.xt3_2.xc3_3_qb)=0
.ic v(xones.xarray.xt3_3.xc0_0_q)={vdd} v(xones.xarray.xt3_3.xc0_0_qb)=0 v(xones.xarray.xt3_3.xc0_1_q)={vdd} v(xones.xarray.xt3_3.xc0_1_qb)=0 v(xones.xarray.xt3_3.xc0_2_q)={vdd} v(xones.xarray.xt3_3.xc0_2_qb)=0
.ic v(xones.xarray.xt3_3.xc0_3_q)={vdd} v(xones.xarray.xt3_3.xc0_3_qb)=0 v(xones.xarray.xt3_3.xc1_0_q)={vdd} v(xones.xarray.xt3_3.xc1_0_qb)=0 v(xones.xarray.xt3_3.xc1_1_q)={vdd} v(xones.xarray.xt3_3.xc1_1_qb)=0
.ic v(xones.xarray.xt3_3.xc1_2_q)={vdd} v(xones.xarray.xt3_3.xc1_2_qb)=0 v(xones.xarray.xt3_3.xc1_3_q)={vdd} v(xones.xarray.xt3_3.xc1_3_qb)=0 v(xones.xarray.xt3_3.xc2_0_q)={vdd} v(xones.xarray.xt3_3.xc2_0_qb)=0
.ic v(xones.xarray.xt3_3.xc2_1_q)={vdd} v(xones.xarray.xt3_3.xc2_1_qb)=0 v(xones.xarray.xt3_3.xc2_2_q)={vdd} v(xones.xarray.xt3_3.xc2_2_qb)=0 v(xones.xarray.xt3_3.xc2_3_q)={vdd} v(xones.xarray.xt3_3.xc2_3_qb)=0
.ic v(xones.xarray.xt3_3.xc3_0_q)={vdd} v(xones.xarray.xt3_3.xc3_0_qb)=0 v(xones.xarray.xt3_3.xc3_1_q)={vdd} v(xones.xarray.xt3_3.xc3_1_qb)=0 v(xones.xarray.xt3_3.xc3_2_q)={vdd} v(xones.xarray.xt3_3.xc3_2_qb)=0
.ic v(xones.xarray.xt3_3.xc3_3_q)={vdd} v(xones.xarray.xt3_3.xc3_3_qb)=0

.option method=gear klu
.save v(xzeros.xarray.xt0_0.vgnd) v(xzeros.xarray.xt1_1.vgnd) v(xzeros.xarray.xt2_2.vgnd) v(xzeros.xarray.xt3_3.vgnd) v(xones.xarray.xt0_0.vgnd) v(xones.xarray.xt1_1.vgnd) v(xones.xarray.xt2_2.vgnd) v(xones.xarray.xt3_3.vgnd) i(vdd) i(vdda_zeros) i(vssa_zeros) i(vdda_ones) i(vssa_ones)
* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,
* so the run starts from the cells' initial states under reset, every other node at 0 V
.control
* the clock stops after sleep entry; VGND then settles over milliseconds at the cold corners
tran 1n 50m 0 2.5m uic
let late = 0.025
let total = 0
let array = 0
let worst = 0
meas tran vgnd_zeros find v(xzeros.xarray.xt0_0.vgnd) at=0.05
meas tran vgnd_zeros_half find v(xzeros.xarray.xt0_0.vgnd) at=$&late
meas tran supply_zeros find i(vdda_zeros) at=0.05
meas tran ground_zeros find i(vssa_zeros) at=0.05
* the larger of the two counts what enters or leaves through the bitlines
let in_zeros = -supply_zeros
let out_zeros = ground_zeros
let cells_zeros = (in_zeros + out_zeros + abs(in_zeros - out_zeros)) / 2
let worst = (cells_zeros + worst + abs(cells_zeros - worst)) / 2
let array = array + cells_zeros
let total = total + in_zeros
let drift_zeros = 1e3 * (vgnd_zeros - vgnd_zeros_half)
let i_bit_zeros_pa = 1e12 * cells_zeros / 256
let vgnd_zeros_mv = 1e3 * vgnd_zeros
echo "i_bit_zeros_pa = $&i_bit_zeros_pa"
echo "vgnd_zeros_mv = $&vgnd_zeros_mv"
echo "vgnd_zeros_drift_mv = $&drift_zeros"
meas tran vgnd_ones find v(xones.xarray.xt0_0.vgnd) at=0.05
meas tran vgnd_ones_half find v(xones.xarray.xt0_0.vgnd) at=$&late
meas tran supply_ones find i(vdda_ones) at=0.05
meas tran ground_ones find i(vssa_ones) at=0.05
* the larger of the two counts what enters or leaves through the bitlines
let in_ones = -supply_ones
let out_ones = ground_ones
let cells_ones = (in_ones + out_ones + abs(in_ones - out_ones)) / 2
let worst = (cells_ones + worst + abs(cells_ones - worst)) / 2
let array = array + cells_ones
let total = total + in_ones
let drift_ones = 1e3 * (vgnd_ones - vgnd_ones_half)
let i_bit_ones_pa = 1e12 * cells_ones / 256
let vgnd_ones_mv = 1e3 * vgnd_ones
echo "i_bit_ones_pa = $&i_bit_ones_pa"
echo "vgnd_ones_mv = $&vgnd_ones_mv"
echo "vgnd_ones_drift_mv = $&drift_ones"
meas tran periphery find i(vdd) at=0.05
let i_bit_pa = 1e12 * worst / 256
let i_periph_pa = 1e12 * (-periphery + total - array) / 2
echo "i_bit_pa = $&i_bit_pa"
echo "i_periph_pa = $&i_periph_pa"
.endc
.end
