* wake_entry: the light-sleep macro enters sleep, for its periphery's asleep state
* typed out by benches/gen_wake.py, edit the generator and not this file

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp
.include macro/vhr_sram16x16.sp

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* light sleep
* pins from PWL sources through kit buffers, on the bench's own supply
VCLK_light clk_src_light 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0)
XBCLK_light clk_light clk_src_light vbench 0 sg13g2_buf_4
VA0_light a0_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 35.100n {vdd} 35.150n 0)
XBA0_light a0_light a0_src_light vbench 0 sg13g2_buf_1
VA1_light a1_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBA1_light a1_light a1_src_light vbench 0 sg13g2_buf_1
VA2_light a2_src_light 0 PWL(0.000n 0)
XBA2_light a2_light a2_src_light vbench 0 sg13g2_buf_1
VA3_light a3_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBA3_light a3_light a3_src_light vbench 0 sg13g2_buf_1
VRE_light re_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 35.100n {vdd} 35.150n 0)
XBRE_light re_light re_src_light vbench 0 sg13g2_buf_1
VWE_light we_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBWE_light we_light we_src_light vbench 0 sg13g2_buf_1
VD0_light d0_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD0_light d0_light d0_src_light vbench 0 sg13g2_buf_1
VD1_light d1_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD1_light d1_light d1_src_light vbench 0 sg13g2_buf_1
VD2_light d2_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD2_light d2_light d2_src_light vbench 0 sg13g2_buf_1
VD3_light d3_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD3_light d3_light d3_src_light vbench 0 sg13g2_buf_1
VD4_light d4_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD4_light d4_light d4_src_light vbench 0 sg13g2_buf_1
VD5_light d5_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD5_light d5_light d5_src_light vbench 0 sg13g2_buf_1
VD6_light d6_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD6_light d6_light d6_src_light vbench 0 sg13g2_buf_1
VD7_light d7_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD7_light d7_light d7_src_light vbench 0 sg13g2_buf_1
VD8_light d8_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD8_light d8_light d8_src_light vbench 0 sg13g2_buf_1
VD9_light d9_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD9_light d9_light d9_src_light vbench 0 sg13g2_buf_1
VD10_light d10_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD10_light d10_light d10_src_light vbench 0 sg13g2_buf_1
VD11_light d11_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD11_light d11_light d11_src_light vbench 0 sg13g2_buf_1
VD12_light d12_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD12_light d12_light d12_src_light vbench 0 sg13g2_buf_1
VD13_light d13_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD13_light d13_light d13_src_light vbench 0 sg13g2_buf_1
VD14_light d14_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD14_light d14_light d14_src_light vbench 0 sg13g2_buf_1
VD15_light d15_src_light 0 PWL(0.000n 0 20.100n 0 20.150n {vdd} 25.100n {vdd} 25.150n 0)
XBD15_light d15_light d15_src_light vbench 0 sg13g2_buf_1
VSLEEP_light sleep_src_light 0 PWL(0.000n 0 35.100n 0 35.150n {vdd})
XBSLEEP_light sleep_light sleep_src_light vbench 0 sg13g2_buf_1
VDEEP_light deep_src_light 0 PWL(0.000n 0)
XBDEEP_light deep_light deep_src_light vbench 0 sg13g2_buf_1
VRST_N_light rst_n_src_light 0 PWL(0.000n 0 2.000n 0 2.050n {vdd})
XBRST_N_light rst_n_light rst_n_src_light vbench 0 sg13g2_buf_1
Xlight clk_light a0_light a1_light a2_light a3_light re_light we_light d0_light d1_light d2_light d3_light d4_light d5_light d6_light d7_light d8_light d9_light d10_light d11_light d12_light d13_light d14_light d15_light sleep_light deep_light rst_n_light q0_light q1_light q2_light q3_light q4_light q5_light q6_light q7_light q8_light q9_light q10_light q11_light q12_light q13_light q14_light q15_light rdy_light vdd 0 vhr_sram16x16

* each output loaded by its next stage
XLq0_light q0_load_light q0_light vbench 0 sg13g2_inv_1
Cq0_light q0_light 0 10f
XLq1_light q1_load_light q1_light vbench 0 sg13g2_inv_1
Cq1_light q1_light 0 10f
XLq2_light q2_load_light q2_light vbench 0 sg13g2_inv_1
Cq2_light q2_light 0 10f
XLq3_light q3_load_light q3_light vbench 0 sg13g2_inv_1
Cq3_light q3_light 0 10f
XLq4_light q4_load_light q4_light vbench 0 sg13g2_inv_1
Cq4_light q4_light 0 10f
XLq5_light q5_load_light q5_light vbench 0 sg13g2_inv_1
Cq5_light q5_light 0 10f
XLq6_light q6_load_light q6_light vbench 0 sg13g2_inv_1
Cq6_light q6_light 0 10f
XLq7_light q7_load_light q7_light vbench 0 sg13g2_inv_1
Cq7_light q7_light 0 10f
XLq8_light q8_load_light q8_light vbench 0 sg13g2_inv_1
Cq8_light q8_light 0 10f
XLq9_light q9_load_light q9_light vbench 0 sg13g2_inv_1
Cq9_light q9_light 0 10f
XLq10_light q10_load_light q10_light vbench 0 sg13g2_inv_1
Cq10_light q10_light 0 10f
XLq11_light q11_load_light q11_light vbench 0 sg13g2_inv_1
Cq11_light q11_light 0 10f
XLq12_light q12_load_light q12_light vbench 0 sg13g2_inv_1
Cq12_light q12_light 0 10f
XLq13_light q13_load_light q13_light vbench 0 sg13g2_inv_1
Cq13_light q13_light 0 10f
XLq14_light q14_load_light q14_light vbench 0 sg13g2_inv_1
Cq14_light q14_light 0 10f
XLq15_light q15_load_light q15_light vbench 0 sg13g2_inv_1
Cq15_light q15_light 0 10f
XLrdy_light rdy_load_light rdy_light vbench 0 sg13g2_inv_1
Crdy_light rdy_light 0 10f
.ic v(xlight.xcore.xarray.xt0_0.xc0_0_q)=0 v(xlight.xcore.xarray.xt0_0.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt0_0.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc0_1_qb)=0 v(xlight.xcore.xarray.xt0_0.xc0_2_q)=0 v(xlight.xcore.xarray.xt0_0.xc0_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_0.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc0_3_qb)=0 v(xlight.xcore.xarray.xt0_0.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc1_0_qb)=0 v(xlight.xcore.xarray.xt0_0.xc1_1_q)=0 v(xlight.xcore.xarray.xt0_0.xc1_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_0.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc1_2_qb)=0 v(xlight.xcore.xarray.xt0_0.xc1_3_q)=0 v(xlight.xcore.xarray.xt0_0.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt0_0.xc2_0_q)=0 v(xlight.xcore.xarray.xt0_0.xc2_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_0.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc2_1_qb)=0 v(xlight.xcore.xarray.xt0_0.xc2_2_q)=0 v(xlight.xcore.xarray.xt0_0.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt0_0.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc2_3_qb)=0
.ic v(xlight.xcore.xarray.xt0_0.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc3_0_qb)=0 v(xlight.xcore.xarray.xt0_0.xc3_1_q)=0 v(xlight.xcore.xarray.xt0_0.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt0_0.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt0_0.xc3_2_qb)=0
.ic v(xlight.xcore.xarray.xt0_0.xc3_3_q)=0 v(xlight.xcore.xarray.xt0_0.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt0_1.xc0_0_q)=0 v(xlight.xcore.xarray.xt0_1.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt0_1.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc0_1_qb)=0
.ic v(xlight.xcore.xarray.xt0_1.xc0_2_q)=0 v(xlight.xcore.xarray.xt0_1.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt0_1.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc0_3_qb)=0 v(xlight.xcore.xarray.xt0_1.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc1_0_qb)=0
.ic v(xlight.xcore.xarray.xt0_1.xc1_1_q)=0 v(xlight.xcore.xarray.xt0_1.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt0_1.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc1_2_qb)=0 v(xlight.xcore.xarray.xt0_1.xc1_3_q)=0 v(xlight.xcore.xarray.xt0_1.xc1_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_1.xc2_0_q)=0 v(xlight.xcore.xarray.xt0_1.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt0_1.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc2_1_qb)=0 v(xlight.xcore.xarray.xt0_1.xc2_2_q)=0 v(xlight.xcore.xarray.xt0_1.xc2_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_1.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc2_3_qb)=0 v(xlight.xcore.xarray.xt0_1.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc3_0_qb)=0 v(xlight.xcore.xarray.xt0_1.xc3_1_q)=0 v(xlight.xcore.xarray.xt0_1.xc3_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_1.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt0_1.xc3_2_qb)=0 v(xlight.xcore.xarray.xt0_1.xc3_3_q)=0 v(xlight.xcore.xarray.xt0_1.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt0_2.xc0_0_q)=0 v(xlight.xcore.xarray.xt0_2.xc0_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_2.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc0_1_qb)=0 v(xlight.xcore.xarray.xt0_2.xc0_2_q)=0 v(xlight.xcore.xarray.xt0_2.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt0_2.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc0_3_qb)=0
.ic v(xlight.xcore.xarray.xt0_2.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc1_0_qb)=0 v(xlight.xcore.xarray.xt0_2.xc1_1_q)=0 v(xlight.xcore.xarray.xt0_2.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt0_2.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc1_2_qb)=0
.ic v(xlight.xcore.xarray.xt0_2.xc1_3_q)=0 v(xlight.xcore.xarray.xt0_2.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt0_2.xc2_0_q)=0 v(xlight.xcore.xarray.xt0_2.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt0_2.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc2_1_qb)=0
.ic v(xlight.xcore.xarray.xt0_2.xc2_2_q)=0 v(xlight.xcore.xarray.xt0_2.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt0_2.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc2_3_qb)=0 v(xlight.xcore.xarray.xt0_2.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc3_0_qb)=0
.ic v(xlight.xcore.xarray.xt0_2.xc3_1_q)=0 v(xlight.xcore.xarray.xt0_2.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt0_2.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt0_2.xc3_2_qb)=0 v(xlight.xcore.xarray.xt0_2.xc3_3_q)=0 v(xlight.xcore.xarray.xt0_2.xc3_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_3.xc0_0_q)=0 v(xlight.xcore.xarray.xt0_3.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt0_3.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc0_1_qb)=0 v(xlight.xcore.xarray.xt0_3.xc0_2_q)=0 v(xlight.xcore.xarray.xt0_3.xc0_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_3.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc0_3_qb)=0 v(xlight.xcore.xarray.xt0_3.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc1_0_qb)=0 v(xlight.xcore.xarray.xt0_3.xc1_1_q)=0 v(xlight.xcore.xarray.xt0_3.xc1_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_3.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc1_2_qb)=0 v(xlight.xcore.xarray.xt0_3.xc1_3_q)=0 v(xlight.xcore.xarray.xt0_3.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt0_3.xc2_0_q)=0 v(xlight.xcore.xarray.xt0_3.xc2_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt0_3.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc2_1_qb)=0 v(xlight.xcore.xarray.xt0_3.xc2_2_q)=0 v(xlight.xcore.xarray.xt0_3.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt0_3.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc2_3_qb)=0
.ic v(xlight.xcore.xarray.xt0_3.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc3_0_qb)=0 v(xlight.xcore.xarray.xt0_3.xc3_1_q)=0 v(xlight.xcore.xarray.xt0_3.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt0_3.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt0_3.xc3_2_qb)=0
.ic v(xlight.xcore.xarray.xt0_3.xc3_3_q)=0 v(xlight.xcore.xarray.xt0_3.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt1_0.xc0_0_q)=0 v(xlight.xcore.xarray.xt1_0.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt1_0.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc0_1_qb)=0
.ic v(xlight.xcore.xarray.xt1_0.xc0_2_q)=0 v(xlight.xcore.xarray.xt1_0.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt1_0.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc0_3_qb)=0 v(xlight.xcore.xarray.xt1_0.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc1_0_qb)=0
.ic v(xlight.xcore.xarray.xt1_0.xc1_1_q)=0 v(xlight.xcore.xarray.xt1_0.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt1_0.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc1_2_qb)=0 v(xlight.xcore.xarray.xt1_0.xc1_3_q)=0 v(xlight.xcore.xarray.xt1_0.xc1_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_0.xc2_0_q)=0 v(xlight.xcore.xarray.xt1_0.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt1_0.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc2_1_qb)=0 v(xlight.xcore.xarray.xt1_0.xc2_2_q)=0 v(xlight.xcore.xarray.xt1_0.xc2_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_0.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc2_3_qb)=0 v(xlight.xcore.xarray.xt1_0.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc3_0_qb)=0 v(xlight.xcore.xarray.xt1_0.xc3_1_q)=0 v(xlight.xcore.xarray.xt1_0.xc3_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_0.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt1_0.xc3_2_qb)=0 v(xlight.xcore.xarray.xt1_0.xc3_3_q)=0 v(xlight.xcore.xarray.xt1_0.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt1_1.xc0_0_q)=0 v(xlight.xcore.xarray.xt1_1.xc0_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_1.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc0_1_qb)=0 v(xlight.xcore.xarray.xt1_1.xc0_2_q)=0 v(xlight.xcore.xarray.xt1_1.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt1_1.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc0_3_qb)=0
.ic v(xlight.xcore.xarray.xt1_1.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc1_0_qb)=0 v(xlight.xcore.xarray.xt1_1.xc1_1_q)=0 v(xlight.xcore.xarray.xt1_1.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt1_1.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc1_2_qb)=0
.ic v(xlight.xcore.xarray.xt1_1.xc1_3_q)=0 v(xlight.xcore.xarray.xt1_1.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt1_1.xc2_0_q)=0 v(xlight.xcore.xarray.xt1_1.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt1_1.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc2_1_qb)=0
.ic v(xlight.xcore.xarray.xt1_1.xc2_2_q)=0 v(xlight.xcore.xarray.xt1_1.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt1_1.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc2_3_qb)=0 v(xlight.xcore.xarray.xt1_1.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc3_0_qb)=0
.ic v(xlight.xcore.xarray.xt1_1.xc3_1_q)=0 v(xlight.xcore.xarray.xt1_1.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt1_1.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt1_1.xc3_2_qb)=0 v(xlight.xcore.xarray.xt1_1.xc3_3_q)=0 v(xlight.xcore.xarray.xt1_1.xc3_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_2.xc0_0_q)=0 v(xlight.xcore.xarray.xt1_2.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt1_2.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc0_1_qb)=0 v(xlight.xcore.xarray.xt1_2.xc0_2_q)=0 v(xlight.xcore.xarray.xt1_2.xc0_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_2.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc0_3_qb)=0 v(xlight.xcore.xarray.xt1_2.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc1_0_qb)=0 v(xlight.xcore.xarray.xt1_2.xc1_1_q)=0 v(xlight.xcore.xarray.xt1_2.xc1_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_2.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc1_2_qb)=0 v(xlight.xcore.xarray.xt1_2.xc1_3_q)=0 v(xlight.xcore.xarray.xt1_2.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt1_2.xc2_0_q)=0 v(xlight.xcore.xarray.xt1_2.xc2_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_2.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc2_1_qb)=0 v(xlight.xcore.xarray.xt1_2.xc2_2_q)=0 v(xlight.xcore.xarray.xt1_2.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt1_2.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc2_3_qb)=0
.ic v(xlight.xcore.xarray.xt1_2.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc3_0_qb)=0 v(xlight.xcore.xarray.xt1_2.xc3_1_q)=0 v(xlight.xcore.xarray.xt1_2.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt1_2.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt1_2.xc3_2_qb)=0
.ic v(xlight.xcore.xarray.xt1_2.xc3_3_q)=0 v(xlight.xcore.xarray.xt1_2.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt1_3.xc0_0_q)=0 v(xlight.xcore.xarray.xt1_3.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt1_3.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc0_1_qb)=0
.ic v(xlight.xcore.xarray.xt1_3.xc0_2_q)=0 v(xlight.xcore.xarray.xt1_3.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt1_3.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc0_3_qb)=0 v(xlight.xcore.xarray.xt1_3.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc1_0_qb)=0
.ic v(xlight.xcore.xarray.xt1_3.xc1_1_q)=0 v(xlight.xcore.xarray.xt1_3.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt1_3.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc1_2_qb)=0 v(xlight.xcore.xarray.xt1_3.xc1_3_q)=0 v(xlight.xcore.xarray.xt1_3.xc1_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_3.xc2_0_q)=0 v(xlight.xcore.xarray.xt1_3.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt1_3.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc2_1_qb)=0 v(xlight.xcore.xarray.xt1_3.xc2_2_q)=0 v(xlight.xcore.xarray.xt1_3.xc2_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_3.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc2_3_qb)=0 v(xlight.xcore.xarray.xt1_3.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc3_0_qb)=0 v(xlight.xcore.xarray.xt1_3.xc3_1_q)=0 v(xlight.xcore.xarray.xt1_3.xc3_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt1_3.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt1_3.xc3_2_qb)=0 v(xlight.xcore.xarray.xt1_3.xc3_3_q)=0 v(xlight.xcore.xarray.xt1_3.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt2_0.xc0_0_q)=0 v(xlight.xcore.xarray.xt2_0.xc0_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_0.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc0_1_qb)=0 v(xlight.xcore.xarray.xt2_0.xc0_2_q)=0 v(xlight.xcore.xarray.xt2_0.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt2_0.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc0_3_qb)=0
.ic v(xlight.xcore.xarray.xt2_0.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc1_0_qb)=0 v(xlight.xcore.xarray.xt2_0.xc1_1_q)=0 v(xlight.xcore.xarray.xt2_0.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt2_0.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc1_2_qb)=0
.ic v(xlight.xcore.xarray.xt2_0.xc1_3_q)=0 v(xlight.xcore.xarray.xt2_0.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt2_0.xc2_0_q)=0 v(xlight.xcore.xarray.xt2_0.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt2_0.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc2_1_qb)=0
.ic v(xlight.xcore.xarray.xt2_0.xc2_2_q)=0 v(xlight.xcore.xarray.xt2_0.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt2_0.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc2_3_qb)=0 v(xlight.xcore.xarray.xt2_0.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc3_0_qb)=0
.ic v(xlight.xcore.xarray.xt2_0.xc3_1_q)=0 v(xlight.xcore.xarray.xt2_0.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt2_0.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt2_0.xc3_2_qb)=0 v(xlight.xcore.xarray.xt2_0.xc3_3_q)=0 v(xlight.xcore.xarray.xt2_0.xc3_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_1.xc0_0_q)=0 v(xlight.xcore.xarray.xt2_1.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt2_1.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc0_1_qb)=0 v(xlight.xcore.xarray.xt2_1.xc0_2_q)=0 v(xlight.xcore.xarray.xt2_1.xc0_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_1.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc0_3_qb)=0 v(xlight.xcore.xarray.xt2_1.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc1_0_qb)=0 v(xlight.xcore.xarray.xt2_1.xc1_1_q)=0 v(xlight.xcore.xarray.xt2_1.xc1_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_1.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc1_2_qb)=0 v(xlight.xcore.xarray.xt2_1.xc1_3_q)=0 v(xlight.xcore.xarray.xt2_1.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt2_1.xc2_0_q)=0 v(xlight.xcore.xarray.xt2_1.xc2_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_1.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc2_1_qb)=0 v(xlight.xcore.xarray.xt2_1.xc2_2_q)=0 v(xlight.xcore.xarray.xt2_1.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt2_1.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc2_3_qb)=0
.ic v(xlight.xcore.xarray.xt2_1.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc3_0_qb)=0 v(xlight.xcore.xarray.xt2_1.xc3_1_q)=0 v(xlight.xcore.xarray.xt2_1.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt2_1.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt2_1.xc3_2_qb)=0
.ic v(xlight.xcore.xarray.xt2_1.xc3_3_q)=0 v(xlight.xcore.xarray.xt2_1.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt2_2.xc0_0_q)=0 v(xlight.xcore.xarray.xt2_2.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt2_2.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc0_1_qb)=0
.ic v(xlight.xcore.xarray.xt2_2.xc0_2_q)=0 v(xlight.xcore.xarray.xt2_2.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt2_2.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc0_3_qb)=0 v(xlight.xcore.xarray.xt2_2.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc1_0_qb)=0
.ic v(xlight.xcore.xarray.xt2_2.xc1_1_q)=0 v(xlight.xcore.xarray.xt2_2.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt2_2.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc1_2_qb)=0 v(xlight.xcore.xarray.xt2_2.xc1_3_q)=0 v(xlight.xcore.xarray.xt2_2.xc1_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_2.xc2_0_q)=0 v(xlight.xcore.xarray.xt2_2.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt2_2.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc2_1_qb)=0 v(xlight.xcore.xarray.xt2_2.xc2_2_q)=0 v(xlight.xcore.xarray.xt2_2.xc2_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_2.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc2_3_qb)=0 v(xlight.xcore.xarray.xt2_2.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc3_0_qb)=0 v(xlight.xcore.xarray.xt2_2.xc3_1_q)=0 v(xlight.xcore.xarray.xt2_2.xc3_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_2.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt2_2.xc3_2_qb)=0 v(xlight.xcore.xarray.xt2_2.xc3_3_q)=0 v(xlight.xcore.xarray.xt2_2.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt2_3.xc0_0_q)=0 v(xlight.xcore.xarray.xt2_3.xc0_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt2_3.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc0_1_qb)=0 v(xlight.xcore.xarray.xt2_3.xc0_2_q)=0 v(xlight.xcore.xarray.xt2_3.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt2_3.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc0_3_qb)=0
.ic v(xlight.xcore.xarray.xt2_3.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc1_0_qb)=0 v(xlight.xcore.xarray.xt2_3.xc1_1_q)=0 v(xlight.xcore.xarray.xt2_3.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt2_3.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc1_2_qb)=0
.ic v(xlight.xcore.xarray.xt2_3.xc1_3_q)=0 v(xlight.xcore.xarray.xt2_3.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt2_3.xc2_0_q)=0 v(xlight.xcore.xarray.xt2_3.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt2_3.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc2_1_qb)=0
.ic v(xlight.xcore.xarray.xt2_3.xc2_2_q)=0 v(xlight.xcore.xarray.xt2_3.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt2_3.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc2_3_qb)=0 v(xlight.xcore.xarray.xt2_3.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc3_0_qb)=0
.ic v(xlight.xcore.xarray.xt2_3.xc3_1_q)=0 v(xlight.xcore.xarray.xt2_3.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt2_3.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt2_3.xc3_2_qb)=0 v(xlight.xcore.xarray.xt2_3.xc3_3_q)=0 v(xlight.xcore.xarray.xt2_3.xc3_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_0.xc0_0_q)=0 v(xlight.xcore.xarray.xt3_0.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt3_0.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc0_1_qb)=0 v(xlight.xcore.xarray.xt3_0.xc0_2_q)=0 v(xlight.xcore.xarray.xt3_0.xc0_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_0.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc0_3_qb)=0 v(xlight.xcore.xarray.xt3_0.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc1_0_qb)=0 v(xlight.xcore.xarray.xt3_0.xc1_1_q)=0 v(xlight.xcore.xarray.xt3_0.xc1_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_0.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc1_2_qb)=0 v(xlight.xcore.xarray.xt3_0.xc1_3_q)=0 v(xlight.xcore.xarray.xt3_0.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt3_0.xc2_0_q)=0 v(xlight.xcore.xarray.xt3_0.xc2_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_0.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc2_1_qb)=0 v(xlight.xcore.xarray.xt3_0.xc2_2_q)=0 v(xlight.xcore.xarray.xt3_0.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt3_0.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc2_3_qb)=0
.ic v(xlight.xcore.xarray.xt3_0.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc3_0_qb)=0 v(xlight.xcore.xarray.xt3_0.xc3_1_q)=0 v(xlight.xcore.xarray.xt3_0.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt3_0.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt3_0.xc3_2_qb)=0
.ic v(xlight.xcore.xarray.xt3_0.xc3_3_q)=0 v(xlight.xcore.xarray.xt3_0.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt3_1.xc0_0_q)=0 v(xlight.xcore.xarray.xt3_1.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt3_1.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc0_1_qb)=0
.ic v(xlight.xcore.xarray.xt3_1.xc0_2_q)=0 v(xlight.xcore.xarray.xt3_1.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt3_1.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc0_3_qb)=0 v(xlight.xcore.xarray.xt3_1.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc1_0_qb)=0
.ic v(xlight.xcore.xarray.xt3_1.xc1_1_q)=0 v(xlight.xcore.xarray.xt3_1.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt3_1.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc1_2_qb)=0 v(xlight.xcore.xarray.xt3_1.xc1_3_q)=0 v(xlight.xcore.xarray.xt3_1.xc1_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_1.xc2_0_q)=0 v(xlight.xcore.xarray.xt3_1.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt3_1.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc2_1_qb)=0 v(xlight.xcore.xarray.xt3_1.xc2_2_q)=0 v(xlight.xcore.xarray.xt3_1.xc2_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_1.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc2_3_qb)=0 v(xlight.xcore.xarray.xt3_1.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc3_0_qb)=0 v(xlight.xcore.xarray.xt3_1.xc3_1_q)=0 v(xlight.xcore.xarray.xt3_1.xc3_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_1.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt3_1.xc3_2_qb)=0 v(xlight.xcore.xarray.xt3_1.xc3_3_q)=0 v(xlight.xcore.xarray.xt3_1.xc3_3_qb)={vdd} v(xlight.xcore.xarray.xt3_2.xc0_0_q)=0 v(xlight.xcore.xarray.xt3_2.xc0_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_2.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc0_1_qb)=0 v(xlight.xcore.xarray.xt3_2.xc0_2_q)=0 v(xlight.xcore.xarray.xt3_2.xc0_2_qb)={vdd} v(xlight.xcore.xarray.xt3_2.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc0_3_qb)=0
.ic v(xlight.xcore.xarray.xt3_2.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc1_0_qb)=0 v(xlight.xcore.xarray.xt3_2.xc1_1_q)=0 v(xlight.xcore.xarray.xt3_2.xc1_1_qb)={vdd} v(xlight.xcore.xarray.xt3_2.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc1_2_qb)=0
.ic v(xlight.xcore.xarray.xt3_2.xc1_3_q)=0 v(xlight.xcore.xarray.xt3_2.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt3_2.xc2_0_q)=0 v(xlight.xcore.xarray.xt3_2.xc2_0_qb)={vdd} v(xlight.xcore.xarray.xt3_2.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc2_1_qb)=0
.ic v(xlight.xcore.xarray.xt3_2.xc2_2_q)=0 v(xlight.xcore.xarray.xt3_2.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt3_2.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc2_3_qb)=0 v(xlight.xcore.xarray.xt3_2.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc3_0_qb)=0
.ic v(xlight.xcore.xarray.xt3_2.xc3_1_q)=0 v(xlight.xcore.xarray.xt3_2.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt3_2.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt3_2.xc3_2_qb)=0 v(xlight.xcore.xarray.xt3_2.xc3_3_q)=0 v(xlight.xcore.xarray.xt3_2.xc3_3_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_3.xc0_0_q)=0 v(xlight.xcore.xarray.xt3_3.xc0_0_qb)={vdd} v(xlight.xcore.xarray.xt3_3.xc0_1_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc0_1_qb)=0 v(xlight.xcore.xarray.xt3_3.xc0_2_q)=0 v(xlight.xcore.xarray.xt3_3.xc0_2_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_3.xc0_3_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc0_3_qb)=0 v(xlight.xcore.xarray.xt3_3.xc1_0_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc1_0_qb)=0 v(xlight.xcore.xarray.xt3_3.xc1_1_q)=0 v(xlight.xcore.xarray.xt3_3.xc1_1_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_3.xc1_2_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc1_2_qb)=0 v(xlight.xcore.xarray.xt3_3.xc1_3_q)=0 v(xlight.xcore.xarray.xt3_3.xc1_3_qb)={vdd} v(xlight.xcore.xarray.xt3_3.xc2_0_q)=0 v(xlight.xcore.xarray.xt3_3.xc2_0_qb)={vdd}
.ic v(xlight.xcore.xarray.xt3_3.xc2_1_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc2_1_qb)=0 v(xlight.xcore.xarray.xt3_3.xc2_2_q)=0 v(xlight.xcore.xarray.xt3_3.xc2_2_qb)={vdd} v(xlight.xcore.xarray.xt3_3.xc2_3_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc2_3_qb)=0
.ic v(xlight.xcore.xarray.xt3_3.xc3_0_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc3_0_qb)=0 v(xlight.xcore.xarray.xt3_3.xc3_1_q)=0 v(xlight.xcore.xarray.xt3_3.xc3_1_qb)={vdd} v(xlight.xcore.xarray.xt3_3.xc3_2_q)={vdd} v(xlight.xcore.xarray.xt3_3.xc3_2_qb)=0
.ic v(xlight.xcore.xarray.xt3_3.xc3_3_q)=0 v(xlight.xcore.xarray.xt3_3.xc3_3_qb)={vdd}
.ic v(xlight.xcore.vddp)={vdd} v(xlight.xcore.light_n_i)={vdd} v(xlight.xcore.light_n)={vdd} v(xlight.xcore.xaon.dsb)={vdd} v(xlight.xcore.xaon.isob)={vdd} v(xlight.xcore.xaon.rdn)={vdd} v(xlight.xcore.xaon.slpn)={vdd} v(xlight.xcore.xaon.parkn)={vdd}

* Newton to reltol 1e-4; the step's truncation bound, reltol times trtol, at 2e-3
.option method=gear reltol=1e-4 trtol=20 klu
* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,
* so the run starts from the cells' initial states under reset, every other node at 0 V
.control
* every node is kept, for the last nanosecond only: the state at its end is where the wake bench starts
tran 0.1n 60.0n 59.0n 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata wake_entry.txt all
.endc
.end
