tile_leak: deep-sleep current of one 4 x 4 tile from its terminals, then the deep tile wakes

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

if held = 32
  echo "i_tile_bit_pa = $&total"
  echo "vgnd_deep_mv = $&vgnd_deep"
  echo "vgnd_light_mv = $&vgnd_light"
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
