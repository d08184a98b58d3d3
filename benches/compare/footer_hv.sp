footer_hv: the tile with an sg13_hv footer against the product tile, deep and light sleep, then the deep tiles wake
* typed out by benches/compare/gen_compare.py, edit the generator and not this file

* the product's two tiles, their drivers and nodesets (XT deep, XL light), SLP of XT falling at 5 ns
.include benches/blocks/tile_sleep.sp
.include benches/compare/vhr_gate_hv.sp
.include benches/compare/vhr_tile4x4_hv.sp

* the same two tiles with the hv footer, on supplies of their own
VDDH VDDH 0 {vdd}
VDDHL VDDHL 0 {vdd}
XBSLPH SLPH_D SLP_IN VDDB VSS sg13g2_buf_1
XBLIGHTH LIGHTH_D HIGH_IN VDDB VSS sg13g2_buf_1
XBWBLH WBLH_D HIGH_IN VDDB VSS sg13g2_buf_1
VMSLPH SLPH_D SLPH 0
VMLIGHTH LIGHTH_D LIGHTH 0
VMWBLH WBLH_D WBLH 0
XH WL WL WL WL WL WL WL WL WBLH WBLH WBLH WBLH WBLH WBLH WBLH WBLH RBL RBL RBL RBL SLPH LIGHTH VDDH VSS vhr_tile4x4_hv
XHL WL WL WL WL WL WL WL WL WBLL WBLL WBLL WBLL WBLL WBLL WBLL WBLL RBL RBL RBL RBL SLPL LIGHTL VDDHL VSS vhr_tile4x4_hv

.nodeset v(xh.xc0_0.qb)={vdd} v(xh.xc0_0.q)=0.3 v(xh.xc0_1.q)={vdd} v(xh.xc0_1.qb)=0.3 v(xh.xc0_2.qb)={vdd} v(xh.xc0_2.q)=0.3 v(xh.xc0_3.q)={vdd} v(xh.xc0_3.qb)=0.3
.nodeset v(xh.xc1_0.q)={vdd} v(xh.xc1_0.qb)=0.3 v(xh.xc1_1.qb)={vdd} v(xh.xc1_1.q)=0.3 v(xh.xc1_2.q)={vdd} v(xh.xc1_2.qb)=0.3 v(xh.xc1_3.qb)={vdd} v(xh.xc1_3.q)=0.3
.nodeset v(xh.xc2_0.qb)={vdd} v(xh.xc2_0.q)=0.3 v(xh.xc2_1.q)={vdd} v(xh.xc2_1.qb)=0.3 v(xh.xc2_2.qb)={vdd} v(xh.xc2_2.q)=0.3 v(xh.xc2_3.q)={vdd} v(xh.xc2_3.qb)=0.3
.nodeset v(xh.xc3_0.q)={vdd} v(xh.xc3_0.qb)=0.3 v(xh.xc3_1.qb)={vdd} v(xh.xc3_1.q)=0.3 v(xh.xc3_2.q)={vdd} v(xh.xc3_2.qb)=0.3 v(xh.xc3_3.qb)={vdd} v(xh.xc3_3.q)=0.3
.nodeset v(xhl.xc0_0.qb)={vdd} v(xhl.xc0_0.q)=0.3 v(xhl.xc0_1.q)={vdd} v(xhl.xc0_1.qb)=0.3 v(xhl.xc0_2.qb)={vdd} v(xhl.xc0_2.q)=0.3 v(xhl.xc0_3.q)={vdd} v(xhl.xc0_3.qb)=0.3
.nodeset v(xhl.xc1_0.q)={vdd} v(xhl.xc1_0.qb)=0.3 v(xhl.xc1_1.qb)={vdd} v(xhl.xc1_1.q)=0.3 v(xhl.xc1_2.q)={vdd} v(xhl.xc1_2.qb)=0.3 v(xhl.xc1_3.qb)={vdd} v(xhl.xc1_3.q)=0.3
.nodeset v(xhl.xc2_0.qb)={vdd} v(xhl.xc2_0.q)=0.3 v(xhl.xc2_1.q)={vdd} v(xhl.xc2_1.qb)=0.3 v(xhl.xc2_2.qb)={vdd} v(xhl.xc2_2.q)=0.3 v(xhl.xc2_3.q)={vdd} v(xhl.xc2_3.qb)=0.3
.nodeset v(xhl.xc3_0.q)={vdd} v(xhl.xc3_0.qb)=0.3 v(xhl.xc3_1.qb)={vdd} v(xhl.xc3_1.q)=0.3 v(xhl.xc3_2.q)={vdd} v(xhl.xc3_2.qb)=0.3 v(xhl.xc3_3.qb)={vdd} v(xhl.xc3_3.q)=0.3
.save v(SLPH) v(xh.vgnd) v(xhl.vgnd) i(VDDH) i(VDDHL) i(VDDL) i(VMSLPH) i(VMLIGHTH) i(VMWBLH) v(xh.xc0_0.qb) v(xh.xc0_0.q) v(xh.xc0_1.q) v(xh.xc0_1.qb) v(xh.xc0_2.qb) v(xh.xc0_2.q) v(xh.xc0_3.q) v(xh.xc0_3.qb) v(xh.xc1_0.q) v(xh.xc1_0.qb) v(xh.xc1_1.qb) v(xh.xc1_1.q) v(xh.xc1_2.q) v(xh.xc1_2.qb) v(xh.xc1_3.qb) v(xh.xc1_3.q) v(xh.xc2_0.qb) v(xh.xc2_0.q) v(xh.xc2_1.q) v(xh.xc2_1.qb) v(xh.xc2_2.qb) v(xh.xc2_2.q) v(xh.xc2_3.q) v(xh.xc2_3.qb) v(xh.xc3_0.q) v(xh.xc3_0.qb) v(xh.xc3_1.qb) v(xh.xc3_1.q) v(xh.xc3_2.q) v(xh.xc3_2.qb) v(xh.xc3_3.qb) v(xh.xc3_3.q) v(xhl.xc0_0.qb) v(xhl.xc0_0.q) v(xhl.xc0_1.q) v(xhl.xc0_1.qb) v(xhl.xc0_2.qb) v(xhl.xc0_2.q) v(xhl.xc0_3.q) v(xhl.xc0_3.qb) v(xhl.xc1_0.q) v(xhl.xc1_0.qb) v(xhl.xc1_1.qb) v(xhl.xc1_1.q) v(xhl.xc1_2.q) v(xhl.xc1_2.qb) v(xhl.xc1_3.qb) v(xhl.xc1_3.q) v(xhl.xc2_0.qb) v(xhl.xc2_0.q) v(xhl.xc2_1.q) v(xhl.xc2_1.qb) v(xhl.xc2_2.qb) v(xhl.xc2_2.q) v(xhl.xc2_3.q) v(xhl.xc2_3.qb) v(xhl.xc3_0.q) v(xhl.xc3_0.qb) v(xhl.xc3_1.qb) v(xhl.xc3_1.q) v(xhl.xc3_2.q) v(xhl.xc3_2.qb) v(xhl.xc3_3.qb) v(xhl.xc3_3.q)

.control
op
let held = 0
if v(xt.xc0_0.qb)-v(xt.xc0_0.q) > 0.5
  let held = held + 1
end
if v(xt.xc0_1.q)-v(xt.xc0_1.qb) > 0.5
  let held = held + 1
end
if v(xt.xc0_2.qb)-v(xt.xc0_2.q) > 0.5
  let held = held + 1
end
if v(xt.xc0_3.q)-v(xt.xc0_3.qb) > 0.5
  let held = held + 1
end
if v(xt.xc1_0.q)-v(xt.xc1_0.qb) > 0.5
  let held = held + 1
end
if v(xt.xc1_1.qb)-v(xt.xc1_1.q) > 0.5
  let held = held + 1
end
if v(xt.xc1_2.q)-v(xt.xc1_2.qb) > 0.5
  let held = held + 1
end
if v(xt.xc1_3.qb)-v(xt.xc1_3.q) > 0.5
  let held = held + 1
end
if v(xt.xc2_0.qb)-v(xt.xc2_0.q) > 0.5
  let held = held + 1
end
if v(xt.xc2_1.q)-v(xt.xc2_1.qb) > 0.5
  let held = held + 1
end
if v(xt.xc2_2.qb)-v(xt.xc2_2.q) > 0.5
  let held = held + 1
end
if v(xt.xc2_3.q)-v(xt.xc2_3.qb) > 0.5
  let held = held + 1
end
if v(xt.xc3_0.q)-v(xt.xc3_0.qb) > 0.5
  let held = held + 1
end
if v(xt.xc3_1.qb)-v(xt.xc3_1.q) > 0.5
  let held = held + 1
end
if v(xt.xc3_2.q)-v(xt.xc3_2.qb) > 0.5
  let held = held + 1
end
if v(xt.xc3_3.qb)-v(xt.xc3_3.q) > 0.5
  let held = held + 1
end
if v(xl.xc0_0.qb)-v(xl.xc0_0.q) > 0.5
  let held = held + 1
end
if v(xl.xc0_1.q)-v(xl.xc0_1.qb) > 0.5
  let held = held + 1
end
if v(xl.xc0_2.qb)-v(xl.xc0_2.q) > 0.5
  let held = held + 1
end
if v(xl.xc0_3.q)-v(xl.xc0_3.qb) > 0.5
  let held = held + 1
end
if v(xl.xc1_0.q)-v(xl.xc1_0.qb) > 0.5
  let held = held + 1
end
if v(xl.xc1_1.qb)-v(xl.xc1_1.q) > 0.5
  let held = held + 1
end
if v(xl.xc1_2.q)-v(xl.xc1_2.qb) > 0.5
  let held = held + 1
end
if v(xl.xc1_3.qb)-v(xl.xc1_3.q) > 0.5
  let held = held + 1
end
if v(xl.xc2_0.qb)-v(xl.xc2_0.q) > 0.5
  let held = held + 1
end
if v(xl.xc2_1.q)-v(xl.xc2_1.qb) > 0.5
  let held = held + 1
end
if v(xl.xc2_2.qb)-v(xl.xc2_2.q) > 0.5
  let held = held + 1
end
if v(xl.xc2_3.q)-v(xl.xc2_3.qb) > 0.5
  let held = held + 1
end
if v(xl.xc3_0.q)-v(xl.xc3_0.qb) > 0.5
  let held = held + 1
end
if v(xl.xc3_1.qb)-v(xl.xc3_1.q) > 0.5
  let held = held + 1
end
if v(xl.xc3_2.q)-v(xl.xc3_2.qb) > 0.5
  let held = held + 1
end
if v(xl.xc3_3.qb)-v(xl.xc3_3.q) > 0.5
  let held = held + 1
end
if v(xh.xc0_0.qb)-v(xh.xc0_0.q) > 0.5
  let held = held + 1
end
if v(xh.xc0_1.q)-v(xh.xc0_1.qb) > 0.5
  let held = held + 1
end
if v(xh.xc0_2.qb)-v(xh.xc0_2.q) > 0.5
  let held = held + 1
end
if v(xh.xc0_3.q)-v(xh.xc0_3.qb) > 0.5
  let held = held + 1
end
if v(xh.xc1_0.q)-v(xh.xc1_0.qb) > 0.5
  let held = held + 1
end
if v(xh.xc1_1.qb)-v(xh.xc1_1.q) > 0.5
  let held = held + 1
end
if v(xh.xc1_2.q)-v(xh.xc1_2.qb) > 0.5
  let held = held + 1
end
if v(xh.xc1_3.qb)-v(xh.xc1_3.q) > 0.5
  let held = held + 1
end
if v(xh.xc2_0.qb)-v(xh.xc2_0.q) > 0.5
  let held = held + 1
end
if v(xh.xc2_1.q)-v(xh.xc2_1.qb) > 0.5
  let held = held + 1
end
if v(xh.xc2_2.qb)-v(xh.xc2_2.q) > 0.5
  let held = held + 1
end
if v(xh.xc2_3.q)-v(xh.xc2_3.qb) > 0.5
  let held = held + 1
end
if v(xh.xc3_0.q)-v(xh.xc3_0.qb) > 0.5
  let held = held + 1
end
if v(xh.xc3_1.qb)-v(xh.xc3_1.q) > 0.5
  let held = held + 1
end
if v(xh.xc3_2.q)-v(xh.xc3_2.qb) > 0.5
  let held = held + 1
end
if v(xh.xc3_3.qb)-v(xh.xc3_3.q) > 0.5
  let held = held + 1
end
if v(xhl.xc0_0.qb)-v(xhl.xc0_0.q) > 0.5
  let held = held + 1
end
if v(xhl.xc0_1.q)-v(xhl.xc0_1.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc0_2.qb)-v(xhl.xc0_2.q) > 0.5
  let held = held + 1
end
if v(xhl.xc0_3.q)-v(xhl.xc0_3.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc1_0.q)-v(xhl.xc1_0.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc1_1.qb)-v(xhl.xc1_1.q) > 0.5
  let held = held + 1
end
if v(xhl.xc1_2.q)-v(xhl.xc1_2.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc1_3.qb)-v(xhl.xc1_3.q) > 0.5
  let held = held + 1
end
if v(xhl.xc2_0.qb)-v(xhl.xc2_0.q) > 0.5
  let held = held + 1
end
if v(xhl.xc2_1.q)-v(xhl.xc2_1.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc2_2.qb)-v(xhl.xc2_2.q) > 0.5
  let held = held + 1
end
if v(xhl.xc2_3.q)-v(xhl.xc2_3.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc3_0.q)-v(xhl.xc3_0.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc3_1.qb)-v(xhl.xc3_1.q) > 0.5
  let held = held + 1
end
if v(xhl.xc3_2.q)-v(xhl.xc3_2.qb) > 0.5
  let held = held + 1
end
if v(xhl.xc3_3.qb)-v(xhl.xc3_3.q) > 0.5
  let held = held + 1
end
echo "bits_held_op = $&held"
* per bit: the tile's supply and what its high pins feed it; the light tiles have no ammeters on their pins,
* which feed them alike
let lv_deep = (-i(VDD) - i(VMSLP) - i(VMLIGHT) - i(VMWBL))/16*1e12
let hv_deep = (-i(VDDH) - i(VMSLPH) - i(VMLIGHTH) - i(VMWBLH))/16*1e12
let lv_light = -i(VDDL)/16*1e12
let hv_light = -i(VDDHL)/16*1e12
let lv_vgnd_deep = v(xt.vgnd)*1000
let hv_vgnd_deep = v(xh.vgnd)*1000
let lv_vgnd_light = v(xl.vgnd)*1000
let hv_vgnd_light = v(xhl.vgnd)*1000
if held = 64
  echo "i_lv_deep_bit_pa = $&lv_deep"
  echo "i_hv_deep_bit_pa = $&hv_deep"
  echo "i_lv_light_bit_pa = $&lv_light"
  echo "i_hv_light_bit_pa = $&hv_light"
  echo "lv_vgnd_deep_mv = $&lv_vgnd_deep"
  echo "hv_vgnd_deep_mv = $&hv_vgnd_deep"
  echo "lv_vgnd_light_mv = $&lv_vgnd_light"
  echo "hv_vgnd_light_mv = $&hv_vgnd_light"
end

* from the operating point: 5 ns asleep, then both deep tiles wake; SLP at half supply to VGND below 50 mV
tran 20p 12n
let half = v(VDD)[0]/2
meas tran t_slp_fall when v(SLP)=$&half fall=1
meas tran t_slph_fall when v(SLPH)=$&half fall=1
meas tran t_lv_low when v(xt.vgnd)=0.05 fall=1
meas tran t_hv_low when v(xh.vgnd)=0.05 fall=1
let lv_wake = (t_lv_low - t_slp_fall)*1e9
let hv_wake = (t_hv_low - t_slph_fall)*1e9
echo "t_lv_wake_ns = $&lv_wake"
echo "t_hv_wake_ns = $&hv_wake"
.endc

.end
