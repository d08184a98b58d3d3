tile_split: per-device split of one sleeping tile's current, schematic only

.include benches/blocks/tile_sleep.sp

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
foreach d @n.xt.xc0_0.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc0_0.xcore.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc0_1.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc0_1.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc0_2.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc0_2.xcore.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc0_3.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc0_3.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc1_0.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc1_0.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc1_1.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc1_1.xcore.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc1_2.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc1_2.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc1_3.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc1_3.xcore.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc2_0.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc2_0.xcore.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc2_1.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc2_1.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc2_2.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc2_2.xcore.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc2_3.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc2_3.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc3_0.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc3_0.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc3_1.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc3_1.xcore.xpu1.nsg13_lv_pmos[ibe] @n.xt.xc3_2.xcore.xpu2.nsg13_lv_pmos[ise] @n.xt.xc3_2.xcore.xpu2.nsg13_lv_pmos[ibe] @n.xt.xc3_3.xcore.xpu1.nsg13_lv_pmos[ise] @n.xt.xc3_3.xcore.xpu1.nsg13_lv_pmos[ibe]
  let pullup = pullup - $d/16*1e12
end
let pulldown = 0
foreach d @n.xt.xc0_0.xcore.xpd2.nsg13_lv_nmos[ide] @n.xt.xc0_1.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc0_2.xcore.xpd2.nsg13_lv_nmos[ide] @n.xt.xc0_3.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc1_0.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc1_1.xcore.xpd2.nsg13_lv_nmos[ide] @n.xt.xc1_2.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc1_3.xcore.xpd2.nsg13_lv_nmos[ide] @n.xt.xc2_0.xcore.xpd2.nsg13_lv_nmos[ide] @n.xt.xc2_1.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc2_2.xcore.xpd2.nsg13_lv_nmos[ide] @n.xt.xc2_3.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc3_0.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc3_1.xcore.xpd2.nsg13_lv_nmos[ide] @n.xt.xc3_2.xcore.xpd1.nsg13_lv_nmos[ide] @n.xt.xc3_3.xcore.xpd2.nsg13_lv_nmos[ide]
  let pulldown = pulldown + $d/16*1e12
end
let access = 0
foreach d @n.xt.xc0_0.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_0.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc0_1.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_1.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc0_2.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_2.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc0_3.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc0_3.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_0.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_0.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_1.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_1.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_2.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_2.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc1_3.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc1_3.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_0.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_0.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_1.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_1.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_2.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_2.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc2_3.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc2_3.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_0.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_0.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_1.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_1.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_2.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_2.xcore.xax2.nsg13_lv_nmos[ide] @n.xt.xc3_3.xcore.xax1.nsg13_lv_nmos[ide] @n.xt.xc3_3.xcore.xax2.nsg13_lv_nmos[ide]
  let access = access + $d/16*1e12
end
let readgate = 0
foreach d @n.xt.xc0_0.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc0_1.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc0_2.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc0_3.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_0.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_1.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_2.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc1_3.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_0.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_1.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_2.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc2_3.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_0.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_1.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_2.xcore.xrd.nsg13_lv_nmos[ige] @n.xt.xc3_3.xcore.xrd.nsg13_lv_nmos[ige]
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
.endc

.end
