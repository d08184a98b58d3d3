tile_leak: one 4 x 4 tile in deep and one in light sleep at DC, per-device split, then the deep tile wakes

.include macro/vhr_tile4x4.sp

* the tiles' supplies are kept apart from the pin drivers' so that each reads its own current
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VDDB VDDB 0 {vdd}
VSS VSS 0 0

* pin drivers: sleep held, then the deep tile's SLP falls at 5 ns
VSLP SLP_IN 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)
VHIGH HIGH_IN 0 PWL(0 {vdd})
VLOW LOW_IN 0 PWL(0 0)
XBSLP SLP_D SLP_IN VDDB VSS sg13g2_buf_1
XBLIGHT LIGHT_D HIGH_IN VDDB VSS sg13g2_buf_1
XBWBL WBL_D HIGH_IN VDDB VSS sg13g2_buf_1
XBWL WL LOW_IN VDDB VSS sg13g2_buf_1
XBRBL RBL LOW_IN VDDB VSS sg13g2_buf_1
XBSLPL SLPL HIGH_IN VDDB VSS sg13g2_buf_1
XBLIGHTL LIGHTL LOW_IN VDDB VSS sg13g2_buf_1
XBWBLL WBLL HIGH_IN VDDB VSS sg13g2_buf_1

* ammeters on the deep tile's high pins
VMSLP SLP_D SLP 0
VMLIGHT LIGHT_D LIGHT 0
VMWBL WBL_D WBL 0

* deep tile: wordlines low, write bitlines high, read bitlines parked low
XT WL WL WL WL WL WL WL WL WBL WBL WBL WBL WBL WBL WBL WBL RBL RBL RBL RBL SLP LIGHT VDD VSS vhr_tile4x4

* light tile, LIGHT_N low
XL WL WL WL WL WL WL WL WL WBLL WBLL WBLL WBLL WBLL WBLL WBLL WBLL RBL RBL RBL RBL SLPL LIGHTL VDDL VSS vhr_tile4x4

* checkerboard, Q = 1 where row + column is odd, low nodes near where the clamps hold VGND
.nodeset v(xt.xc0_0.qb)={vdd} v(xt.xc0_0.q)=0.3 v(xt.xc0_1.q)={vdd} v(xt.xc0_1.qb)=0.3 v(xt.xc0_2.qb)={vdd} v(xt.xc0_2.q)=0.3 v(xt.xc0_3.q)={vdd} v(xt.xc0_3.qb)=0.3
.nodeset v(xt.xc1_0.q)={vdd} v(xt.xc1_0.qb)=0.3 v(xt.xc1_1.qb)={vdd} v(xt.xc1_1.q)=0.3 v(xt.xc1_2.q)={vdd} v(xt.xc1_2.qb)=0.3 v(xt.xc1_3.qb)={vdd} v(xt.xc1_3.q)=0.3
.nodeset v(xt.xc2_0.qb)={vdd} v(xt.xc2_0.q)=0.3 v(xt.xc2_1.q)={vdd} v(xt.xc2_1.qb)=0.3 v(xt.xc2_2.qb)={vdd} v(xt.xc2_2.q)=0.3 v(xt.xc2_3.q)={vdd} v(xt.xc2_3.qb)=0.3
.nodeset v(xt.xc3_0.q)={vdd} v(xt.xc3_0.qb)=0.3 v(xt.xc3_1.qb)={vdd} v(xt.xc3_1.q)=0.3 v(xt.xc3_2.q)={vdd} v(xt.xc3_2.qb)=0.3 v(xt.xc3_3.qb)={vdd} v(xt.xc3_3.q)=0.3
.nodeset v(xl.xc0_0.qb)={vdd} v(xl.xc0_0.q)=0.3 v(xl.xc0_1.q)={vdd} v(xl.xc0_1.qb)=0.3 v(xl.xc0_2.qb)={vdd} v(xl.xc0_2.q)=0.3 v(xl.xc0_3.q)={vdd} v(xl.xc0_3.qb)=0.3
.nodeset v(xl.xc1_0.q)={vdd} v(xl.xc1_0.qb)=0.3 v(xl.xc1_1.qb)={vdd} v(xl.xc1_1.q)=0.3 v(xl.xc1_2.q)={vdd} v(xl.xc1_2.qb)=0.3 v(xl.xc1_3.qb)={vdd} v(xl.xc1_3.q)=0.3
.nodeset v(xl.xc2_0.qb)={vdd} v(xl.xc2_0.q)=0.3 v(xl.xc2_1.q)={vdd} v(xl.xc2_1.qb)=0.3 v(xl.xc2_2.qb)={vdd} v(xl.xc2_2.q)=0.3 v(xl.xc2_3.q)={vdd} v(xl.xc2_3.qb)=0.3
.nodeset v(xl.xc3_0.q)={vdd} v(xl.xc3_0.qb)=0.3 v(xl.xc3_1.qb)={vdd} v(xl.xc3_1.q)=0.3 v(xl.xc3_2.q)={vdd} v(xl.xc3_2.qb)=0.3 v(xl.xc3_3.qb)={vdd} v(xl.xc3_3.q)=0.3

.save v(VDD) v(SLP) v(xt.vgnd) v(xl.vgnd) i(VDD) i(VMSLP) i(VMLIGHT) i(VMWBL)
.save v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.xc0_1.q) v(xt.xc0_1.qb) v(xt.xc0_2.q) v(xt.xc0_2.qb) v(xt.xc0_3.q) v(xt.xc0_3.qb) v(xt.xc1_0.q) v(xt.xc1_0.qb) v(xt.xc1_1.q) v(xt.xc1_1.qb) v(xt.xc1_2.q) v(xt.xc1_2.qb) v(xt.xc1_3.q) v(xt.xc1_3.qb) v(xt.xc2_0.q) v(xt.xc2_0.qb) v(xt.xc2_1.q) v(xt.xc2_1.qb) v(xt.xc2_2.q) v(xt.xc2_2.qb) v(xt.xc2_3.q) v(xt.xc2_3.qb) v(xt.xc3_0.q) v(xt.xc3_0.qb) v(xt.xc3_1.q) v(xt.xc3_1.qb) v(xt.xc3_2.q) v(xt.xc3_2.qb) v(xt.xc3_3.q) v(xt.xc3_3.qb) v(xl.xc0_0.q) v(xl.xc0_0.qb) v(xl.xc0_1.q) v(xl.xc0_1.qb) v(xl.xc0_2.q) v(xl.xc0_2.qb) v(xl.xc0_3.q) v(xl.xc0_3.qb) v(xl.xc1_0.q) v(xl.xc1_0.qb) v(xl.xc1_1.q) v(xl.xc1_1.qb) v(xl.xc1_2.q) v(xl.xc1_2.qb) v(xl.xc1_3.q) v(xl.xc1_3.qb) v(xl.xc2_0.q) v(xl.xc2_0.qb) v(xl.xc2_1.q) v(xl.xc2_1.qb) v(xl.xc2_2.q) v(xl.xc2_2.qb) v(xl.xc2_3.q) v(xl.xc2_3.qb) v(xl.xc3_0.q) v(xl.xc3_0.qb) v(xl.xc3_1.q) v(xl.xc3_1.qb) v(xl.xc3_2.q) v(xl.xc3_2.qb) v(xl.xc3_3.q) v(xl.xc3_3.qb)

.control
op
let vgnd_deep = v(xt.vgnd)*1000
let vgnd_light = v(xl.vgnd)*1000
let total = (-i(VDD) - i(VMSLP) - i(VMLIGHT) - i(VMWBL))/16*1e12

* the state must be the nodeset's: a cell caught near its trip point would read as leakage
let held = 0
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q) v(xl.xc0_0.qb)-v(xl.xc0_0.q) v(xl.xc0_1.q)-v(xl.xc0_1.qb) v(xl.xc0_2.qb)-v(xl.xc0_2.q) v(xl.xc0_3.q)-v(xl.xc0_3.qb) v(xl.xc1_0.q)-v(xl.xc1_0.qb) v(xl.xc1_1.qb)-v(xl.xc1_1.q) v(xl.xc1_2.q)-v(xl.xc1_2.qb) v(xl.xc1_3.qb)-v(xl.xc1_3.q) v(xl.xc2_0.qb)-v(xl.xc2_0.q) v(xl.xc2_1.q)-v(xl.xc2_1.qb) v(xl.xc2_2.qb)-v(xl.xc2_2.q) v(xl.xc2_3.q)-v(xl.xc2_3.qb) v(xl.xc3_0.q)-v(xl.xc3_0.qb) v(xl.xc3_1.qb)-v(xl.xc3_1.q) v(xl.xc3_2.q)-v(xl.xc3_2.qb) v(xl.xc3_3.qb)-v(xl.xc3_3.q)
  if $d > 0.5
    let held = held + 1
  end
end
echo "bits_held_op = $&held"

* per bit, pA, pmos terminal currents are reported with the opposite sign
let pullup = 0
foreach d @n.xt.xc0_0.xpu1.nsg13_lv_pmos[ise] @n.xt.xc0_0.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc0_1.xpu2.nsg13_lv_pmos[ise] @n.xt.xc0_1.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc0_2.xpu1.nsg13_lv_pmos[ise] @n.xt.xc0_2.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc0_3.xpu2.nsg13_lv_pmos[ise] @n.xt.xc0_3.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc1_0.xpu2.nsg13_lv_pmos[ise] @n.xt.xc1_0.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc1_1.xpu1.nsg13_lv_pmos[ise] @n.xt.xc1_1.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc1_2.xpu2.nsg13_lv_pmos[ise] @n.xt.xc1_2.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc1_3.xpu1.nsg13_lv_pmos[ise] @n.xt.xc1_3.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc2_0.xpu1.nsg13_lv_pmos[ise] @n.xt.xc2_0.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc2_1.xpu2.nsg13_lv_pmos[ise] @n.xt.xc2_1.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc2_2.xpu1.nsg13_lv_pmos[ise] @n.xt.xc2_2.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc2_3.xpu2.nsg13_lv_pmos[ise] @n.xt.xc2_3.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc3_0.xpu2.nsg13_lv_pmos[ise] @n.xt.xc3_0.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc3_1.xpu1.nsg13_lv_pmos[ise] @n.xt.xc3_1.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc3_2.xpu2.nsg13_lv_pmos[ise] @n.xt.xc3_2.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc3_3.xpu1.nsg13_lv_pmos[ise] @n.xt.xc3_3.xpu1.nsg13_lv_pmos[ibe]
  let pullup = pullup - $d/16*1e12
end
let pulldown = 0
foreach d @n.xt.xc0_0.xpd2.nsg13_lv_nmos[ide] @n.xt.xc0_1.xpd1.nsg13_lv_nmos[ide] @n.xt.xc0_2.xpd2.nsg13_lv_nmos[ide] @n.xt.xc0_3.xpd1.nsg13_lv_nmos[ide] @n.xt.xc1_0.xpd1.nsg13_lv_nmos[ide] @n.xt.xc1_1.xpd2.nsg13_lv_nmos[ide] @n.xt.xc1_2.xpd1.nsg13_lv_nmos[ide] @n.xt.xc1_3.xpd2.nsg13_lv_nmos[ide] @n.xt.xc2_0.xpd2.nsg13_lv_nmos[ide] @n.xt.xc2_1.xpd1.nsg13_lv_nmos[ide] @n.xt.xc2_2.xpd2.nsg13_lv_nmos[ide] @n.xt.xc2_3.xpd1.nsg13_lv_nmos[ide] @n.xt.xc3_0.xpd1.nsg13_lv_nmos[ide] @n.xt.xc3_1.xpd2.nsg13_lv_nmos[ide] @n.xt.xc3_2.xpd1.nsg13_lv_nmos[ide] @n.xt.xc3_3.xpd2.nsg13_lv_nmos[ide]
  let pulldown = pulldown + $d/16*1e12
end
let access = 0
foreach d @n.xt.xc0_0.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_0.xax2.nsg13_lv_nmos[ide] @n.xt.xc0_1.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_1.xax2.nsg13_lv_nmos[ide] @n.xt.xc0_2.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_2.xax2.nsg13_lv_nmos[ide] @n.xt.xc0_3.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_3.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_0.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_0.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_1.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_1.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_2.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_2.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_3.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_3.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_0.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_0.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_1.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_1.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_2.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_2.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_3.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_3.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_0.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_0.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_1.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_1.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_2.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_2.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_3.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_3.xax2.nsg13_lv_nmos[ide]
  let access = access + $d/16*1e12
end
let readgate = 0
foreach d @n.xt.xc0_0.xrd.nsg13_lv_nmos[ige] @n.xt.xc0_1.xrd.nsg13_lv_nmos[ige] @n.xt.xc0_2.xrd.nsg13_lv_nmos[ige] @n.xt.xc0_3.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_0.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_1.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_2.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_3.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_0.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_1.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_2.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_3.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_0.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_1.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_2.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_3.xrd.nsg13_lv_nmos[ige]
  let readgate = readgate + $d/16*1e12
end
let footer = @n.xt.xg.xft.nsg13_lv_nmos[ide]/16*1e12
let driver = -(@n.xt.xg.xdp.nsg13_lv_pmos[ise] + @n.xt.xg.xdp.nsg13_lv_pmos[ibe])/16*1e12
let clamps = (@n.xt.xg.xcd.nsg13_lv_pmos[ide] + @n.xt.xg.xcl.nsg13_lv_pmos[ide])/16*1e12
let other = total - pullup - pulldown - access - readgate - driver
let footer_share = 100*footer/(footer + clamps)

if held = 32
  echo "i_tile_bit_pa = $&total"
  echo "vgnd_deep_mv = $&vgnd_deep"
  echo "vgnd_light_mv = $&vgnd_light"
  echo "i_pullup_off_pa = $&pullup"
  echo "i_pulldown_off_pa = $&pulldown"
  echo "i_access_pa = $&access"
  echo "i_read_gate_pa = $&readgate"
  echo "i_footer_driver_pa = $&driver"
  echo "i_other_pa = $&other"
  echo "i_footer_pa = $&footer"
  echo "i_clamps_pa = $&clamps"
  echo "footer_share_pct = $&footer_share"
end

* from the operating point: 5 ns asleep, then wake
tran 20p 12n
let held = 0
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q)
  let dv = $d
  if dv[length(dv) - 1] > 0.5
    let held = held + 1
  end
end
echo "bits_held_wake = $&held"

* wake: SLP at half supply to VGND below 50 mV
let half = v(VDD)[0]/2
meas tran vgnd_asleep find v(xt.vgnd) at=4.9n
meas tran t_slp_fall when v(SLP)=$&half fall=1
meas tran t_vgnd_low when v(xt.vgnd)=0.05 fall=1
let asleep = vgnd_asleep*1000
let wake = (t_vgnd_low - t_slp_fall)*1e9
echo "vgnd_asleep_mv = $&asleep"
echo "t_vgnd_50mv_ns = $&wake"
.endc

.end
