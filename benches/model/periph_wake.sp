model periph_wake: release of SLEEP from the powered-down periphery's settled deep sleep at the corner, to ISO
* falling: DS cleared, the header on, VDDP charged through it, the always-on block's VDDP level trips

.include benches/model/periph_off.sp

* as periph_deep.sp, but SLEEP released at 1 ns through a kit buffer, as a pin is driven in the macro's benches
VSS VSS 0 0
VP VP 0 {vdd}
VBENCH VBENCH 0 {vdd}
VSLEEP SLEEP_SRC 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
XBSLEEP SLEEP SLEEP_SRC VBENCH VSS sg13g2_buf_1
EDEEP DEEP 0 VP 0 1
ERST RST_N 0 VP 0 1
VCLK CLK 0 0
VRE RE 0 0
VWE WE 0 0
VA0 A0 0 0
VA1 A1 0 0
VA2 A2 0 0
VA3 A3 0 0
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 0
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 0
VD8 D8 0 0
VD9 D9 0 0
VD10 D10 0 0
VD11 D11 0 0
VD12 D12 0 0
VD13 D13 0 0
VD14 D14 0 0
VD15 D15 0 0

* every node from periph_deep.sp's settled state at the corner; model_run.py writes it. The initial operating point
* holds them there, so the run starts settled at the corner's temperature, where an operating point alone fails cold
.include periph_deep_state.sp
.option method=gear reltol=1e-4 trtol=70 klu
.save v(VP) v(SLEEP) v(ISO) v(VDDP) v(DS)

.control
tran 10p 16n 0 20p
let half = v(VP)[0] / 2
set half_s = "$&half"
meas tran t_sleep when v(SLEEP)=$half_s fall=1
meas tran t_iso when v(ISO)=$half_s fall=1
meas tran ds_start find v(DS) at=0.9n
meas tran vddp_start find v(VDDP) at=0.9n
let release_iso_ns = (t_iso - t_sleep) * 1e9
let vddp_start_mv = vddp_start * 1e3
echo "t_release_iso_ns $&release_iso_ns"
echo "wake_start $&ds_start $&vddp_start_mv"
.endc

.end
