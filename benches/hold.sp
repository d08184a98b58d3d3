hold: deep-sleep static noise margin of one cell on a 4 x 4 tile's virtual ground, by DC continuation

.include macro/vhr_tile4x4.sp
.include cells/vhr_cell8t.sp

VDD VDD 0 {vdd}
VSS VSS 0 0

* one swept voltage writes the tile, brings it into deep sleep, then raises the noise; each point starts from the
* last, so no state rests on nodesets
* -0.42 wordlines high, WRITE low, noise -vdd/2, VGND tied to ground: one solution only
* -0.41 wordlines low, -0.40 WRITE high, to -0.33 noise back to zero
* to 0 the tie falls from 1 mS to nothing, a decade every 35 mV below 0.1 uS: VGND's own conductance is
* picosiemens, and one step to the clamp's level strands the tile's cells anywhere
.param stored=0 knee=1
VSWEEP SWEEP 0 0
BWORDLINE WORDLINE_IN 0 V = pwl(v(SWEEP), -1, {vdd}, -0.42, {vdd}, -0.41, 0, 1, 0)
BWRITE WRITE_IN 0 V = pwl(v(SWEEP), -1, 0, -0.41, 0, -0.40, {vdd}, 1, {vdd})
BTIE xt.vgnd 0 I = v(xt.vgnd)*pow(10, pwl(v(SWEEP), -1, -3, -0.33, -3, -0.29, -7, -0.01, -15, 1, -15))*u(-0.005 - v(SWEEP))

* deep sleep: SLP high, LIGHT_N high, read wordlines low, write bitlines high, read bitlines parked low
VHIGH HIGH_IN 0 PWL(0 {vdd})
VLOW LOW_IN 0 PWL(0 0)
XBSLP SLP HIGH_IN VDD VSS sg13g2_buf_1
XBLIGHT LIGHT HIGH_IN VDD VSS sg13g2_buf_1
XBWBL WBL HIGH_IN VDD VSS sg13g2_buf_1
XBWRITE WRITE WRITE_IN VDD VSS sg13g2_buf_1
XBWWL WWL WORDLINE_IN VDD VSS sg13g2_buf_1
XBRWL RWL LOW_IN VDD VSS sg13g2_buf_1
XBRBL RBL LOW_IN VDD VSS sg13g2_buf_1

* columns 0 and 2 written 0, columns 1 and 3 written 1: all rows and columns share lines, so only the count matters
XT WWL WWL WWL WWL RWL RWL RWL RWL WRITE WBL WRITE WBL WBL WRITE WBL WRITE RBL RBL RBL RBL SLP LIGHT VDD VSS
+ vhr_tile4x4

* measured cell: the cell's own core, gates open, on the tile's VGND, one cell's leakage more than in the macro
XM WWL WBL WBL RWL RBL xt.vgnd VDD VSS Q QB GATE_Q GATE_QB vhr_cell8t_core

* one noise voltage, copied in series with both gates, each copy pushing the stored state toward flipping
* stored = 0 holds Q low: GATE_Q below QB raises Q, GATE_QB above Q lowers QB; stored = 1 reverses both
* from zero it follows the sweep up to the knee and a twentieth of it beyond: 10 mV steps, then 0.5 mV steps, for at
* 1 mV one sample (ss_cold, -40 C, 0.9 V, seed 17) found no solution at its jump (failure note: hold margin at 0.9 V)
BNOISE NOISE 0 V = pwl(v(SWEEP), -1, {-vdd/2}, -0.39, {-vdd/2}, -0.33, 0, 1, 0) + min(max(v(SWEEP), 0), {knee}) + max(v(SWEEP) - {knee}, 0)/20
EQ GATE_Q QB NOISE 0 {2*stored-1}
EQB GATE_QB Q NOISE 0 {1-2*stored}

.save v(VDD) v(NOISE) v(Q) v(QB) v(xt.vgnd)
.save v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.xc0_1.q) v(xt.xc0_1.qb) v(xt.xc0_2.q) v(xt.xc0_2.qb) v(xt.xc0_3.q) v(xt.xc0_3.qb) v(xt.xc1_0.q) v(xt.xc1_0.qb) v(xt.xc1_1.q) v(xt.xc1_1.qb) v(xt.xc1_2.q) v(xt.xc1_2.qb) v(xt.xc1_3.q) v(xt.xc1_3.qb) v(xt.xc2_0.q) v(xt.xc2_0.qb) v(xt.xc2_1.q) v(xt.xc2_1.qb) v(xt.xc2_2.q) v(xt.xc2_2.qb) v(xt.xc2_3.q) v(xt.xc2_3.qb) v(xt.xc3_0.q) v(xt.xc3_0.qb) v(xt.xc3_1.q) v(xt.xc3_1.qb) v(xt.xc3_2.q) v(xt.xc3_2.qb) v(xt.xc3_3.q) v(xt.xc3_3.qb)

.control
set wr_singlescale
set wr_vecnames
* each state swept twice: 10 mV steps to find the jump, then 1 mV steps over 40 mV from 10 mV below it
* past the jump the tile's cells may land anywhere; the measurement reads only the points before it
foreach state 0 1
  alterparam stored = $state
  alterparam knee = 1
  reset
  dc VSWEEP -0.42 0.7 10m
  let held = (v(qb) - v(q))*(1 - 2*$state)
  let last = length(held)*mean(held gt 0) - 1
  let knee = 0
  if last > 0
    let knee = v(noise)[last] - 0.01
  end
  if knee < 0
    let knee = 0
  end
  alterparam knee = $&knee
  reset
  let stop = knee + 0.5
  dc VSWEEP -0.42 $&stop 10m
  let tile = 10
  foreach difference v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.qb)-v(xt.xc1_0.q) v(xt.xc1_1.q)-v(xt.xc1_1.qb) v(xt.xc1_2.qb)-v(xt.xc1_2.q) v(xt.xc1_3.q)-v(xt.xc1_3.qb) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.qb)-v(xt.xc3_0.q) v(xt.xc3_1.q)-v(xt.xc3_1.qb) v(xt.xc3_2.qb)-v(xt.xc3_2.q) v(xt.xc3_3.q)-v(xt.xc3_3.qb)
    let cell = $difference
    let tile = (tile + cell - abs(tile - cell))/2
  end
  let noise = v(noise)
  let q = v(q)
  let qb = v(qb)
  let vgnd = v(xt.vgnd)
  let vdd = v(vdd)
  wrdata hold_q{$state}.txt noise q qb vgnd tile vdd
end
.endc

.end
