model wl: CLK rise to read wordline through the row decoder, driving a full row's wordline

* c_rwl_row: one row's read wordline across four tiles (benches/model/column.sp measures one tile's)
.include model_loads.sp

VDD VDD 0 {vdd}
VSS VSS 0 0

* the row decoder with its inputs through kit buffers, as the read bench drives it: row 5 read at the first rise
XDEC A0 A1 A2 A3 RE WE RDY CLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WSTB RSTB LOPEN VSS VDD VSS vhr_rowdec
VCLK CLK_IN 0 PWL(0 0 1n 0 1.05n {vdd})
XBCLK CLK CLK_IN VDD VSS sg13g2_buf_1
XBA0 A0 VDD VDD VSS sg13g2_buf_1
XBA1 A1 VSS VDD VSS sg13g2_buf_1
XBA2 A2 VDD VDD VSS sg13g2_buf_1
XBA3 A3 VSS VDD VSS sg13g2_buf_1
XBRE RE VDD VDD VSS sg13g2_buf_1
XBWE WE VSS VDD VSS sg13g2_buf_1
XBRDY RDY VDD VDD VSS sg13g2_buf_1

* every read wordline carries its row's load; strobe and latch lines their wire across the columns (as the top)
CRWL0 RWL0 VSS {c_rwl_row}
CRWL1 RWL1 VSS {c_rwl_row}
CRWL2 RWL2 VSS {c_rwl_row}
CRWL3 RWL3 VSS {c_rwl_row}
CRWL4 RWL4 VSS {c_rwl_row}
CRWL5 RWL5 VSS {c_rwl_row}
CRWL6 RWL6 VSS {c_rwl_row}
CRWL7 RWL7 VSS {c_rwl_row}
CRWL8 RWL8 VSS {c_rwl_row}
CRWL9 RWL9 VSS {c_rwl_row}
CRWL10 RWL10 VSS {c_rwl_row}
CRWL11 RWL11 VSS {c_rwl_row}
CRWL12 RWL12 VSS {c_rwl_row}
CRWL13 RWL13 VSS {c_rwl_row}
CRWL14 RWL14 VSS {c_rwl_row}
CRWL15 RWL15 VSS {c_rwl_row}
CLOPEN LOPEN VSS 17.15f
CRSTB RSTB VSS 17.15f
CWSTB WSTB VSS 17.15f

.save v(VDD) v(CLK) v(RWL5) v(RSTB)
.tran 5p 3n 0 20p
.option method=gear reltol=1e-4 klu

.control
run
let half = v(VDD)[0] / 2
set half_s = "$&half"
meas tran t_clk when v(CLK)=$half_s rise=1
meas tran t_rwl when v(RWL5)=$half_s rise=1
let wl = (t_rwl - t_clk) * 1e9
echo "t_wl_ns $&wl"
* the rest of the wordline's rise, half supply to 90 %, over which the read stack comes to its full current
let top = v(VDD)[0] * 0.9
set top_s = "$&top"
meas tran t_rwl_top when v(RWL5)=$top_s rise=1
let rise = (t_rwl_top - t_rwl) * 1e9
echo "t_rwl_rise_ns $&rise"
.endc

.end
