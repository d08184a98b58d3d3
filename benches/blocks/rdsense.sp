rdsense_unit: read column precharge, park, read of a 0 and keeper strength

VDD VDD 0 {vdd}
VSS VSS 0 0

* 16-row column, row 0 holds 0 and is read, rows 1 to 15 hold 1
XC0 VSS VDD VDD RWL0 RBL VSS VDD VSS vhr_cell8t
XC1 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC2 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC3 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC4 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC5 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC6 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC7 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC8 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC9 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC10 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC11 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC12 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC13 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC14 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
XC15 VSS VDD VDD VSS RBL VSS VDD VSS vhr_cell8t
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

* read bitline wire, estimated
CRBL RBL VSS 8f

XDUT RBL LOPEN PARK RSTB Q VSS VDD VSS vhr_rdsense
XQL QLOAD Q VDD VSS sg13g2_inv_1
CQ Q VSS 10f
.ic v(xdut.ln)={vdd}

* parked with LOPEN high, LOPEN low, unparked, precharge, read row 0, strobe low, precharge, park again
VLOPEN LOPEN_IN 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 10.1n 0 10.15n {vdd})
VPARK PARK_IN 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 13n 0 13.05n {vdd})
VRSTB RSTB_IN 0 PWL(0 0 6.2n 0 6.25n {vdd} 10n {vdd} 10.05n 0)
VRWL RWL_IN 0 PWL(0 0 6.5n 0 6.55n {vdd} 10n {vdd} 10.05n 0)
XBL LOPEN LOPEN_IN VDD VSS sg13g2_buf_1
XBP PARK PARK_IN VDD VSS sg13g2_buf_1
XBR RSTB RSTB_IN VDD VSS sg13g2_buf_1
XBW RWL0 RWL_IN VDD VSS sg13g2_buf_1

* keeper against one cell's read current at half supply
* the keeper's bitline is ramped down slowly, and its capacitance adds about 50 nA to the keeper's current
XKEEP KRBL VSS VSS VSS KQ VSS VDD VSS vhr_rdsense
VKEEP KRBL 0 PWL(0 {vdd} 100n 0)
* read cell held at 0 by its own write port
XREAD VDD VSS VDD VDD RRBL VSS VDD VSS vhr_cell8t
VREAD RRBL 0 {vdd/2}

.save i(VKEEP) i(VREAD) v(KRBL) v(RBL) v(LOPEN) v(PARK) v(RSTB) v(RWL0) v(Q) v(xdut.so)
.tran 5p 100n 0 0.2n
.option method=gear reltol=1e-4

.meas tran rbl_park find v(RBL) at=1.4n
.meas tran rbl_park_mv param='rbl_park*1e3'
.meas tran t_precharge trig v(LOPEN) val={vdd/2} rise=1 td=2.5n targ v(RBL) val={0.95*vdd} rise=1 td=2.5n
.meas tran t_precharge_ns param='t_precharge*1e9'
.meas tran t_sense trig v(RWL0) val={vdd/2} rise=1 targ v(xdut.so) val={vdd/2} rise=1 td=6n
.meas tran t_sense_ns param='t_sense*1e9'
.meas tran q_start_v find v(Q) at=6n
.meas tran q_read_v find v(Q) at=12.5n
.meas tran rbl_sleep find v(RBL) at=15n
.meas tran rbl_sleep_mv param='rbl_sleep*1e3'
.meas tran q_sleep_v find v(Q) at=15n
.meas tran q_ok param='(q_start_v > vdd/2) * (q_read_v < vdd/2) * (q_sleep_v < vdd/2)'
.meas tran keeper_max max i(VKEEP)
.meas tran read_half find i(VREAD) at=50n
.meas tran keeper_ua param='keeper_max*1e6'
.meas tran read_ua param='-read_half*1e6'
.meas tran keeper_pct param='-100*keeper_max/read_half'
.end
