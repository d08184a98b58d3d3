* wake_probe: a release from settled deep sleep, for the time from release to ISO falling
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
VSLEEP_deep sleep_src_deep 0 PWL(0.000n {vdd} 1.000n {vdd} 1.050n 0)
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

* the deep macro's operating point; wake_run.py writes it
.include wake_deep_state.sp
* Newton to reltol 1e-4; the step's truncation bound, reltol times trtol, at 2e-3
.option method=gear reltol=1e-4 trtol=20 klu
.save v(vdd) v(xdeep.xcore.iso) v(xdeep.xcore.vddp) v(sleep_deep)
.control
tran 0.1n 16.0n 0 0.2n
let half = v(vdd)[0] / 2
meas tran t_iso when v(xdeep.xcore.iso)=$&half fall=1
let t_release_iso_probe_ns = 1e9 * t_iso - 1.025
echo "t_release_iso_probe_ns = $&t_release_iso_probe_ns"
.endc
.end
