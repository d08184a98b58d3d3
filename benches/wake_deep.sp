* wake_deep: the macro settled in deep sleep, its periphery powered down, at DC
* typed out by benches/gen_wake.py, edit the generator and not this file

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp
.include macro/vhr_sram16x16.sp

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
* pins from PWL sources through kit buffers, on the bench's own supply
VCLK_deep clk_src_deep 0 PWL(0n 0)
XBCLK_deep clk_deep clk_src_deep vbench 0 sg13g2_buf_4
VA0_deep a0_src_deep 0 PWL(0.000n 0)
XBA0_deep a0_deep a0_src_deep vbench 0 sg13g2_buf_1
VA1_deep a1_src_deep 0 PWL(0.000n 0)
XBA1_deep a1_deep a1_src_deep vbench 0 sg13g2_buf_1
VA2_deep a2_src_deep 0 PWL(0.000n 0)
XBA2_deep a2_deep a2_src_deep vbench 0 sg13g2_buf_1
VA3_deep a3_src_deep 0 PWL(0.000n 0)
XBA3_deep a3_deep a3_src_deep vbench 0 sg13g2_buf_1
VRE_deep re_src_deep 0 PWL(0.000n 0)
XBRE_deep re_deep re_src_deep vbench 0 sg13g2_buf_1
VWE_deep we_src_deep 0 PWL(0.000n 0)
XBWE_deep we_deep we_src_deep vbench 0 sg13g2_buf_1
VD0_deep d0_src_deep 0 PWL(0.000n 0)
XBD0_deep d0_deep d0_src_deep vbench 0 sg13g2_buf_1
VD1_deep d1_src_deep 0 PWL(0.000n 0)
XBD1_deep d1_deep d1_src_deep vbench 0 sg13g2_buf_1
VD2_deep d2_src_deep 0 PWL(0.000n 0)
XBD2_deep d2_deep d2_src_deep vbench 0 sg13g2_buf_1
VD3_deep d3_src_deep 0 PWL(0.000n 0)
XBD3_deep d3_deep d3_src_deep vbench 0 sg13g2_buf_1
VD4_deep d4_src_deep 0 PWL(0.000n 0)
XBD4_deep d4_deep d4_src_deep vbench 0 sg13g2_buf_1
VD5_deep d5_src_deep 0 PWL(0.000n 0)
XBD5_deep d5_deep d5_src_deep vbench 0 sg13g2_buf_1
VD6_deep d6_src_deep 0 PWL(0.000n 0)
XBD6_deep d6_deep d6_src_deep vbench 0 sg13g2_buf_1
VD7_deep d7_src_deep 0 PWL(0.000n 0)
XBD7_deep d7_deep d7_src_deep vbench 0 sg13g2_buf_1
VD8_deep d8_src_deep 0 PWL(0.000n 0)
XBD8_deep d8_deep d8_src_deep vbench 0 sg13g2_buf_1
VD9_deep d9_src_deep 0 PWL(0.000n 0)
XBD9_deep d9_deep d9_src_deep vbench 0 sg13g2_buf_1
VD10_deep d10_src_deep 0 PWL(0.000n 0)
XBD10_deep d10_deep d10_src_deep vbench 0 sg13g2_buf_1
VD11_deep d11_src_deep 0 PWL(0.000n 0)
XBD11_deep d11_deep d11_src_deep vbench 0 sg13g2_buf_1
VD12_deep d12_src_deep 0 PWL(0.000n 0)
XBD12_deep d12_deep d12_src_deep vbench 0 sg13g2_buf_1
VD13_deep d13_src_deep 0 PWL(0.000n 0)
XBD13_deep d13_deep d13_src_deep vbench 0 sg13g2_buf_1
VD14_deep d14_src_deep 0 PWL(0.000n 0)
XBD14_deep d14_deep d14_src_deep vbench 0 sg13g2_buf_1
VD15_deep d15_src_deep 0 PWL(0.000n 0)
XBD15_deep d15_deep d15_src_deep vbench 0 sg13g2_buf_1
VSLEEP_deep sleep_src_deep 0 PWL(0.000n {vdd})
XBSLEEP_deep sleep_deep sleep_src_deep vbench 0 sg13g2_buf_1
VDEEP_deep deep_src_deep 0 PWL(0.000n {vdd})
XBDEEP_deep deep_deep deep_src_deep vbench 0 sg13g2_buf_1
VRST_N_deep rst_n_src_deep 0 PWL(0.000n {vdd})
XBRST_N_deep rst_n_deep rst_n_src_deep vbench 0 sg13g2_buf_1
Xdeep clk_deep a0_deep a1_deep a2_deep a3_deep re_deep we_deep d0_deep d1_deep d2_deep d3_deep d4_deep d5_deep d6_deep d7_deep d8_deep d9_deep d10_deep d11_deep d12_deep d13_deep d14_deep d15_deep sleep_deep deep_deep rst_n_deep q0_deep q1_deep q2_deep q3_deep q4_deep q5_deep q6_deep q7_deep q8_deep q9_deep q10_deep q11_deep q12_deep q13_deep q14_deep q15_deep rdy_deep vdd 0 vhr_sram16x16

* each output loaded by its next stage
XLq0_deep q0_load_deep q0_deep vbench 0 sg13g2_inv_1
Cq0_deep q0_deep 0 10f
XLq1_deep q1_load_deep q1_deep vbench 0 sg13g2_inv_1
Cq1_deep q1_deep 0 10f
XLq2_deep q2_load_deep q2_deep vbench 0 sg13g2_inv_1
Cq2_deep q2_deep 0 10f
XLq3_deep q3_load_deep q3_deep vbench 0 sg13g2_inv_1
Cq3_deep q3_deep 0 10f
XLq4_deep q4_load_deep q4_deep vbench 0 sg13g2_inv_1
Cq4_deep q4_deep 0 10f
XLq5_deep q5_load_deep q5_deep vbench 0 sg13g2_inv_1
Cq5_deep q5_deep 0 10f
XLq6_deep q6_load_deep q6_deep vbench 0 sg13g2_inv_1
Cq6_deep q6_deep 0 10f
XLq7_deep q7_load_deep q7_deep vbench 0 sg13g2_inv_1
Cq7_deep q7_deep 0 10f
XLq8_deep q8_load_deep q8_deep vbench 0 sg13g2_inv_1
Cq8_deep q8_deep 0 10f
XLq9_deep q9_load_deep q9_deep vbench 0 sg13g2_inv_1
Cq9_deep q9_deep 0 10f
XLq10_deep q10_load_deep q10_deep vbench 0 sg13g2_inv_1
Cq10_deep q10_deep 0 10f
XLq11_deep q11_load_deep q11_deep vbench 0 sg13g2_inv_1
Cq11_deep q11_deep 0 10f
XLq12_deep q12_load_deep q12_deep vbench 0 sg13g2_inv_1
Cq12_deep q12_deep 0 10f
XLq13_deep q13_load_deep q13_deep vbench 0 sg13g2_inv_1
Cq13_deep q13_deep 0 10f
XLq14_deep q14_load_deep q14_deep vbench 0 sg13g2_inv_1
Cq14_deep q14_deep 0 10f
XLq15_deep q15_load_deep q15_deep vbench 0 sg13g2_inv_1
Cq15_deep q15_deep 0 10f
XLrdy_deep rdy_load_deep rdy_deep vbench 0 sg13g2_inv_1
Crdy_deep rdy_deep 0 10f
* each cell's low node near where the deep clamp holds VGND
.nodeset v(xdeep.xcore.xarray.xt0_0.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt0_0.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt0_0.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc0_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_0.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt0_0.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt0_0.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc1_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_0.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt0_0.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt0_0.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc2_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_0.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt0_0.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt0_0.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc2_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_0.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt0_0.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt0_0.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt0_0.xc3_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_0.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt0_0.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt0_1.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt0_1.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc0_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_1.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt0_1.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt0_1.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc1_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_1.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt0_1.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt0_1.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc1_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_1.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt0_1.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt0_1.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc2_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_1.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt0_1.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt0_1.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc3_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_1.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt0_1.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt0_1.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt0_1.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt0_2.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc0_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_2.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt0_2.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt0_2.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc0_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_2.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt0_2.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt0_2.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc1_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_2.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt0_2.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt0_2.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc2_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_2.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt0_2.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt0_2.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc3_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_2.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt0_2.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt0_2.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt0_2.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt0_2.xc3_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_3.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt0_3.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt0_3.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc0_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_3.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt0_3.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt0_3.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc1_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_3.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt0_3.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt0_3.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc2_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt0_3.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt0_3.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt0_3.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc2_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_3.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt0_3.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt0_3.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt0_3.xc3_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt0_3.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt0_3.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt1_0.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt1_0.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc0_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_0.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt1_0.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt1_0.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc1_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_0.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt1_0.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt1_0.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc1_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_0.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt1_0.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt1_0.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc2_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_0.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt1_0.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt1_0.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc3_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_0.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt1_0.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt1_0.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt1_0.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt1_1.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc0_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_1.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt1_1.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt1_1.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc0_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_1.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt1_1.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt1_1.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc1_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_1.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt1_1.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt1_1.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc2_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_1.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt1_1.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt1_1.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc3_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_1.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt1_1.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt1_1.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt1_1.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt1_1.xc3_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_2.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt1_2.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt1_2.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc0_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_2.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt1_2.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt1_2.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc1_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_2.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt1_2.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt1_2.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc2_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_2.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt1_2.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt1_2.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc2_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_2.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt1_2.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt1_2.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt1_2.xc3_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_2.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt1_2.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt1_3.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt1_3.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc0_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_3.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt1_3.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt1_3.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc1_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt1_3.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt1_3.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt1_3.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc1_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_3.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt1_3.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt1_3.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc2_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_3.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt1_3.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt1_3.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc3_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt1_3.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt1_3.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt1_3.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt1_3.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt2_0.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc0_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_0.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt2_0.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt2_0.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc0_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_0.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt2_0.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt2_0.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc1_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_0.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt2_0.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt2_0.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc2_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_0.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt2_0.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt2_0.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc3_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_0.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt2_0.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt2_0.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt2_0.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt2_0.xc3_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_1.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt2_1.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt2_1.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc0_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_1.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt2_1.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt2_1.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc1_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_1.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt2_1.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt2_1.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc2_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_1.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt2_1.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt2_1.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc2_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_1.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt2_1.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt2_1.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt2_1.xc3_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_1.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt2_1.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt2_2.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt2_2.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc0_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_2.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt2_2.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt2_2.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc1_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_2.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt2_2.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt2_2.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc1_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_2.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt2_2.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt2_2.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc2_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_2.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt2_2.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt2_2.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc3_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_2.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt2_2.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt2_2.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt2_2.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt2_3.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc0_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt2_3.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt2_3.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt2_3.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc0_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_3.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt2_3.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt2_3.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc1_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_3.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt2_3.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt2_3.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc2_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_3.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt2_3.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt2_3.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc3_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt2_3.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt2_3.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt2_3.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt2_3.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt2_3.xc3_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_0.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt3_0.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt3_0.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc0_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_0.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt3_0.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt3_0.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc1_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_0.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt3_0.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt3_0.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc2_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_0.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt3_0.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt3_0.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc2_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_0.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt3_0.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt3_0.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt3_0.xc3_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_0.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt3_0.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt3_1.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt3_1.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc0_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_1.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt3_1.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt3_1.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc1_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_1.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt3_1.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt3_1.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc1_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_1.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt3_1.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt3_1.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc2_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_1.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt3_1.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt3_1.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc3_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_1.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt3_1.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt3_1.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt3_1.xc3_3_qb)={vdd} v(xdeep.xcore.xarray.xt3_2.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc0_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_2.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt3_2.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc0_2_qb)={vdd} v(xdeep.xcore.xarray.xt3_2.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc0_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_2.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt3_2.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc1_1_qb)={vdd} v(xdeep.xcore.xarray.xt3_2.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc1_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_2.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt3_2.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc2_0_qb)={vdd} v(xdeep.xcore.xarray.xt3_2.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc2_1_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_2.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt3_2.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc2_3_qb)=0.3 v(xdeep.xcore.xarray.xt3_2.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc3_0_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_2.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt3_2.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt3_2.xc3_2_qb)=0.3 v(xdeep.xcore.xarray.xt3_2.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt3_2.xc3_3_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_3.xc0_0_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc0_0_qb)={vdd} v(xdeep.xcore.xarray.xt3_3.xc0_1_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc0_1_qb)=0.3 v(xdeep.xcore.xarray.xt3_3.xc0_2_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc0_2_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_3.xc0_3_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc0_3_qb)=0.3 v(xdeep.xcore.xarray.xt3_3.xc1_0_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc1_0_qb)=0.3 v(xdeep.xcore.xarray.xt3_3.xc1_1_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc1_1_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_3.xc1_2_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc1_2_qb)=0.3 v(xdeep.xcore.xarray.xt3_3.xc1_3_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc1_3_qb)={vdd} v(xdeep.xcore.xarray.xt3_3.xc2_0_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc2_0_qb)={vdd}
.nodeset v(xdeep.xcore.xarray.xt3_3.xc2_1_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc2_1_qb)=0.3 v(xdeep.xcore.xarray.xt3_3.xc2_2_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc2_2_qb)={vdd} v(xdeep.xcore.xarray.xt3_3.xc2_3_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc2_3_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_3.xc3_0_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc3_0_qb)=0.3 v(xdeep.xcore.xarray.xt3_3.xc3_1_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc3_1_qb)={vdd} v(xdeep.xcore.xarray.xt3_3.xc3_2_q)={vdd} v(xdeep.xcore.xarray.xt3_3.xc3_2_qb)=0.3
.nodeset v(xdeep.xcore.xarray.xt3_3.xc3_3_q)=0.3 v(xdeep.xcore.xarray.xt3_3.xc3_3_qb)={vdd}
* DS set and VDDP down; every node of the periphery then settles at VDDP's own low level
.nodeset v(xdeep.xcore.ds)={vdd} v(xdeep.xcore.xaon.dsb)=0 v(xdeep.xcore.hdrg)={vdd} v(xdeep.xcore.xaon.isob)=0
.nodeset v(xdeep.xcore.iso)={vdd} v(xdeep.xcore.xaon.vokn)={vdd} v(xdeep.xcore.slp)={vdd} v(xdeep.xcore.park)={vdd}
.nodeset v(xdeep.xcore.light_n)={vdd} v(xdeep.xcore.vddp)=0
.nodeset v(xdeep.xcore.xarray.xt0_0.vgnd)=0.3 v(xdeep.xcore.xarray.xt0_1.vgnd)=0.3 v(xdeep.xcore.xarray.xt0_2.vgnd)=0.3 v(xdeep.xcore.xarray.xt0_3.vgnd)=0.3 v(xdeep.xcore.xarray.xt1_0.vgnd)=0.3 v(xdeep.xcore.xarray.xt1_1.vgnd)=0.3 v(xdeep.xcore.xarray.xt1_2.vgnd)=0.3 v(xdeep.xcore.xarray.xt1_3.vgnd)=0.3 v(xdeep.xcore.xarray.xt2_0.vgnd)=0.3 v(xdeep.xcore.xarray.xt2_1.vgnd)=0.3 v(xdeep.xcore.xarray.xt2_2.vgnd)=0.3 v(xdeep.xcore.xarray.xt2_3.vgnd)=0.3 v(xdeep.xcore.xarray.xt3_0.vgnd)=0.3 v(xdeep.xcore.xarray.xt3_1.vgnd)=0.3 v(xdeep.xcore.xarray.xt3_2.vgnd)=0.3 v(xdeep.xcore.xarray.xt3_3.vgnd)=0.3
.option klu
.control
save all
dc temp 26 27 0.125
set wr_singlescale
set wr_vecnames
wrdata wake_deep.txt all
.endc
.end
