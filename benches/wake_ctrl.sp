* wake_ctrl: sleep entry of the controllers alone, for their asleep state
* typed out by benches/gen_wake.py, edit the generator and not this file

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* deep sleep
* pins from PWL sources through kit buffers, on the bench's own supply
VCLK_deep clk_src_deep 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0)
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
VSLEEP_deep sleep_src_deep 0 PWL(0.000n 0 25.100n 0 25.150n {vdd})
XBSLEEP_deep sleep_deep sleep_src_deep vbench 0 sg13g2_buf_1
VDEEP_deep deep_src_deep 0 PWL(0.000n {vdd})
XBDEEP_deep deep_deep deep_src_deep vbench 0 sg13g2_buf_1
VRST_N_deep rst_n_src_deep 0 PWL(0.000n 0 2.000n 0 2.050n {vdd})
XBRST_N_deep rst_n_deep rst_n_src_deep vbench 0 sg13g2_buf_1
XCTRL_deep clk_deep rst_n_deep sleep_deep deep_deep rdy_i_deep slp_i_deep light_n_i_deep park_i_deep vdd 0 vhr_ctrl
XBRDY_deep rdy_deep rdy_i_deep vdd 0 sg13g2_buf_1
XBSLP_deep slp_deep slp_i_deep vdd 0 sg13g2_buf_4
XBLIGHT_deep light_n_deep light_n_i_deep vdd 0 sg13g2_buf_4
XBPARK_deep park_deep park_i_deep vdd 0 sg13g2_buf_4

* light sleep
* pins from PWL sources through kit buffers, on the bench's own supply
VCLK_light clk_src_light 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0)
XBCLK_light clk_light clk_src_light vbench 0 sg13g2_buf_4
VA0_light a0_src_light 0 PWL(0.000n 0)
XBA0_light a0_light a0_src_light vbench 0 sg13g2_buf_1
VA1_light a1_src_light 0 PWL(0.000n 0)
XBA1_light a1_light a1_src_light vbench 0 sg13g2_buf_1
VA2_light a2_src_light 0 PWL(0.000n 0)
XBA2_light a2_light a2_src_light vbench 0 sg13g2_buf_1
VA3_light a3_src_light 0 PWL(0.000n 0)
XBA3_light a3_light a3_src_light vbench 0 sg13g2_buf_1
VRE_light re_src_light 0 PWL(0.000n 0)
XBRE_light re_light re_src_light vbench 0 sg13g2_buf_1
VWE_light we_src_light 0 PWL(0.000n 0)
XBWE_light we_light we_src_light vbench 0 sg13g2_buf_1
VD0_light d0_src_light 0 PWL(0.000n 0)
XBD0_light d0_light d0_src_light vbench 0 sg13g2_buf_1
VD1_light d1_src_light 0 PWL(0.000n 0)
XBD1_light d1_light d1_src_light vbench 0 sg13g2_buf_1
VD2_light d2_src_light 0 PWL(0.000n 0)
XBD2_light d2_light d2_src_light vbench 0 sg13g2_buf_1
VD3_light d3_src_light 0 PWL(0.000n 0)
XBD3_light d3_light d3_src_light vbench 0 sg13g2_buf_1
VD4_light d4_src_light 0 PWL(0.000n 0)
XBD4_light d4_light d4_src_light vbench 0 sg13g2_buf_1
VD5_light d5_src_light 0 PWL(0.000n 0)
XBD5_light d5_light d5_src_light vbench 0 sg13g2_buf_1
VD6_light d6_src_light 0 PWL(0.000n 0)
XBD6_light d6_light d6_src_light vbench 0 sg13g2_buf_1
VD7_light d7_src_light 0 PWL(0.000n 0)
XBD7_light d7_light d7_src_light vbench 0 sg13g2_buf_1
VD8_light d8_src_light 0 PWL(0.000n 0)
XBD8_light d8_light d8_src_light vbench 0 sg13g2_buf_1
VD9_light d9_src_light 0 PWL(0.000n 0)
XBD9_light d9_light d9_src_light vbench 0 sg13g2_buf_1
VD10_light d10_src_light 0 PWL(0.000n 0)
XBD10_light d10_light d10_src_light vbench 0 sg13g2_buf_1
VD11_light d11_src_light 0 PWL(0.000n 0)
XBD11_light d11_light d11_src_light vbench 0 sg13g2_buf_1
VD12_light d12_src_light 0 PWL(0.000n 0)
XBD12_light d12_light d12_src_light vbench 0 sg13g2_buf_1
VD13_light d13_src_light 0 PWL(0.000n 0)
XBD13_light d13_light d13_src_light vbench 0 sg13g2_buf_1
VD14_light d14_src_light 0 PWL(0.000n 0)
XBD14_light d14_light d14_src_light vbench 0 sg13g2_buf_1
VD15_light d15_src_light 0 PWL(0.000n 0)
XBD15_light d15_light d15_src_light vbench 0 sg13g2_buf_1
VSLEEP_light sleep_src_light 0 PWL(0.000n 0 25.100n 0 25.150n {vdd})
XBSLEEP_light sleep_light sleep_src_light vbench 0 sg13g2_buf_1
VDEEP_light deep_src_light 0 PWL(0.000n 0)
XBDEEP_light deep_light deep_src_light vbench 0 sg13g2_buf_1
VRST_N_light rst_n_src_light 0 PWL(0.000n 0 2.000n 0 2.050n {vdd})
XBRST_N_light rst_n_light rst_n_src_light vbench 0 sg13g2_buf_1
XCTRL_light clk_light rst_n_light sleep_light deep_light rdy_i_light slp_i_light light_n_i_light park_i_light vdd 0 vhr_ctrl
XBRDY_light rdy_light rdy_i_light vdd 0 sg13g2_buf_1
XBSLP_light slp_light slp_i_light vdd 0 sg13g2_buf_4
XBLIGHT_light light_n_light light_n_i_light vdd 0 sg13g2_buf_4
XBPARK_light park_light park_i_light vdd 0 sg13g2_buf_4

.option method=gear reltol=1e-4 klu
.control
* only the last nanosecond is kept: the state at its end is what the wake bench needs
tran 0.1n 70.0n 69.0n 0.5n
set wr_singlescale
set wr_vecnames
wrdata wake_ctrl.txt all
.endc
.end
