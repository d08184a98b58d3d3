* powerup: the periphery powers up from deep sleep with CLK high, the decoder's latches on a write, read back
* typed out by benches/gen_powerup.py, edit the generator and not this file

.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* pins from PWL sources through kit buffers; the controller's outputs from buffers on VDDP, at their reset
* values until RDY rises as the controller leaves reset
VCLK clk_src 0 PWL(0.000n {vdd} 20.000n {vdd} 20.050n 0 29.975n 0 30.025n {vdd} 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd} 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0 59.975n 0 60.025n {vdd} 64.975n {vdd} 65.025n 0 69.975n 0 70.025n {vdd} 74.975n {vdd} 75.025n 0 79.975n 0 80.025n {vdd} 84.975n {vdd} 85.025n 0 89.975n 0 90.025n {vdd} 94.975n {vdd} 95.025n 0 99.975n 0 100.025n {vdd} 104.975n {vdd} 105.025n 0 109.975n 0 110.025n {vdd} 114.975n {vdd} 115.025n 0 119.975n 0 120.025n {vdd} 124.975n {vdd} 125.025n 0 129.975n 0 130.025n {vdd} 134.975n {vdd} 135.025n 0 139.975n 0 140.025n {vdd} 144.975n {vdd} 145.025n 0 149.975n 0 150.025n {vdd} 154.975n {vdd} 155.025n 0 159.975n 0 160.025n {vdd} 164.975n {vdd} 165.025n 0 169.975n 0 170.025n {vdd} 174.975n {vdd} 175.025n 0 179.975n 0 180.025n {vdd} 184.975n {vdd} 185.025n 0)
XBCLK clk clk_src vbench 0 sg13g2_buf_4
VSLEEP sleep_src 0 PWL(0.000n {vdd} 2.000n {vdd} 2.050n 0)
XBSLEEP sleep sleep_src vbench 0 sg13g2_buf_1
XBRST rst_n vbench vbench 0 sg13g2_buf_1
VA0 a0_src 0 PWL(0.000n 0 25.100n 0 25.150n 0 35.100n 0 35.150n {vdd} 45.100n {vdd} 45.150n 0 55.100n 0 55.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n {vdd} 85.100n {vdd} 85.150n 0 95.100n 0 95.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n {vdd} 125.100n {vdd} 125.150n 0 135.100n 0 135.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n {vdd} 165.100n {vdd} 165.150n 0 175.100n 0 175.150n {vdd})
XBA0 a0 a0_src vbench 0 sg13g2_buf_1
VA1 a1_src 0 PWL(0.000n 0 25.100n 0 25.150n 0 35.100n 0 35.150n 0 45.100n 0 45.150n {vdd} 55.100n {vdd} 55.150n {vdd} 65.100n {vdd} 65.150n 0 75.100n 0 75.150n 0 85.100n 0 85.150n {vdd} 95.100n {vdd} 95.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n 0 125.100n 0 125.150n {vdd} 135.100n {vdd} 135.150n {vdd} 145.100n {vdd} 145.150n 0 155.100n 0 155.150n 0 165.100n 0 165.150n {vdd} 175.100n {vdd} 175.150n {vdd})
XBA1 a1 a1_src vbench 0 sg13g2_buf_1
VA2 a2_src 0 PWL(0.000n 0 25.100n 0 25.150n 0 35.100n 0 35.150n 0 45.100n 0 45.150n 0 55.100n 0 55.150n 0 65.100n 0 65.150n {vdd} 75.100n {vdd} 75.150n {vdd} 85.100n {vdd} 85.150n {vdd} 95.100n {vdd} 95.150n {vdd} 105.100n {vdd} 105.150n 0 115.100n 0 115.150n 0 125.100n 0 125.150n 0 135.100n 0 135.150n 0 145.100n 0 145.150n {vdd} 155.100n {vdd} 155.150n {vdd} 165.100n {vdd} 165.150n {vdd} 175.100n {vdd} 175.150n {vdd})
XBA2 a2 a2_src vbench 0 sg13g2_buf_1
VA3 a3_src 0 PWL(0.000n 0 25.100n 0 25.150n 0 35.100n 0 35.150n 0 45.100n 0 45.150n 0 55.100n 0 55.150n 0 65.100n 0 65.150n 0 75.100n 0 75.150n 0 85.100n 0 85.150n 0 95.100n 0 95.150n 0 105.100n 0 105.150n {vdd} 115.100n {vdd} 115.150n {vdd} 125.100n {vdd} 125.150n {vdd} 135.100n {vdd} 135.150n {vdd} 145.100n {vdd} 145.150n {vdd} 155.100n {vdd} 155.150n {vdd} 165.100n {vdd} 165.150n {vdd} 175.100n {vdd} 175.150n {vdd})
XBA3 a3 a3_src vbench 0 sg13g2_buf_1
VRE re_src 0 PWL(0.000n 0 25.100n 0 25.150n {vdd})
XBRE re re_src vbench 0 sg13g2_buf_1
XBWE we 0 vbench 0 sg13g2_buf_1
VRDY rdy_src 0 PWL(0.000n 0 24.000n 0 24.050n {vdd})
XBRDY rdy_i rdy_src vddp 0 sg13g2_buf_1
XBSLP slp_i 0 vddp 0 sg13g2_buf_1
XBPARK park_i 0 vddp 0 sg13g2_buf_1
XBLIGHT light_n_i vddp vddp 0 sg13g2_buf_1
XBDS ds_set 0 vddp 0 sg13g2_buf_1
XBD0 d0 0 vbench 0 sg13g2_buf_1
XBD1 d1 0 vbench 0 sg13g2_buf_1
XBD2 d2 0 vbench 0 sg13g2_buf_1
XBD3 d3 0 vbench 0 sg13g2_buf_1

* always-on block, header, row decoder, four write drivers and read columns
XAON sleep rst_n ds_set slp_i park_i light_n_i rdy_i vddp ds iso hdrg slp park light_n rdy rsti_n vdd 0 vhr_aon
XPSW vddp hdrg vdd 0 vhr_psw
XDEC a0 a1 a2 a3 re we rdy_i clk rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wstb rstb lopen iso vddp 0 vhr_rowdec
XWD0 d0 lopen wstb wbl0 wblb0 vddp vdd 0 vhr_wdrv
XWD1 d1 lopen wstb wbl1 wblb1 vddp vdd 0 vhr_wdrv
XWD2 d2 lopen wstb wbl2 wblb2 vddp vdd 0 vhr_wdrv
XWD3 d3 lopen wstb wbl3 wblb3 vddp vdd 0 vhr_wdrv
XRS0 rbl0 lopen park rstb q0 iso vddp 0 vhr_rdsense
XRS1 rbl1 lopen park rstb q1 iso vddp 0 vhr_rdsense
XRS2 rbl2 lopen park rstb q2 iso vddp 0 vhr_rdsense
XRS3 rbl3 lopen park rstb q3 iso vddp 0 vhr_rdsense
XLQ0 q0_load q0 vbench 0 sg13g2_inv_1
XLQ1 q1_load q1 vbench 0 sg13g2_inv_1
XLQ2 q2_load q2 vbench 0 sg13g2_inv_1
XLQ3 q3_load q3 vbench 0 sg13g2_inv_1
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* a column of four tiles, rows 0 to 15 and bits 0 to 3
XT0 wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 slp light_n vdd 0 vhr_tile4x4
XT1 wwl4 wwl5 wwl6 wwl7 rwl4 rwl5 rwl6 rwl7 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 slp light_n vdd 0 vhr_tile4x4
XT2 wwl8 wwl9 wwl10 wwl11 rwl8 rwl9 rwl10 rwl11 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 slp light_n vdd 0 vhr_tile4x4
XT3 wwl12 wwl13 wwl14 wwl15 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 slp light_n vdd 0 vhr_tile4x4

* the rest of each row's load, estimated, and the wire between tiles from the array's estimate
CWR0 wwl0 0 29f
CWR1 wwl1 0 29f
CWR2 wwl2 0 29f
CWR3 wwl3 0 29f
CWR4 wwl4 0 29f
CWR5 wwl5 0 29f
CWR6 wwl6 0 29f
CWR7 wwl7 0 29f
CWR8 wwl8 0 29f
CWR9 wwl9 0 29f
CWR10 wwl10 0 29f
CWR11 wwl11 0 29f
CWR12 wwl12 0 29f
CWR13 wwl13 0 29f
CWR14 wwl14 0 29f
CWR15 wwl15 0 29f
CRR0 rwl0 0 23f
CRR1 rwl1 0 23f
CRR2 rwl2 0 23f
CRR3 rwl3 0 23f
CRR4 rwl4 0 23f
CRR5 rwl5 0 23f
CRR6 rwl6 0 23f
CRR7 rwl7 0 23f
CRR8 rwl8 0 23f
CRR9 rwl9 0 23f
CRR10 rwl10 0 23f
CRR11 rwl11 0 23f
CRR12 rwl12 0 23f
CRR13 rwl13 0 23f
CRR14 rwl14 0 23f
CRR15 rwl15 0 23f
XW wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wblb0 wblb1 wblb2 wblb3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl0 rbl1 rbl2 rbl3 0 0 0 0 0 0 0 0 0 0 0 0 0 vhr_array_wires
CLOPEN lopen 0 17.15f
CWSTB wstb 0 17.15f
CRSTB rstb 0 17.15f
CPARK park 0 17.15f
CSLP slp 0 17.15f
CLIGHT_N light_n 0 17.15f
CISO iso 0 34.94f

* asleep from the start: the always-on block in deep sleep, VDDP low, the latches on a write of row 5
.ic v(vddp)=0.1 v(wwl0)=0.1 v(wwl1)=0.1 v(wwl2)=0.1 v(wwl3)=0.1 v(wwl4)=0.1
.ic v(wwl5)=0.1 v(wwl6)=0.1 v(wwl7)=0.1 v(wwl8)=0.1 v(wwl9)=0.1 v(wwl10)=0.1
.ic v(wwl11)=0.1 v(wwl12)=0.1 v(wwl13)=0.1 v(wwl14)=0.1 v(wwl15)=0.1 v(rwl0)=0.1
.ic v(rwl1)=0.1 v(rwl2)=0.1 v(rwl3)=0.1 v(rwl4)=0.1 v(rwl5)=0.1 v(rwl6)=0.1
.ic v(rwl7)=0.1 v(rwl8)=0.1 v(rwl9)=0.1 v(rwl10)=0.1 v(rwl11)=0.1 v(rwl12)=0.1
.ic v(rwl13)=0.1 v(rwl14)=0.1 v(rwl15)=0.1 v(xdec.wel)=0.1 v(xdec.web)=0 v(xdec.rel)=0.1
.ic v(xdec.reb)=0 v(xdec.a0l)=0.1 v(xdec.a0b)=0 v(xdec.a1l)=0 v(xdec.a1b)=0.1 v(xdec.a2l)=0.1
.ic v(xdec.a2b)=0 v(xdec.a3l)=0 v(xdec.a3b)=0.1 v(xwd0.dl)=0 v(xwd0.db)=0.1 v(xwd1.dl)=0.1
.ic v(xwd1.db)=0 v(xwd2.dl)=0 v(xwd2.db)=0.1 v(xwd3.dl)=0.1 v(xwd3.db)=0 v(ds)={vdd}
.ic v(xaon.dsb)=0 v(hdrg)={vdd} v(xaon.vokn)={vdd} v(xaon.isob)=0 v(iso)={vdd} v(slp)={vdd}
.ic v(park)={vdd} v(light_n)={vdd} v(xaon.rsn)={vdd} v(xaon.rdn)={vdd} v(xaon.slpn)=0 v(xaon.parkn)=0
.ic v(xaon.lnn)=0 v(wbl0)={vdd} v(wbl1)={vdd} v(wbl2)={vdd} v(wbl3)={vdd} v(wblb0)={vdd}
.ic v(wblb1)={vdd} v(wblb2)={vdd} v(wblb3)={vdd} v(xt0.vgnd)=0.3 v(xt0.xc0_0.q)=0.3 v(xt0.xc0_0.qb)={vdd}
.ic v(xt0.xc0_1.q)={vdd} v(xt0.xc0_1.qb)=0.3 v(xt0.xc0_2.q)=0.3 v(xt0.xc0_2.qb)={vdd} v(xt0.xc0_3.q)={vdd} v(xt0.xc0_3.qb)=0.3
.ic v(xt0.xc1_0.q)={vdd} v(xt0.xc1_0.qb)=0.3 v(xt0.xc1_1.q)=0.3 v(xt0.xc1_1.qb)={vdd} v(xt0.xc1_2.q)={vdd} v(xt0.xc1_2.qb)=0.3
.ic v(xt0.xc1_3.q)=0.3 v(xt0.xc1_3.qb)={vdd} v(xt0.xc2_0.q)=0.3 v(xt0.xc2_0.qb)={vdd} v(xt0.xc2_1.q)={vdd} v(xt0.xc2_1.qb)=0.3
.ic v(xt0.xc2_2.q)=0.3 v(xt0.xc2_2.qb)={vdd} v(xt0.xc2_3.q)={vdd} v(xt0.xc2_3.qb)=0.3 v(xt0.xc3_0.q)={vdd} v(xt0.xc3_0.qb)=0.3
.ic v(xt0.xc3_1.q)=0.3 v(xt0.xc3_1.qb)={vdd} v(xt0.xc3_2.q)={vdd} v(xt0.xc3_2.qb)=0.3 v(xt0.xc3_3.q)=0.3 v(xt0.xc3_3.qb)={vdd}
.ic v(xt1.vgnd)=0.3 v(xt1.xc0_0.q)=0.3 v(xt1.xc0_0.qb)={vdd} v(xt1.xc0_1.q)={vdd} v(xt1.xc0_1.qb)=0.3 v(xt1.xc0_2.q)=0.3
.ic v(xt1.xc0_2.qb)={vdd} v(xt1.xc0_3.q)={vdd} v(xt1.xc0_3.qb)=0.3 v(xt1.xc1_0.q)={vdd} v(xt1.xc1_0.qb)=0.3 v(xt1.xc1_1.q)=0.3
.ic v(xt1.xc1_1.qb)={vdd} v(xt1.xc1_2.q)={vdd} v(xt1.xc1_2.qb)=0.3 v(xt1.xc1_3.q)=0.3 v(xt1.xc1_3.qb)={vdd} v(xt1.xc2_0.q)=0.3
.ic v(xt1.xc2_0.qb)={vdd} v(xt1.xc2_1.q)={vdd} v(xt1.xc2_1.qb)=0.3 v(xt1.xc2_2.q)=0.3 v(xt1.xc2_2.qb)={vdd} v(xt1.xc2_3.q)={vdd}
.ic v(xt1.xc2_3.qb)=0.3 v(xt1.xc3_0.q)={vdd} v(xt1.xc3_0.qb)=0.3 v(xt1.xc3_1.q)=0.3 v(xt1.xc3_1.qb)={vdd} v(xt1.xc3_2.q)={vdd}
.ic v(xt1.xc3_2.qb)=0.3 v(xt1.xc3_3.q)=0.3 v(xt1.xc3_3.qb)={vdd} v(xt2.vgnd)=0.3 v(xt2.xc0_0.q)=0.3 v(xt2.xc0_0.qb)={vdd}
.ic v(xt2.xc0_1.q)={vdd} v(xt2.xc0_1.qb)=0.3 v(xt2.xc0_2.q)=0.3 v(xt2.xc0_2.qb)={vdd} v(xt2.xc0_3.q)={vdd} v(xt2.xc0_3.qb)=0.3
.ic v(xt2.xc1_0.q)={vdd} v(xt2.xc1_0.qb)=0.3 v(xt2.xc1_1.q)=0.3 v(xt2.xc1_1.qb)={vdd} v(xt2.xc1_2.q)={vdd} v(xt2.xc1_2.qb)=0.3
.ic v(xt2.xc1_3.q)=0.3 v(xt2.xc1_3.qb)={vdd} v(xt2.xc2_0.q)=0.3 v(xt2.xc2_0.qb)={vdd} v(xt2.xc2_1.q)={vdd} v(xt2.xc2_1.qb)=0.3
.ic v(xt2.xc2_2.q)=0.3 v(xt2.xc2_2.qb)={vdd} v(xt2.xc2_3.q)={vdd} v(xt2.xc2_3.qb)=0.3 v(xt2.xc3_0.q)={vdd} v(xt2.xc3_0.qb)=0.3
.ic v(xt2.xc3_1.q)=0.3 v(xt2.xc3_1.qb)={vdd} v(xt2.xc3_2.q)={vdd} v(xt2.xc3_2.qb)=0.3 v(xt2.xc3_3.q)=0.3 v(xt2.xc3_3.qb)={vdd}
.ic v(xt3.vgnd)=0.3 v(xt3.xc0_0.q)=0.3 v(xt3.xc0_0.qb)={vdd} v(xt3.xc0_1.q)={vdd} v(xt3.xc0_1.qb)=0.3 v(xt3.xc0_2.q)=0.3
.ic v(xt3.xc0_2.qb)={vdd} v(xt3.xc0_3.q)={vdd} v(xt3.xc0_3.qb)=0.3 v(xt3.xc1_0.q)={vdd} v(xt3.xc1_0.qb)=0.3 v(xt3.xc1_1.q)=0.3
.ic v(xt3.xc1_1.qb)={vdd} v(xt3.xc1_2.q)={vdd} v(xt3.xc1_2.qb)=0.3 v(xt3.xc1_3.q)=0.3 v(xt3.xc1_3.qb)={vdd} v(xt3.xc2_0.q)=0.3
.ic v(xt3.xc2_0.qb)={vdd} v(xt3.xc2_1.q)={vdd} v(xt3.xc2_1.qb)=0.3 v(xt3.xc2_2.q)=0.3 v(xt3.xc2_2.qb)={vdd} v(xt3.xc2_3.q)={vdd}
.ic v(xt3.xc2_3.qb)=0.3 v(xt3.xc3_0.q)={vdd} v(xt3.xc3_0.qb)=0.3 v(xt3.xc3_1.q)=0.3 v(xt3.xc3_1.qb)={vdd} v(xt3.xc3_2.q)={vdd}
.ic v(xt3.xc3_2.qb)=0.3 v(xt3.xc3_3.q)=0.3 v(xt3.xc3_3.qb)={vdd}

.option method=gear reltol=1e-4 klu
.save v(clk) v(sleep) v(vddp) v(iso) v(ds) v(hdrg) v(wstb) v(lopen) v(rdy_i) v(q0) v(q1) v(q2) v(q3)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.tran 20p 190.0n 0 0.2n uic

.meas tran t_iso when v(iso)={vdd/2} fall=1
.meas tran t_release_iso_ns param='(t_iso - 2.025e-9) * 1e9'
.meas tran vddp_start find v(vddp) at=2.0n
.meas tran vddp_start_mv param='1e3 * vddp_start'
.meas tran wwl0_max max v(wwl0) from=1n to=29.0n
.meas tran wwl1_max max v(wwl1) from=1n to=29.0n
.meas tran wwl2_max max v(wwl2) from=1n to=29.0n
.meas tran wwl3_max max v(wwl3) from=1n to=29.0n
.meas tran wwl4_max max v(wwl4) from=1n to=29.0n
.meas tran wwl5_max max v(wwl5) from=1n to=29.0n
.meas tran wwl6_max max v(wwl6) from=1n to=29.0n
.meas tran wwl7_max max v(wwl7) from=1n to=29.0n
.meas tran wwl8_max max v(wwl8) from=1n to=29.0n
.meas tran wwl9_max max v(wwl9) from=1n to=29.0n
.meas tran wwl10_max max v(wwl10) from=1n to=29.0n
.meas tran wwl11_max max v(wwl11) from=1n to=29.0n
.meas tran wwl12_max max v(wwl12) from=1n to=29.0n
.meas tran wwl13_max max v(wwl13) from=1n to=29.0n
.meas tran wwl14_max max v(wwl14) from=1n to=29.0n
.meas tran wwl15_max max v(wwl15) from=1n to=29.0n
.meas tran rwl0_max max v(rwl0) from=1n to=29.0n
.meas tran rwl1_max max v(rwl1) from=1n to=29.0n
.meas tran rwl2_max max v(rwl2) from=1n to=29.0n
.meas tran rwl3_max max v(rwl3) from=1n to=29.0n
.meas tran rwl4_max max v(rwl4) from=1n to=29.0n
.meas tran rwl5_max max v(rwl5) from=1n to=29.0n
.meas tran rwl6_max max v(rwl6) from=1n to=29.0n
.meas tran rwl7_max max v(rwl7) from=1n to=29.0n
.meas tran rwl8_max max v(rwl8) from=1n to=29.0n
.meas tran rwl9_max max v(rwl9) from=1n to=29.0n
.meas tran rwl10_max max v(rwl10) from=1n to=29.0n
.meas tran rwl11_max max v(rwl11) from=1n to=29.0n
.meas tran rwl12_max max v(rwl12) from=1n to=29.0n
.meas tran rwl13_max max v(rwl13) from=1n to=29.0n
.meas tran rwl14_max max v(rwl14) from=1n to=29.0n
.meas tran rwl15_max max v(rwl15) from=1n to=29.0n
.meas tran wl_powerup_max_mv param='1e3 * max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(wwl0_max, wwl1_max), wwl2_max), wwl3_max), wwl4_max), wwl5_max), wwl6_max), wwl7_max), wwl8_max), wwl9_max), wwl10_max), wwl11_max), wwl12_max), wwl13_max), wwl14_max), wwl15_max), rwl0_max), rwl1_max), rwl2_max), rwl3_max), rwl4_max), rwl5_max), rwl6_max), rwl7_max), rwl8_max), rwl9_max), rwl10_max), rwl11_max), rwl12_max), rwl13_max), rwl14_max), rwl15_max)'
.meas tran q0_r0 find v(q0) at=34.90n
.meas tran q1_r0 find v(q1) at=34.90n
.meas tran q2_r0 find v(q2) at=34.90n
.meas tran q3_r0 find v(q3) at=34.90n
.meas tran q0_r1 find v(q0) at=44.90n
.meas tran q1_r1 find v(q1) at=44.90n
.meas tran q2_r1 find v(q2) at=44.90n
.meas tran q3_r1 find v(q3) at=44.90n
.meas tran q0_r2 find v(q0) at=54.90n
.meas tran q1_r2 find v(q1) at=54.90n
.meas tran q2_r2 find v(q2) at=54.90n
.meas tran q3_r2 find v(q3) at=54.90n
.meas tran q0_r3 find v(q0) at=64.90n
.meas tran q1_r3 find v(q1) at=64.90n
.meas tran q2_r3 find v(q2) at=64.90n
.meas tran q3_r3 find v(q3) at=64.90n
.meas tran q0_r4 find v(q0) at=74.90n
.meas tran q1_r4 find v(q1) at=74.90n
.meas tran q2_r4 find v(q2) at=74.90n
.meas tran q3_r4 find v(q3) at=74.90n
.meas tran q0_r5 find v(q0) at=84.90n
.meas tran q1_r5 find v(q1) at=84.90n
.meas tran q2_r5 find v(q2) at=84.90n
.meas tran q3_r5 find v(q3) at=84.90n
.meas tran q0_r6 find v(q0) at=94.90n
.meas tran q1_r6 find v(q1) at=94.90n
.meas tran q2_r6 find v(q2) at=94.90n
.meas tran q3_r6 find v(q3) at=94.90n
.meas tran q0_r7 find v(q0) at=104.90n
.meas tran q1_r7 find v(q1) at=104.90n
.meas tran q2_r7 find v(q2) at=104.90n
.meas tran q3_r7 find v(q3) at=104.90n
.meas tran q0_r8 find v(q0) at=114.90n
.meas tran q1_r8 find v(q1) at=114.90n
.meas tran q2_r8 find v(q2) at=114.90n
.meas tran q3_r8 find v(q3) at=114.90n
.meas tran q0_r9 find v(q0) at=124.90n
.meas tran q1_r9 find v(q1) at=124.90n
.meas tran q2_r9 find v(q2) at=124.90n
.meas tran q3_r9 find v(q3) at=124.90n
.meas tran q0_r10 find v(q0) at=134.90n
.meas tran q1_r10 find v(q1) at=134.90n
.meas tran q2_r10 find v(q2) at=134.90n
.meas tran q3_r10 find v(q3) at=134.90n
.meas tran q0_r11 find v(q0) at=144.90n
.meas tran q1_r11 find v(q1) at=144.90n
.meas tran q2_r11 find v(q2) at=144.90n
.meas tran q3_r11 find v(q3) at=144.90n
.meas tran q0_r12 find v(q0) at=154.90n
.meas tran q1_r12 find v(q1) at=154.90n
.meas tran q2_r12 find v(q2) at=154.90n
.meas tran q3_r12 find v(q3) at=154.90n
.meas tran q0_r13 find v(q0) at=164.90n
.meas tran q1_r13 find v(q1) at=164.90n
.meas tran q2_r13 find v(q2) at=164.90n
.meas tran q3_r13 find v(q3) at=164.90n
.meas tran q0_r14 find v(q0) at=174.90n
.meas tran q1_r14 find v(q1) at=174.90n
.meas tran q2_r14 find v(q2) at=174.90n
.meas tran q3_r14 find v(q3) at=174.90n
.meas tran q0_r15 find v(q0) at=184.90n
.meas tran q1_r15 find v(q1) at=184.90n
.meas tran q2_r15 find v(q2) at=184.90n
.meas tran q3_r15 find v(q3) at=184.90n
.meas tran bits_ok_0 param='(q0_r0 < vdd/2) + (q1_r0 > vdd/2) + (q2_r0 < vdd/2) + (q3_r0 > vdd/2) + (q0_r1 > vdd/2) + (q1_r1 < vdd/2) + (q2_r1 > vdd/2) + (q3_r1 < vdd/2) + (q0_r2 < vdd/2) + (q1_r2 > vdd/2) + (q2_r2 < vdd/2) + (q3_r2 > vdd/2) + (q0_r3 > vdd/2) + (q1_r3 < vdd/2) + (q2_r3 > vdd/2) + (q3_r3 < vdd/2)'
.meas tran bits_ok_1 param='(q0_r4 < vdd/2) + (q1_r4 > vdd/2) + (q2_r4 < vdd/2) + (q3_r4 > vdd/2) + (q0_r5 > vdd/2) + (q1_r5 < vdd/2) + (q2_r5 > vdd/2) + (q3_r5 < vdd/2) + (q0_r6 < vdd/2) + (q1_r6 > vdd/2) + (q2_r6 < vdd/2) + (q3_r6 > vdd/2) + (q0_r7 > vdd/2) + (q1_r7 < vdd/2) + (q2_r7 > vdd/2) + (q3_r7 < vdd/2)'
.meas tran bits_ok_2 param='(q0_r8 < vdd/2) + (q1_r8 > vdd/2) + (q2_r8 < vdd/2) + (q3_r8 > vdd/2) + (q0_r9 > vdd/2) + (q1_r9 < vdd/2) + (q2_r9 > vdd/2) + (q3_r9 < vdd/2) + (q0_r10 < vdd/2) + (q1_r10 > vdd/2) + (q2_r10 < vdd/2) + (q3_r10 > vdd/2) + (q0_r11 > vdd/2) + (q1_r11 < vdd/2) + (q2_r11 > vdd/2) + (q3_r11 < vdd/2)'
.meas tran bits_ok_3 param='(q0_r12 < vdd/2) + (q1_r12 > vdd/2) + (q2_r12 < vdd/2) + (q3_r12 > vdd/2) + (q0_r13 > vdd/2) + (q1_r13 < vdd/2) + (q2_r13 > vdd/2) + (q3_r13 < vdd/2) + (q0_r14 < vdd/2) + (q1_r14 > vdd/2) + (q2_r14 < vdd/2) + (q3_r14 > vdd/2) + (q0_r15 > vdd/2) + (q1_r15 < vdd/2) + (q2_r15 > vdd/2) + (q3_r15 < vdd/2)'
.meas tran bits_ok param='bits_ok_0 + bits_ok_1 + bits_ok_2 + bits_ok_3'
.end
