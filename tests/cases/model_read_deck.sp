read: a cut-down copy of benches/read.sp's tail, for the model bench's test of its first-read deck
VDD VDD 0 {vdd}
.save v(CLK) v(RWL5) v(xrs1.so)
.tran 10p 10032n 0 10n
.option method=gear reltol=1e-4 klu
.meas tran t_read0 trig v(RWL5) val={vdd/2} rise=1 targ v(xrs1.so) val={vdd/2} rise=1 td=6n
.meas tran t_read0_ns param='t_read0*1e9'
.meas tran so_read1_max max v(xrs0.so) from=6n to=11n
.meas tran q0_first find v(Q0) at=15n
.meas tran q1_first find v(Q1) at=15n
.meas tran q0_second find v(Q0) at=25n
.meas tran rbl_hold_v find v(RBL0) at=10025.5n
.meas tran t_access_ns param='read_ok * hold_read_ok * t_read0_ns + (1 - read_ok * hold_read_ok) * 1000'
.end
