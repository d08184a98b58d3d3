* wake: release from settled deep and light sleep, first valid read, then every word
* typed out by benches/gen_wake.py, edit the generator and not this file

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp
.include macro/vhr_sram16x16.sp

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* deep sleep
* pins from PWL sources through kit buffers, on the bench's own supply
VCLK_deep clk_src_deep 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0 59.975n 0 60.025n {vdd} 64.975n {vdd} 65.025n 0 69.975n 0 70.025n {vdd} 74.975n {vdd} 75.025n 0 79.975n 0 80.025n {vdd} 84.975n {vdd} 85.025n 0 89.975n 0 90.025n {vdd} 94.975n {vdd} 95.025n 0 99.975n 0 100.025n {vdd} 104.975n {vdd} 105.025n 0 109.975n 0 110.025n {vdd} 114.975n {vdd} 115.025n 0 119.975n 0 120.025n {vdd} 124.975n {vdd} 125.025n 0 129.975n 0 130.025n {vdd} 134.975n {vdd} 135.025n 0 139.975n 0 140.025n {vdd} 144.975n {vdd} 145.025n 0 149.975n 0 150.025n {vdd} 154.975n {vdd} 155.025n 0 159.975n 0 160.025n {vdd} 164.975n {vdd} 165.025n 0 169.975n 0 170.025n {vdd} 174.975n {vdd} 175.025n 0 179.975n 0 180.025n {vdd} 184.975n {vdd} 185.025n 0 189.975n 0 190.025n {vdd} 194.975n {vdd} 195.025n 0 199.975n 0 200.025n {vdd} 204.975n {vdd} 205.025n 0 209.975n 0 210.025n {vdd} 214.975n {vdd} 215.025n 0 219.975n 0 220.025n {vdd} 224.975n {vdd} 225.025n 0)
XBCLK_deep clk_deep clk_src_deep vbench 0 sg13g2_buf_4
VA0_deep a0_src_deep 0 PWL(0.000n 0 60.100n 0 60.150n {vdd} 70.100n {vdd} 70.150n 0 80.100n 0 80.150n {vdd} 90.100n {vdd} 90.150n 0 100.100n 0 100.150n {vdd} 110.100n {vdd} 110.150n 0 120.100n 0 120.150n {vdd} 130.100n {vdd} 130.150n 0 140.100n 0 140.150n {vdd} 150.100n {vdd} 150.150n 0 160.100n 0 160.150n {vdd} 170.100n {vdd} 170.150n 0 180.100n 0 180.150n {vdd} 190.100n {vdd} 190.150n 0 200.100n 0 200.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA0_deep a0_deep a0_src_deep vbench 0 sg13g2_buf_1
VA1_deep a1_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 80.100n {vdd} 80.150n 0 85.100n 0 85.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 120.100n {vdd} 120.150n 0 125.100n 0 125.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 160.100n {vdd} 160.150n 0 165.100n 0 165.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 195.100n 0 195.150n {vdd} 200.100n {vdd} 200.150n 0 205.100n 0 205.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA1_deep a1_deep a1_src_deep vbench 0 sg13g2_buf_1
VA2_deep a2_src_deep 0 PWL(0.000n 0 90.100n 0 90.150n {vdd} 130.100n {vdd} 130.150n 0 170.100n 0 170.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA2_deep a2_deep a2_src_deep vbench 0 sg13g2_buf_1
VA3_deep a3_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 140.100n {vdd} 140.150n 0 145.100n 0 145.150n {vdd} 150.100n {vdd} 150.150n 0 155.100n 0 155.150n {vdd} 160.100n {vdd} 160.150n 0 165.100n 0 165.150n {vdd} 170.100n {vdd} 170.150n 0 175.100n 0 175.150n {vdd} 180.100n {vdd} 180.150n 0 185.100n 0 185.150n {vdd} 190.100n {vdd} 190.150n 0 195.100n 0 195.150n {vdd} 200.100n {vdd} 200.150n 0 205.100n 0 205.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA3_deep a3_deep a3_src_deep vbench 0 sg13g2_buf_1
VRE_deep re_src_deep 0 PWL(0.000n 0 10.100n 0 10.150n {vdd} 215.100n {vdd} 215.150n 0)
XBRE_deep re_deep re_src_deep vbench 0 sg13g2_buf_1
VWE_deep we_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBWE_deep we_deep we_src_deep vbench 0 sg13g2_buf_1
VD0_deep d0_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD0_deep d0_deep d0_src_deep vbench 0 sg13g2_buf_1
VD1_deep d1_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD1_deep d1_deep d1_src_deep vbench 0 sg13g2_buf_1
VD2_deep d2_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD2_deep d2_deep d2_src_deep vbench 0 sg13g2_buf_1
VD3_deep d3_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD3_deep d3_deep d3_src_deep vbench 0 sg13g2_buf_1
VD4_deep d4_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD4_deep d4_deep d4_src_deep vbench 0 sg13g2_buf_1
VD5_deep d5_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD5_deep d5_deep d5_src_deep vbench 0 sg13g2_buf_1
VD6_deep d6_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD6_deep d6_deep d6_src_deep vbench 0 sg13g2_buf_1
VD7_deep d7_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD7_deep d7_deep d7_src_deep vbench 0 sg13g2_buf_1
VD8_deep d8_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD8_deep d8_deep d8_src_deep vbench 0 sg13g2_buf_1
VD9_deep d9_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD9_deep d9_deep d9_src_deep vbench 0 sg13g2_buf_1
VD10_deep d10_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD10_deep d10_deep d10_src_deep vbench 0 sg13g2_buf_1
VD11_deep d11_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD11_deep d11_deep d11_src_deep vbench 0 sg13g2_buf_1
VD12_deep d12_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD12_deep d12_deep d12_src_deep vbench 0 sg13g2_buf_1
VD13_deep d13_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD13_deep d13_deep d13_src_deep vbench 0 sg13g2_buf_1
VD14_deep d14_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD14_deep d14_deep d14_src_deep vbench 0 sg13g2_buf_1
VD15_deep d15_src_deep 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD15_deep d15_deep d15_src_deep vbench 0 sg13g2_buf_1
VSLEEP_deep sleep_src_deep 0 PWL(0.000n {vdd} 10.100n {vdd} 10.150n 0)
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

* light sleep
* pins from PWL sources through kit buffers, on the bench's own supply
VCLK_light clk_src_light 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0 59.975n 0 60.025n {vdd} 64.975n {vdd} 65.025n 0 69.975n 0 70.025n {vdd} 74.975n {vdd} 75.025n 0 79.975n 0 80.025n {vdd} 84.975n {vdd} 85.025n 0 89.975n 0 90.025n {vdd} 94.975n {vdd} 95.025n 0 99.975n 0 100.025n {vdd} 104.975n {vdd} 105.025n 0 109.975n 0 110.025n {vdd} 114.975n {vdd} 115.025n 0 119.975n 0 120.025n {vdd} 124.975n {vdd} 125.025n 0 129.975n 0 130.025n {vdd} 134.975n {vdd} 135.025n 0 139.975n 0 140.025n {vdd} 144.975n {vdd} 145.025n 0 149.975n 0 150.025n {vdd} 154.975n {vdd} 155.025n 0 159.975n 0 160.025n {vdd} 164.975n {vdd} 165.025n 0 169.975n 0 170.025n {vdd} 174.975n {vdd} 175.025n 0 179.975n 0 180.025n {vdd} 184.975n {vdd} 185.025n 0 189.975n 0 190.025n {vdd} 194.975n {vdd} 195.025n 0 199.975n 0 200.025n {vdd} 204.975n {vdd} 205.025n 0 209.975n 0 210.025n {vdd} 214.975n {vdd} 215.025n 0 219.975n 0 220.025n {vdd} 224.975n {vdd} 225.025n 0)
XBCLK_light clk_light clk_src_light vbench 0 sg13g2_buf_4
VA0_light a0_src_light 0 PWL(0.000n 0 60.100n 0 60.150n {vdd} 70.100n {vdd} 70.150n 0 80.100n 0 80.150n {vdd} 90.100n {vdd} 90.150n 0 100.100n 0 100.150n {vdd} 110.100n {vdd} 110.150n 0 120.100n 0 120.150n {vdd} 130.100n {vdd} 130.150n 0 140.100n 0 140.150n {vdd} 150.100n {vdd} 150.150n 0 160.100n 0 160.150n {vdd} 170.100n {vdd} 170.150n 0 180.100n 0 180.150n {vdd} 190.100n {vdd} 190.150n 0 200.100n 0 200.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA0_light a0_light a0_src_light vbench 0 sg13g2_buf_1
VA1_light a1_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 80.100n {vdd} 80.150n 0 85.100n 0 85.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 120.100n {vdd} 120.150n 0 125.100n 0 125.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 160.100n {vdd} 160.150n 0 165.100n 0 165.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 195.100n 0 195.150n {vdd} 200.100n {vdd} 200.150n 0 205.100n 0 205.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA1_light a1_light a1_src_light vbench 0 sg13g2_buf_1
VA2_light a2_src_light 0 PWL(0.000n 0 90.100n 0 90.150n {vdd} 130.100n {vdd} 130.150n 0 170.100n 0 170.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA2_light a2_light a2_src_light vbench 0 sg13g2_buf_1
VA3_light a3_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 140.100n {vdd} 140.150n 0 145.100n 0 145.150n {vdd} 150.100n {vdd} 150.150n 0 155.100n 0 155.150n {vdd} 160.100n {vdd} 160.150n 0 165.100n 0 165.150n {vdd} 170.100n {vdd} 170.150n 0 175.100n 0 175.150n {vdd} 180.100n {vdd} 180.150n 0 185.100n 0 185.150n {vdd} 190.100n {vdd} 190.150n 0 195.100n 0 195.150n {vdd} 200.100n {vdd} 200.150n 0 205.100n 0 205.150n {vdd} 215.100n {vdd} 215.150n 0)
XBA3_light a3_light a3_src_light vbench 0 sg13g2_buf_1
VRE_light re_src_light 0 PWL(0.000n 0 10.100n 0 10.150n {vdd} 215.100n {vdd} 215.150n 0)
XBRE_light re_light re_src_light vbench 0 sg13g2_buf_1
VWE_light we_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBWE_light we_light we_src_light vbench 0 sg13g2_buf_1
VD0_light d0_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD0_light d0_light d0_src_light vbench 0 sg13g2_buf_1
VD1_light d1_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD1_light d1_light d1_src_light vbench 0 sg13g2_buf_1
VD2_light d2_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD2_light d2_light d2_src_light vbench 0 sg13g2_buf_1
VD3_light d3_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD3_light d3_light d3_src_light vbench 0 sg13g2_buf_1
VD4_light d4_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD4_light d4_light d4_src_light vbench 0 sg13g2_buf_1
VD5_light d5_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD5_light d5_light d5_src_light vbench 0 sg13g2_buf_1
VD6_light d6_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD6_light d6_light d6_src_light vbench 0 sg13g2_buf_1
VD7_light d7_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD7_light d7_light d7_src_light vbench 0 sg13g2_buf_1
VD8_light d8_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD8_light d8_light d8_src_light vbench 0 sg13g2_buf_1
VD9_light d9_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD9_light d9_light d9_src_light vbench 0 sg13g2_buf_1
VD10_light d10_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD10_light d10_light d10_src_light vbench 0 sg13g2_buf_1
VD11_light d11_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD11_light d11_light d11_src_light vbench 0 sg13g2_buf_1
VD12_light d12_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD12_light d12_light d12_src_light vbench 0 sg13g2_buf_1
VD13_light d13_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD13_light d13_light d13_src_light vbench 0 sg13g2_buf_1
VD14_light d14_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD14_light d14_light d14_src_light vbench 0 sg13g2_buf_1
VD15_light d15_src_light 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0 190.100n 0 190.150n {vdd} 195.100n {vdd} 195.150n 0 200.100n 0 200.150n {vdd} 205.100n {vdd} 205.150n 0)
XBD15_light d15_light d15_src_light vbench 0 sg13g2_buf_1
VSLEEP_light sleep_src_light 0 PWL(0.000n {vdd} 10.100n {vdd} 10.150n 0)
XBSLEEP_light sleep_light sleep_src_light vbench 0 sg13g2_buf_1
VDEEP_light deep_src_light 0 PWL(0.000n 0)
XBDEEP_light deep_light deep_src_light vbench 0 sg13g2_buf_1
VRST_N_light rst_n_src_light 0 PWL(0.000n {vdd})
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

* asleep from the start: every node as the sleep entry left it, but the tiles' nodes, which take the settled
* state of an operating point of one sleeping tile; wake_run.py writes them
* the initial operating point holds every node there; with uic instead, the devices' inner gate nodes start at
* 0 V and the glitch upsets the controller's flip-flops
.include wake_state.sp

* Newton to reltol 1e-4; the step's truncation bound, reltol times trtol, as at ngspice's defaults
.option method=gear reltol=1e-4 trtol=70 klu
.save v(clk_deep) v(rdy_deep) v(q0_deep) v(q1_deep) v(q2_deep) v(q3_deep) v(q4_deep) v(q5_deep)
.save v(q6_deep) v(q7_deep) v(q8_deep) v(q9_deep) v(q10_deep) v(q11_deep) v(q12_deep) v(q13_deep)
.save v(q14_deep) v(q15_deep) v(xdeep.xcore.xarray.xt0_0.vgnd) v(xdeep.xcore.slp) v(clk_light) v(rdy_light) v(q0_light) v(q1_light)
.save v(q2_light) v(q3_light) v(q4_light) v(q5_light) v(q6_light) v(q7_light) v(q8_light) v(q9_light)
.save v(q10_light) v(q11_light) v(q12_light) v(q13_light) v(q14_light) v(q15_light) v(xlight.xcore.xarray.xt0_0.vgnd) v(xlight.xcore.slp)
.control
tran 0.1n 221.0n 0 1n
meas tran vgnd_deep_start find v(xdeep.xcore.xarray.xt0_0.vgnd) at=0.1n
meas tran vgnd_deep_end find v(xdeep.xcore.xarray.xt0_0.vgnd) at=9.9n
let vgnd_deep_mv = 1e3 * vgnd_deep_end
let vgnd_deep_drift_mv = 1e3 * (vgnd_deep_end - vgnd_deep_start)
echo "vgnd_deep_mv = $&vgnd_deep_mv"
echo "vgnd_deep_drift_mv = $&vgnd_deep_drift_mv"
meas tran vgnd_light_start find v(xlight.xcore.xarray.xt0_0.vgnd) at=0.1n
meas tran vgnd_light_end find v(xlight.xcore.xarray.xt0_0.vgnd) at=9.9n
let vgnd_light_mv = 1e3 * vgnd_light_end
let vgnd_light_drift_mv = 1e3 * (vgnd_light_end - vgnd_light_start)
echo "vgnd_light_mv = $&vgnd_light_mv"
echo "vgnd_light_drift_mv = $&vgnd_light_drift_mv"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk_deep) v(rdy_deep) v(q0_deep) v(q1_deep) v(q2_deep) v(q3_deep) v(q4_deep) v(q5_deep) v(q6_deep) v(q7_deep) v(q8_deep) v(q9_deep) v(q10_deep) v(q11_deep) v(q12_deep) v(q13_deep) v(q14_deep) v(q15_deep) v(xdeep.xcore.xarray.xt0_0.vgnd) v(xdeep.xcore.slp) v(clk_light) v(rdy_light) v(q0_light) v(q1_light) v(q2_light) v(q3_light) v(q4_light) v(q5_light) v(q6_light) v(q7_light) v(q8_light) v(q9_light) v(q10_light) v(q11_light) v(q12_light) v(q13_light) v(q14_light) v(q15_light) v(xlight.xcore.xarray.xt0_0.vgnd) v(xlight.xcore.slp)
.endc
.end
