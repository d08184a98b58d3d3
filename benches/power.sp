* power: alternating checkerboard writes and reads at 100 MHz, macro supply only
* typed out by benches/gen_power.py, edit the generator and not this file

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
VCLK clk_src 0 PWL(0n 0 9.975n 0 10.025n {vdd} 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd} 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0 59.975n 0 60.025n {vdd} 64.975n {vdd} 65.025n 0 69.975n 0 70.025n {vdd} 74.975n {vdd} 75.025n 0 79.975n 0 80.025n {vdd} 84.975n {vdd} 85.025n 0 89.975n 0 90.025n {vdd} 94.975n {vdd} 95.025n 0 99.975n 0 100.025n {vdd} 104.975n {vdd} 105.025n 0 109.975n 0 110.025n {vdd} 114.975n {vdd} 115.025n 0 119.975n 0 120.025n {vdd} 124.975n {vdd} 125.025n 0 129.975n 0 130.025n {vdd} 134.975n {vdd} 135.025n 0 139.975n 0 140.025n {vdd} 144.975n {vdd} 145.025n 0 149.975n 0 150.025n {vdd} 154.975n {vdd} 155.025n 0 159.975n 0 160.025n {vdd} 164.975n {vdd} 165.025n 0 169.975n 0 170.025n {vdd} 174.975n {vdd} 175.025n 0 179.975n 0 180.025n {vdd} 184.975n {vdd} 185.025n 0 189.975n 0 190.025n {vdd} 194.975n {vdd} 195.025n 0 199.975n 0 200.025n {vdd} 204.975n {vdd} 205.025n 0)
XBCLK clk clk_src vbench 0 sg13g2_buf_4
VA0 a0_src 0 PWL(0.000n 0 50.100n 0 50.150n {vdd} 70.100n {vdd} 70.150n 0 90.100n 0 90.150n {vdd} 110.100n {vdd} 110.150n 0 130.100n 0 130.150n {vdd} 150.100n {vdd} 150.150n 0 170.100n 0 170.150n {vdd} 195.100n {vdd} 195.150n 0)
XBA0 a0 a0_src vbench 0 sg13g2_buf_1
VA1 a1_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 80.100n {vdd} 80.150n 0 85.100n 0 85.150n {vdd} 90.100n {vdd} 90.150n 0 95.100n 0 95.150n {vdd} 100.100n {vdd} 100.150n 0 105.100n 0 105.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 160.100n {vdd} 160.150n 0 165.100n 0 165.150n {vdd} 170.100n {vdd} 170.150n 0 175.100n 0 175.150n {vdd} 180.100n {vdd} 180.150n 0 185.100n 0 185.150n {vdd} 195.100n {vdd} 195.150n 0)
XBA1 a1 a1_src vbench 0 sg13g2_buf_1
VA2 a2_src 0 PWL(0.000n 0 110.100n 0 110.150n {vdd} 195.100n {vdd} 195.150n 0)
XBA2 a2 a2_src vbench 0 sg13g2_buf_1
VA3 a3_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBA3 a3 a3_src vbench 0 sg13g2_buf_1
VRE re_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 195.100n {vdd} 195.150n 0)
XBRE re re_src vbench 0 sg13g2_buf_1
VWE we_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 185.100n {vdd} 185.150n 0)
XBWE we we_src vbench 0 sg13g2_buf_1
VD0 d0_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD0 d0 d0_src vbench 0 sg13g2_buf_1
VD1 d1_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD1 d1 d1_src vbench 0 sg13g2_buf_1
VD2 d2_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD2 d2 d2_src vbench 0 sg13g2_buf_1
VD3 d3_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD3 d3 d3_src vbench 0 sg13g2_buf_1
VD4 d4_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD4 d4 d4_src vbench 0 sg13g2_buf_1
VD5 d5_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD5 d5 d5_src vbench 0 sg13g2_buf_1
VD6 d6_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD6 d6 d6_src vbench 0 sg13g2_buf_1
VD7 d7_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD7 d7 d7_src vbench 0 sg13g2_buf_1
VD8 d8_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD8 d8 d8_src vbench 0 sg13g2_buf_1
VD9 d9_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD9 d9 d9_src vbench 0 sg13g2_buf_1
VD10 d10_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD10 d10 d10_src vbench 0 sg13g2_buf_1
VD11 d11_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD11 d11 d11_src vbench 0 sg13g2_buf_1
VD12 d12_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD12 d12 d12_src vbench 0 sg13g2_buf_1
VD13 d13_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD13 d13 d13_src vbench 0 sg13g2_buf_1
VD14 d14_src 0 PWL(0.000n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 50.100n 0 50.150n {vdd} 55.100n {vdd} 55.150n 0 60.100n 0 60.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 90.100n 0 90.150n {vdd} 95.100n {vdd} 95.150n 0 100.100n 0 100.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 130.100n 0 130.150n {vdd} 135.100n {vdd} 135.150n 0 140.100n 0 140.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 170.100n 0 170.150n {vdd} 175.100n {vdd} 175.150n 0 180.100n 0 180.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD14 d14 d14_src vbench 0 sg13g2_buf_1
VD15 d15_src 0 PWL(0.000n 0 30.100n 0 30.150n {vdd} 35.100n {vdd} 35.150n 0 40.100n 0 40.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 70.100n 0 70.150n {vdd} 75.100n {vdd} 75.150n 0 80.100n 0 80.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 110.100n 0 110.150n {vdd} 115.100n {vdd} 115.150n 0 120.100n 0 120.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 150.100n 0 150.150n {vdd} 155.100n {vdd} 155.150n 0 160.100n 0 160.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd} 185.100n {vdd} 185.150n 0)
XBD15 d15 d15_src vbench 0 sg13g2_buf_1
VSLEEP sleep_src 0 PWL(0.000n 0)
XBSLEEP sleep sleep_src vbench 0 sg13g2_buf_1
VDEEP deep_src 0 PWL(0.000n {vdd})
XBDEEP deep deep_src vbench 0 sg13g2_buf_1
VRST_N rst_n_src 0 PWL(0.000n 0 2.000n 0 2.050n {vdd})
XBRST_N rst_n rst_n_src vbench 0 sg13g2_buf_1

* every cell starts on the checkerboard that the writes invert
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

* the whole-macro benches' settings: at ngspice's default tolerances this bench stopped at ss_cold at 21 ns on a
* timestep too small at the controller's LIGHT_N output, as the function bench had
* Newton to reltol 1e-4; the step's truncation bound, reltol times trtol, at 3.5e-3
.option method=gear reltol=1e-4 trtol=35 klu
.save v(vdd) v(clk) v(xdut.xcore.vddp) v(q0) v(q1) v(q2) v(q3) v(q4)
.save v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
.save v(q13) v(q14) v(q15)
.save i(vdd)
* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,
* so the run starts from the cells' initial states under reset, every other node at 0 V
.control
tran 0.1n 201.0n 0 0.2n uic
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdd) i(vdd) v(clk) v(xdut.xcore.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
