model ctrl: the controller's sleep entry, checked asleep at 40 ns, and CLK rise to SLP falling across the array's
* 16 gate blocks at the wake edge

VC VC 0 {vdd}
VB VB 0 {vdd}
VG VG 0 {vdd}
VSS VSS 0 0

* reset released at 2 ns, SLEEP high from the start (deep), six rises of a 200 MHz CLK, then CLK stops low; SLEEP
* falls at 41 ns and the rise at 45 ns wakes the controller
VCLK CLK_IN 0 PWL(0 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 17.5n {vdd} 17.55n 0
+ 20n 0 20.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 27.5n {vdd} 27.55n 0 30n 0 30.05n {vdd} 32.5n {vdd} 32.55n 0 45n 0 45.05n {vdd})
VRST RST_IN 0 PWL(0 0 2n 0 2.05n {vdd})
VSLEEP SLEEP_IN 0 PWL(0 {vdd} 41n {vdd} 41.05n 0)
XBCLK CLK CLK_IN VB VSS sg13g2_buf_1
XBRST RST_N RST_IN VB VSS sg13g2_buf_1
XBSLEEP SLEEP SLEEP_IN VB VSS sg13g2_buf_1
XBDEEP DEEP VB VB VSS sg13g2_buf_1

* DS_SET unloaded: the always-on block's latch is not in this deck
XCTRL CLK RST_N SLEEP DEEP RDY_I SLP_I LIGHT_N_I PARK_I DS_SET VC VSS vhr_ctrl

* SLP's driver and line as in the macro top, loaded by the 16 tiles' gate blocks (their VGND held at ground)
XBSLP SLP SLP_I VG VSS sg13g2_buf_4
CSLP SLP VSS 17.15f
XG0 VSS SLP VG VG VSS vhr_gate
XG1 VSS SLP VG VG VSS vhr_gate
XG2 VSS SLP VG VG VSS vhr_gate
XG3 VSS SLP VG VG VSS vhr_gate
XG4 VSS SLP VG VG VSS vhr_gate
XG5 VSS SLP VG VG VSS vhr_gate
XG6 VSS SLP VG VG VSS vhr_gate
XG7 VSS SLP VG VG VSS vhr_gate
XG8 VSS SLP VG VG VSS vhr_gate
XG9 VSS SLP VG VG VSS vhr_gate
XG10 VSS SLP VG VG VSS vhr_gate
XG11 VSS SLP VG VG VSS vhr_gate
XG12 VSS SLP VG VG VSS vhr_gate
XG13 VSS SLP VG VG VSS vhr_gate
XG14 VSS SLP VG VG VSS vhr_gate
XG15 VSS SLP VG VG VSS vhr_gate

.option method=gear reltol=1e-4 klu

.control
tran 10p 47.5n 35n 0.5n
let half = v(VC)[0] / 2
set half_s = "$&half"
meas tran t_clk when v(CLK)=$half_s rise=1
meas tran t_slp when v(SLP)=$half_s fall=1
let slp_ns = (t_slp - t_clk) * 1e9
echo "t_slp_ns $&slp_ns"
meas tran slp_asleep find v(SLP_I) at=40n
meas tran rdy_asleep find v(RDY_I) at=40n
meas tran light_n_asleep find v(LIGHT_N_I) at=40n
echo "ctrl_asleep $&slp_asleep $&rdy_asleep $&light_n_asleep"
.endc

.end
