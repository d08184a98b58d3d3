model tile_sleep: deep- and light-sleep current of one 4 x 4 tile at DC over temperature and supply, and the
* deep tile's wake (SLP falling to VGND below 50 mV) at the corner

.include macro/vhr_tile4x4.sp

* each tile and its held-high pins on one source, whose current is then all that the tile draws
VD VD 0 {vdd}
VL VL 0 {vdd}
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

.save v(VD) v(VL) v(SLPD) v(xt.vgnd) v(xl.vgnd) i(VD) i(VL)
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

* the fit's grid: three temperatures by three supplies
foreach t -40 27 85
  option temp=$t
  foreach v 1.08 1.20 1.32
    alter VD dc=$v
    alter VL dc=$v
    op
    let i_deep = -i(VD) / 16 * 1e12
    let i_light = -i(VL) / 16 * 1e12
    let held = 0
    foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q) v(xl.xc0_0.qb)-v(xl.xc0_0.q) v(xl.xc0_1.q)-v(xl.xc0_1.qb) v(xl.xc0_2.qb)-v(xl.xc0_2.q) v(xl.xc0_3.q)-v(xl.xc0_3.qb) v(xl.xc1_0.q)-v(xl.xc1_0.qb) v(xl.xc1_1.qb)-v(xl.xc1_1.q) v(xl.xc1_2.q)-v(xl.xc1_2.qb) v(xl.xc1_3.qb)-v(xl.xc1_3.q) v(xl.xc2_0.qb)-v(xl.xc2_0.q) v(xl.xc2_1.q)-v(xl.xc2_1.qb) v(xl.xc2_2.qb)-v(xl.xc2_2.q) v(xl.xc2_3.q)-v(xl.xc2_3.qb) v(xl.xc3_0.q)-v(xl.xc3_0.qb) v(xl.xc3_1.qb)-v(xl.xc3_1.q) v(xl.xc3_2.q)-v(xl.xc3_2.qb) v(xl.xc3_3.qb)-v(xl.xc3_3.q)
      if $d > 0.5
        let held = held + 1
      end
    end
    let vgd = v(xt.vgnd) * 1000
    let vgl = v(xl.vgnd) * 1000
    echo "leak_point $t $v $&i_deep $&i_light $&held $&vgd $&vgl"
  end
end
* two points the fit does not use
option temp=0
alter VD dc=1.14
alter VL dc=1.14
op
let i_deep = -i(VD) / 16 * 1e12
let i_light = -i(VL) / 16 * 1e12
let held = 0
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q) v(xl.xc0_0.qb)-v(xl.xc0_0.q) v(xl.xc0_1.q)-v(xl.xc0_1.qb) v(xl.xc0_2.qb)-v(xl.xc0_2.q) v(xl.xc0_3.q)-v(xl.xc0_3.qb) v(xl.xc1_0.q)-v(xl.xc1_0.qb) v(xl.xc1_1.qb)-v(xl.xc1_1.q) v(xl.xc1_2.q)-v(xl.xc1_2.qb) v(xl.xc1_3.qb)-v(xl.xc1_3.q) v(xl.xc2_0.qb)-v(xl.xc2_0.q) v(xl.xc2_1.q)-v(xl.xc2_1.qb) v(xl.xc2_2.qb)-v(xl.xc2_2.q) v(xl.xc2_3.q)-v(xl.xc2_3.qb) v(xl.xc3_0.q)-v(xl.xc3_0.qb) v(xl.xc3_1.qb)-v(xl.xc3_1.q) v(xl.xc3_2.q)-v(xl.xc3_2.qb) v(xl.xc3_3.qb)-v(xl.xc3_3.q)
  if $d > 0.5
    let held = held + 1
  end
end
let vgd = v(xt.vgnd) * 1000
let vgl = v(xl.vgnd) * 1000
echo "leak_point 0 1.14 $&i_deep $&i_light $&held $&vgd $&vgl"
option temp=60
alter VD dc=1.26
alter VL dc=1.26
op
let i_deep = -i(VD) / 16 * 1e12
let i_light = -i(VL) / 16 * 1e12
let held = 0
foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q) v(xl.xc0_0.qb)-v(xl.xc0_0.q) v(xl.xc0_1.q)-v(xl.xc0_1.qb) v(xl.xc0_2.qb)-v(xl.xc0_2.q) v(xl.xc0_3.q)-v(xl.xc0_3.qb) v(xl.xc1_0.q)-v(xl.xc1_0.qb) v(xl.xc1_1.qb)-v(xl.xc1_1.q) v(xl.xc1_2.q)-v(xl.xc1_2.qb) v(xl.xc1_3.qb)-v(xl.xc1_3.q) v(xl.xc2_0.qb)-v(xl.xc2_0.q) v(xl.xc2_1.q)-v(xl.xc2_1.qb) v(xl.xc2_2.qb)-v(xl.xc2_2.q) v(xl.xc2_3.q)-v(xl.xc2_3.qb) v(xl.xc3_0.q)-v(xl.xc3_0.qb) v(xl.xc3_1.qb)-v(xl.xc3_1.q) v(xl.xc3_2.q)-v(xl.xc3_2.qb) v(xl.xc3_3.qb)-v(xl.xc3_3.q)
  if $d > 0.5
    let held = held + 1
  end
end
let vgd = v(xt.vgnd) * 1000
let vgl = v(xl.vgnd) * 1000
echo "leak_point 60 1.26 $&i_deep $&i_light $&held $&vgd $&vgl"
.endc

.end
