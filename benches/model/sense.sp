model sense: trip point of the read column's sense inverter, then its delay and the output latch's on a falling bitline

* the bitline's slope at the trip point (I_read at V_trip over C_rbl, from benches/model/column.sp) comes in as
* t_ramp, the time the ramp takes from VDD to 0, and the bitline's capacitance as c_rbl
.include model_ramp.sp

VDD VDD 0 {vdd}
VSS VSS 0 0

* the read column during a read: precharge off, not parked, output latch open; Q loaded as at the macro's pins
XRS RBL VSS VSS RSTB Q VSS VDD VSS vhr_rdsense
XQL QL Q VDD VSS sg13g2_inv_1
CQ Q VSS 10f
VRSTB RSTB 0 {vdd}

* the bitline driven: held at VDD for 1 ns, then the ramp
VRBL RBL 0 PWL(0 {vdd} 1n {vdd} {1n + t_ramp} 0)

* a second column on a floating bitline of c_rbl, precharged, then LOPEN falls and RSTB rises 0.35 ns later as the
* decoder orders them at CLK rise: the precharge device's turn-off kicks the bitline above VDD before the read
XRK RBLK LOPENK VSS RSTBK QK VSS VDD VSS vhr_rdsense
CRBLK RBLK VSS {c_rbl}
VLOPENK LOPENK 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VRSTBK RSTBK 0 PWL(0 0 1.35n 0 1.4n {vdd})

.save v(VDD) v(RBL) v(xrs.so) v(Q) v(RBLK)

.control
op
let vdd_v = v(VDD)
set vdd_s = "$&vdd_v"
let step = $vdd_s / 1000
set step_s = "$&step"
dc VRBL 0 $vdd_s $step_s
let half = $vdd_s / 2
set half_s = "$&half"
* V_trip: the bitline level at which the sense output crosses half supply
meas dc v_trip when v(xrs.so)=$half_s cross=1
set trip_s = "$&v_trip"
echo "v_trip_v $trip_s"
tran 2p 4n 0 20p
meas tran t_rbl_trip when v(RBL)=$trip_s fall=1
meas tran t_so when v(xrs.so)=$half_s rise=1
meas tran t_q when v(Q)=$half_s fall=1
let sense = (t_so - t_rbl_trip) * 1e9
let latch = (t_q - t_so) * 1e9
echo "t_sense_ns $&sense"
echo "t_latch_ns $&latch"
meas tran rbl_kick max v(RBLK) from=0.9n to=2n
let kick = rbl_kick - $vdd_s
echo "v_kick_v $&kick"
.endc

.end
