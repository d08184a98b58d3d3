model periph_deep: the periphery's current in deep sleep, powered down, at DC over temperature and supply, and its
* settled state at the corner, which periph_wake.sp starts from

.include benches/model/periph_off.sp

* VP is the macro's supply, VDD and the header's; the pins are on sources of their own, whose current the macro's
* figure leaves out as the leak bench does: CLK, address, enables and data low, SLEEP, DEEP and RST_N high with VP
VSS VSS 0 0
VP VP 0 {vdd}
ESLEEP SLEEP 0 VP 0 1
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

* DS set and VDDP down, as the controller's k+2 left them; every node of VDDP then settles near its own low level
.nodeset v(ds)={vdd} v(xaon.dsb)=0 v(hdrg)={vdd} v(xaon.isob)=0 v(iso)={vdd} v(xaon.vokn)={vdd}
.nodeset v(slp)={vdd} v(park)={vdd} v(light_n)={vdd} v(rdy)=0 v(rsti_n)=0 v(vddp)=0
.option klu

.control
* an operating point alone does not converge at -40 C, where the off devices leave the powered-down periphery
* nearly floating: each sweep of temperature starts at 22.5 C, a grid temperature where it does, and every point
* starts from the last
* the settled state at the corner's supply and temperature; model_run.py types the corner's temperature in
dc temp 22.5 27 0.5625
set wr_singlescale
set wr_vecnames
wrdata periph_deep_state.txt all
let i_corner = -i(VP) * 1e12
let p0 = i_corner[length(i_corner) - 1]
echo "pdeep_corner_pa $&p0"
* the fit's grid: 1.08, 1.20 and 1.32 V swept inside, temperature outside from 22.5 C up to 85 C, then down to
* -40 C, by 7.8125 C, every fourth temperature printed (-40, -8.75, 22.5, 53.75 and 85 C): at ss_cold steps of
* 31.25 C landed on -555 nA at -40 C and 1.08 V
foreach tstop 85 -40
  if $tstop > 0
    set tstep = 7.8125
    set kfirst = 0
  else
    set tstep = -7.8125
    set kfirst = 12
  end
  dc VP 1.08 1.32 0.12 TEMP 22.5 $tstop $tstep
  let sup = v(VP)
  let i_p = -i(VP) * 1e12
  let vddp_mv = v(vddp) * 1e3
  let held = sup * 0
  * held: DS, ISO, the header's gate and the array's controls at their deep levels, VDDP and RDY low, every
  * write bitline high, every wordline, read bitline and Q low
  foreach d v(ds)-sup/2 v(iso)-sup/2 v(hdrg)-sup/2 v(slp)-sup/2 v(park)-sup/2 v(light_n)-sup/2 sup/2-v(rdy) sup/2-v(vddp) sup/2-v(rsti_n)
    let dd = $d
    let held = held + (dd gt 0)
  end
  foreach d v(wbl0)-sup/2 v(wbl1)-sup/2 v(wbl2)-sup/2 v(wbl3)-sup/2 v(wbl4)-sup/2 v(wbl5)-sup/2 v(wbl6)-sup/2 v(wbl7)-sup/2 v(wbl8)-sup/2 v(wbl9)-sup/2 v(wbl10)-sup/2 v(wbl11)-sup/2 v(wbl12)-sup/2 v(wbl13)-sup/2 v(wbl14)-sup/2 v(wbl15)-sup/2 v(wblb0)-sup/2 v(wblb1)-sup/2 v(wblb2)-sup/2 v(wblb3)-sup/2 v(wblb4)-sup/2 v(wblb5)-sup/2 v(wblb6)-sup/2 v(wblb7)-sup/2 v(wblb8)-sup/2 v(wblb9)-sup/2 v(wblb10)-sup/2 v(wblb11)-sup/2 v(wblb12)-sup/2 v(wblb13)-sup/2 v(wblb14)-sup/2 v(wblb15)-sup/2
    let dd = $d
    let held = held + (dd gt 0)
  end
  foreach d sup/2-v(q0) sup/2-v(q1) sup/2-v(q2) sup/2-v(q3) sup/2-v(q4) sup/2-v(q5) sup/2-v(q6) sup/2-v(q7) sup/2-v(q8) sup/2-v(q9) sup/2-v(q10) sup/2-v(q11) sup/2-v(q12) sup/2-v(q13) sup/2-v(q14) sup/2-v(q15) sup/2-v(rbl0) sup/2-v(rbl1) sup/2-v(rbl2) sup/2-v(rbl3) sup/2-v(rbl4) sup/2-v(rbl5) sup/2-v(rbl6) sup/2-v(rbl7) sup/2-v(rbl8) sup/2-v(rbl9) sup/2-v(rbl10) sup/2-v(rbl11) sup/2-v(rbl12) sup/2-v(rbl13) sup/2-v(rbl14) sup/2-v(rbl15)
    let dd = $d
    let held = held + (dd gt 0)
  end
  foreach d sup/2-v(rwl0) sup/2-v(rwl1) sup/2-v(rwl2) sup/2-v(rwl3) sup/2-v(rwl4) sup/2-v(rwl5) sup/2-v(rwl6) sup/2-v(rwl7) sup/2-v(rwl8) sup/2-v(rwl9) sup/2-v(rwl10) sup/2-v(rwl11) sup/2-v(rwl12) sup/2-v(rwl13) sup/2-v(rwl14) sup/2-v(rwl15) sup/2-v(wwl0) sup/2-v(wwl1) sup/2-v(wwl2) sup/2-v(wwl3) sup/2-v(wwl4) sup/2-v(wwl5) sup/2-v(wwl6) sup/2-v(wwl7) sup/2-v(wwl8) sup/2-v(wwl9) sup/2-v(wwl10) sup/2-v(wwl11) sup/2-v(wwl12) sup/2-v(wwl13) sup/2-v(wwl14) sup/2-v(wwl15)
    let dd = $d
    let held = held + (dd gt 0)
  end
  let k = $kfirst
  while k < length(sup)
    let p0 = 22.5 + $tstep * floor(k / 3)
    if floor(k / 12) * 12 eq floor(k / 3) * 3
      let p1 = sup[k]
      let p2 = i_p[k]
      let p3 = held[k]
      let p4 = vddp_mv[k]
      echo "pdeep_point $&p0 $&p1 $&p2 $&p3 $&p4"
    end
    let k = k + 1
  end
end
.endc

.end
