model tile_sleep: deep- and light-sleep current of one 4 x 4 tile at DC over temperature and supply, and the
* deep tile's wake (SLP falling to VGND below 50 mV) at the corner

.include macro/vhr_tile4x4.sp

* both tiles on one supply, swept; each tile and its held-high pins behind its own ammeter, whose current is then
* all that the tile draws
VSUP VS 0 {vdd}
VMD VS VD 0
VML VS VL 0
VSS VSS 0 0
* the deep tile's SLP steps from VD to 0 at 5 ns, through a source in series so that its current counts in VD's
VSTEP VD SLPD PWL(0 0 5n 0 5.05n {vdd})

* deep tile: wordlines low, write bitlines high, read bitlines parked low, light clamp off
XT VSS VSS VSS VSS VSS VSS VSS VSS VD VD VD VD VD VD VD VD VSS VSS VSS VSS SLPD VD VD VSS vhr_tile4x4
* light tile: LIGHT_N low
XL VSS VSS VSS VSS VSS VSS VSS VSS VL VL VL VL VL VL VL VL VSS VSS VSS VSS VL VSS VL VSS vhr_tile4x4

* checkerboard, Q = 1 where row + column is odd, low nodes near where the clamps hold VGND (as tile_sleep.sp)
.nodeset v(xt.xc0_0.qb)={vdd} v(xt.xc0_0.q)=0.3 v(xt.xc0_1.q)={vdd} v(xt.xc0_1.qb)=0.3 v(xt.xc0_2.qb)={vdd} v(xt.xc0_2.q)=0.3 v(xt.xc0_3.q)={vdd} v(xt.xc0_3.qb)=0.3
.nodeset v(xt.xc1_0.q)={vdd} v(xt.xc1_0.qb)=0.3 v(xt.xc1_1.qb)={vdd} v(xt.xc1_1.q)=0.3 v(xt.xc1_2.q)={vdd} v(xt.xc1_2.qb)=0.3 v(xt.xc1_3.qb)={vdd} v(xt.xc1_3.q)=0.3
.nodeset v(xt.xc2_0.qb)={vdd} v(xt.xc2_0.q)=0.3 v(xt.xc2_1.q)={vdd} v(xt.xc2_1.qb)=0.3 v(xt.xc2_2.qb)={vdd} v(xt.xc2_2.q)=0.3 v(xt.xc2_3.q)={vdd} v(xt.xc2_3.qb)=0.3
.nodeset v(xt.xc3_0.q)={vdd} v(xt.xc3_0.qb)=0.3 v(xt.xc3_1.qb)={vdd} v(xt.xc3_1.q)=0.3 v(xt.xc3_2.q)={vdd} v(xt.xc3_2.qb)=0.3 v(xt.xc3_3.qb)={vdd} v(xt.xc3_3.q)=0.3
.nodeset v(xl.xc0_0.qb)={vdd} v(xl.xc0_0.q)=0.3 v(xl.xc0_1.q)={vdd} v(xl.xc0_1.qb)=0.3 v(xl.xc0_2.qb)={vdd} v(xl.xc0_2.q)=0.3 v(xl.xc0_3.q)={vdd} v(xl.xc0_3.qb)=0.3
.nodeset v(xl.xc1_0.q)={vdd} v(xl.xc1_0.qb)=0.3 v(xl.xc1_1.qb)={vdd} v(xl.xc1_1.q)=0.3 v(xl.xc1_2.q)={vdd} v(xl.xc1_2.qb)=0.3 v(xl.xc1_3.qb)={vdd} v(xl.xc1_3.q)=0.3
.nodeset v(xl.xc2_0.qb)={vdd} v(xl.xc2_0.q)=0.3 v(xl.xc2_1.q)={vdd} v(xl.xc2_1.qb)=0.3 v(xl.xc2_2.qb)={vdd} v(xl.xc2_2.q)=0.3 v(xl.xc2_3.q)={vdd} v(xl.xc2_3.qb)=0.3
.nodeset v(xl.xc3_0.q)={vdd} v(xl.xc3_0.qb)=0.3 v(xl.xc3_1.qb)={vdd} v(xl.xc3_1.q)=0.3 v(xl.xc3_2.q)={vdd} v(xl.xc3_2.qb)=0.3 v(xl.xc3_3.qb)={vdd} v(xl.xc3_3.q)=0.3

.save v(VS) v(VD) v(VL) v(SLPD) v(xt.vgnd) v(xl.vgnd) i(VMD) i(VML)
.save v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.xc0_1.q) v(xt.xc0_1.qb) v(xt.xc0_2.q) v(xt.xc0_2.qb) v(xt.xc0_3.q) v(xt.xc0_3.qb) v(xt.xc1_0.q) v(xt.xc1_0.qb) v(xt.xc1_1.q) v(xt.xc1_1.qb) v(xt.xc1_2.q) v(xt.xc1_2.qb) v(xt.xc1_3.q) v(xt.xc1_3.qb) v(xt.xc2_0.q) v(xt.xc2_0.qb) v(xt.xc2_1.q) v(xt.xc2_1.qb) v(xt.xc2_2.q) v(xt.xc2_2.qb) v(xt.xc2_3.q) v(xt.xc2_3.qb) v(xt.xc3_0.q) v(xt.xc3_0.qb) v(xt.xc3_1.q) v(xt.xc3_1.qb) v(xt.xc3_2.q) v(xt.xc3_2.qb) v(xt.xc3_3.q) v(xt.xc3_3.qb) v(xl.xc0_0.q) v(xl.xc0_0.qb) v(xl.xc0_1.q) v(xl.xc0_1.qb) v(xl.xc0_2.q) v(xl.xc0_2.qb) v(xl.xc0_3.q) v(xl.xc0_3.qb) v(xl.xc1_0.q) v(xl.xc1_0.qb) v(xl.xc1_1.q) v(xl.xc1_1.qb) v(xl.xc1_2.q) v(xl.xc1_2.qb) v(xl.xc1_3.q) v(xl.xc1_3.qb) v(xl.xc2_0.q) v(xl.xc2_0.qb) v(xl.xc2_1.q) v(xl.xc2_1.qb) v(xl.xc2_2.q) v(xl.xc2_2.qb) v(xl.xc2_3.q) v(xl.xc2_3.qb) v(xl.xc3_0.q) v(xl.xc3_0.qb) v(xl.xc3_1.q) v(xl.xc3_1.qb) v(xl.xc3_2.q) v(xl.xc3_2.qb) v(xl.xc3_3.q) v(xl.xc3_3.qb)

.control
* wake at the corner: from the deep operating point, SLP falls at 5 ns
op
let vdd_v = v(VD)
set vdd_s = "$&vdd_v"
tran 10p 25n 0 50p
let half = $vdd_s / 2
set half_s = "$&half"
meas tran t_slp_fall when v(SLPD)=$half_s fall=1
meas tran t_vgnd_low when v(xt.vgnd)=0.05 fall=1
let wake = (t_vgnd_low - t_slp_fall) * 1e9
echo "t_vgnd_ns $&wake"

* the fit's grid: five temperatures, each a sweep of the supply by continuation from the held state (an
* operating point at each supply from the nodesets alone may land on another state); then two points the fit
* does not use, the last of their own sweeps
foreach t -40 -10 27 55 85
  option temp=$t
  dc VSUP 1.08 1.32 0.12
  set tc = $t
  set last = 0
  let i_deep = i(VMD) / 16 * 1e12
  let i_light = i(VML) / 16 * 1e12
  let vgd = v(xt.vgnd) * 1000
  let vgl = v(xl.vgnd) * 1000
  let sup = v(VS)
  let held = sup * 0
  foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q) v(xl.xc0_0.qb)-v(xl.xc0_0.q) v(xl.xc0_1.q)-v(xl.xc0_1.qb) v(xl.xc0_2.qb)-v(xl.xc0_2.q) v(xl.xc0_3.q)-v(xl.xc0_3.qb) v(xl.xc1_0.q)-v(xl.xc1_0.qb) v(xl.xc1_1.qb)-v(xl.xc1_1.q) v(xl.xc1_2.q)-v(xl.xc1_2.qb) v(xl.xc1_3.qb)-v(xl.xc1_3.q) v(xl.xc2_0.qb)-v(xl.xc2_0.q) v(xl.xc2_1.q)-v(xl.xc2_1.qb) v(xl.xc2_2.qb)-v(xl.xc2_2.q) v(xl.xc2_3.q)-v(xl.xc2_3.qb) v(xl.xc3_0.q)-v(xl.xc3_0.qb) v(xl.xc3_1.qb)-v(xl.xc3_1.q) v(xl.xc3_2.q)-v(xl.xc3_2.qb) v(xl.xc3_3.qb)-v(xl.xc3_3.q)
    let dd = $d
    let held = held + (dd gt 0.5)
  end
  let k = 0
  if $last = 1
    let k = length(sup) - 1
  end
  while k < length(sup)
    let p1 = sup[k]
    let p2 = i_deep[k]
    let p3 = i_light[k]
    let p4 = held[k]
    let p5 = vgd[k]
    let p6 = vgl[k]
    echo "leak_point $tc $&p1 $&p2 $&p3 $&p4 $&p5 $&p6"
    let k = k + 1
  end
end
option temp=0
dc VSUP 1.08 1.14 0.06
set tc = 0
set last = 1
let i_deep = i(VMD) / 16 * 1e12
let i_light = i(VML) / 16 * 1e12
let vgd = v(xt.vgnd) * 1000
let vgl = v(xl.vgnd) * 1000
let sup = v(VS)
let held = sup * 0
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q) v(xl.xc0_0.qb)-v(xl.xc0_0.q) v(xl.xc0_1.q)-v(xl.xc0_1.qb) v(xl.xc0_2.qb)-v(xl.xc0_2.q) v(xl.xc0_3.q)-v(xl.xc0_3.qb) v(xl.xc1_0.q)-v(xl.xc1_0.qb) v(xl.xc1_1.qb)-v(xl.xc1_1.q) v(xl.xc1_2.q)-v(xl.xc1_2.qb) v(xl.xc1_3.qb)-v(xl.xc1_3.q) v(xl.xc2_0.qb)-v(xl.xc2_0.q) v(xl.xc2_1.q)-v(xl.xc2_1.qb) v(xl.xc2_2.qb)-v(xl.xc2_2.q) v(xl.xc2_3.q)-v(xl.xc2_3.qb) v(xl.xc3_0.q)-v(xl.xc3_0.qb) v(xl.xc3_1.qb)-v(xl.xc3_1.q) v(xl.xc3_2.q)-v(xl.xc3_2.qb) v(xl.xc3_3.qb)-v(xl.xc3_3.q)
  let dd = $d
  let held = held + (dd gt 0.5)
end
let k = 0
if $last = 1
  let k = length(sup) - 1
end
while k < length(sup)
  let p1 = sup[k]
  let p2 = i_deep[k]
  let p3 = i_light[k]
  let p4 = held[k]
  let p5 = vgd[k]
  let p6 = vgl[k]
  echo "leak_point $tc $&p1 $&p2 $&p3 $&p4 $&p5 $&p6"
  let k = k + 1
end
option temp=60
dc VSUP 1.08 1.26 0.06
set tc = 60
set last = 1
let i_deep = i(VMD) / 16 * 1e12
let i_light = i(VML) / 16 * 1e12
let vgd = v(xt.vgnd) * 1000
let vgl = v(xl.vgnd) * 1000
let sup = v(VS)
let held = sup * 0
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q) v(xl.xc0_0.qb)-v(xl.xc0_0.q) v(xl.xc0_1.q)-v(xl.xc0_1.qb) v(xl.xc0_2.qb)-v(xl.xc0_2.q) v(xl.xc0_3.q)-v(xl.xc0_3.qb) v(xl.xc1_0.q)-v(xl.xc1_0.qb) v(xl.xc1_1.qb)-v(xl.xc1_1.q) v(xl.xc1_2.q)-v(xl.xc1_2.qb) v(xl.xc1_3.qb)-v(xl.xc1_3.q) v(xl.xc2_0.qb)-v(xl.xc2_0.q) v(xl.xc2_1.q)-v(xl.xc2_1.qb) v(xl.xc2_2.qb)-v(xl.xc2_2.q) v(xl.xc2_3.q)-v(xl.xc2_3.qb) v(xl.xc3_0.q)-v(xl.xc3_0.qb) v(xl.xc3_1.qb)-v(xl.xc3_1.q) v(xl.xc3_2.q)-v(xl.xc3_2.qb) v(xl.xc3_3.qb)-v(xl.xc3_3.q)
  let dd = $d
  let held = held + (dd gt 0.5)
end
let k = 0
if $last = 1
  let k = length(sup) - 1
end
while k < length(sup)
  let p1 = sup[k]
  let p2 = i_deep[k]
  let p3 = i_light[k]
  let p4 = held[k]
  let p5 = vgd[k]
  let p6 = vgl[k]
  echo "leak_point $tc $&p1 $&p2 $&p3 $&p4 $&p5 $&p6"
  let k = k + 1
end
.endc

.end
