hold: deep-sleep static noise margin of one cell in a 4 x 4 tile, VGND left to the tile's own gate block

.include macro/vhr_tile4x4.sp

* copy of vhr_cell8t, device for device, with its cross-coupled gates brought out
* GA drives the inverter whose output is Q, GB the one whose output is QB; the noise sources close the loop outside
* the copy sits on the tile's VGND beside its 16 cells, one cell's leakage more than in the macro
.subckt hold_cell_noisy GA GB Q QB WWL WBL WBLB RWL RBL VGND VDD VSS
XPU1 Q  GA VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU2 QB GB VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD1 Q  GA VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD2 QB GB VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAX1 WBL  WWL Q  VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRA RBL RWL RX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRD RX  QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends hold_cell_noisy

VDD VDD 0 {vdd}
VSS VSS 0 0

* deep sleep: SLP high, LIGHT_N high, wordlines low, write bitlines high, read bitlines parked low
VHIGH HIGH_IN 0 PWL(0 {vdd})
VLOW LOW_IN 0 PWL(0 0)
XBSLP SLP HIGH_IN VDD VSS sg13g2_buf_1
XBLIGHT LIGHT HIGH_IN VDD VSS sg13g2_buf_1
XBWBL WBL HIGH_IN VDD VSS sg13g2_buf_1
XBWL WL LOW_IN VDD VSS sg13g2_buf_1
XBRBL RBL LOW_IN VDD VSS sg13g2_buf_1

XT WL WL WL WL WL WL WL WL WBL WBL WBL WBL WBL WBL WBL WBL RBL RBL RBL RBL SLP LIGHT VDD VSS vhr_tile4x4
XN GA GB Q QB WL WBL WBL WL RBL xt.vgnd VDD VSS hold_cell_noisy

* static noise in series with both gates, each pushing the stored state toward flipping
* stored = 0 holds Q low: GA below QB raises Q, GB above Q lowers QB; stored = 1 reverses both
.param noise=0 stored=0 start=0
VNA GA QB {noise*(2*stored-1)}
VNB GB Q {noise*(1-2*stored)}

* stored state of the copy, and a checkerboard in the tile, low nodes near where the clamp holds VGND
.nodeset v(Q)={0.35+(vdd-0.35)*start} v(QB)={vdd-(vdd-0.35)*start} v(xt.vgnd)=0.35
.nodeset v(xt.xc0_0.qb)={vdd} v(xt.xc0_0.q)=0.35 v(xt.xc0_1.q)={vdd} v(xt.xc0_1.qb)=0.35 v(xt.xc0_2.qb)={vdd} v(xt.xc0_2.q)=0.35 v(xt.xc0_3.q)={vdd} v(xt.xc0_3.qb)=0.35
.nodeset v(xt.xc1_0.q)={vdd} v(xt.xc1_0.qb)=0.35 v(xt.xc1_1.qb)={vdd} v(xt.xc1_1.q)=0.35 v(xt.xc1_2.q)={vdd} v(xt.xc1_2.qb)=0.35 v(xt.xc1_3.qb)={vdd} v(xt.xc1_3.q)=0.35
.nodeset v(xt.xc2_0.qb)={vdd} v(xt.xc2_0.q)=0.35 v(xt.xc2_1.q)={vdd} v(xt.xc2_1.qb)=0.35 v(xt.xc2_2.qb)={vdd} v(xt.xc2_2.q)=0.35 v(xt.xc2_3.q)={vdd} v(xt.xc2_3.qb)=0.35
.nodeset v(xt.xc3_0.q)={vdd} v(xt.xc3_0.qb)=0.35 v(xt.xc3_1.qb)={vdd} v(xt.xc3_1.q)=0.35 v(xt.xc3_2.q)={vdd} v(xt.xc3_2.qb)=0.35 v(xt.xc3_3.qb)={vdd} v(xt.xc3_3.q)=0.35

.save v(VDD) v(Q) v(QB) v(xt.vgnd)
.save v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.xc0_1.q) v(xt.xc0_1.qb) v(xt.xc0_2.q) v(xt.xc0_2.qb) v(xt.xc0_3.q) v(xt.xc0_3.qb) v(xt.xc1_0.q) v(xt.xc1_0.qb) v(xt.xc1_1.q) v(xt.xc1_1.qb) v(xt.xc1_2.q) v(xt.xc1_2.qb) v(xt.xc1_3.q) v(xt.xc1_3.qb) v(xt.xc2_0.q) v(xt.xc2_0.qb) v(xt.xc2_1.q) v(xt.xc2_1.qb) v(xt.xc2_2.q) v(xt.xc2_2.qb) v(xt.xc2_3.q) v(xt.xc2_3.qb) v(xt.xc3_0.q) v(xt.xc3_0.qb) v(xt.xc3_1.q) v(xt.xc3_1.qb) v(xt.xc3_2.q) v(xt.xc3_2.qb) v(xt.xc3_3.q) v(xt.xc3_3.qb)

.control
* every point is its own operating point from the nodesets, so no result leans on a previous one
* a point is first solved from the stored state; where a cell of the tile lost its data, it is solved again from the
* flipped state, because ngspice restarts a point that fails from a nodeset by gmin stepping, which scatters the tile
* a point that does not converge leaves empty vectors, is written with converged = 0 and fails the measurement
* bisection per stored state: held at low, flipped at high, down to a 1 mV bracket
echo "stored start noise converged q qb vgnd tile vdd" > hold_points.txt
foreach state 0 1
  let low = 0
  let high = 0.6
  let trial = 0
  let count = 0
  while count < 14
    if count = 1
      let trial = high
    end
    if count > 1
      let trial = (low + high)/2
    end
    set value = "$&trial"
    set decided = 0
    set flipped = 1
    foreach start $state 2
      if $decided = 0
        if $start = 2
          set start = 0
          if $state = 0
            set start = 1
          end
          set decided = 1
        end
        alterparam stored = $state
        alterparam start = $start
        alterparam noise = $value
        reset
        destroy all
        setplot const
        op
        set converged = 0
        if length(v(q)) > 0
          set converged = 1
        end
        if $converged = 0
          echo "$state $start $value 0 0 0 0 0 0" >> hold_points.txt
          set decided = 2
        else
          let tile = 10
          foreach d v(xt.xc0_0.qb)-v(xt.xc0_0.q) v(xt.xc0_1.q)-v(xt.xc0_1.qb) v(xt.xc0_2.qb)-v(xt.xc0_2.q) v(xt.xc0_3.q)-v(xt.xc0_3.qb) v(xt.xc1_0.q)-v(xt.xc1_0.qb) v(xt.xc1_1.qb)-v(xt.xc1_1.q) v(xt.xc1_2.q)-v(xt.xc1_2.qb) v(xt.xc1_3.qb)-v(xt.xc1_3.q) v(xt.xc2_0.qb)-v(xt.xc2_0.q) v(xt.xc2_1.q)-v(xt.xc2_1.qb) v(xt.xc2_2.qb)-v(xt.xc2_2.q) v(xt.xc2_3.q)-v(xt.xc2_3.qb) v(xt.xc3_0.q)-v(xt.xc3_0.qb) v(xt.xc3_1.qb)-v(xt.xc3_1.q) v(xt.xc3_2.q)-v(xt.xc3_2.qb) v(xt.xc3_3.qb)-v(xt.xc3_3.q)
            let dv = $d
            let tile = (tile + dv - abs(tile - dv))/2
          end
          echo "$state $start $value 1 $&v(q) $&v(qb) $&v(xt.vgnd) $&tile $&v(vdd)" >> hold_points.txt
          let intact = tile - v(vdd)/4
          let held = (v(qb) - v(q))*(1 - 2*$state)
          if intact > 0
            set decided = 1
            if held > 0
              set flipped = 0
            end
          end
        end
      end
    end
    setplot const
    if $decided = 2
      let count = 100
    end
    if $flipped = 0
      let low = trial
    else
      let high = trial
    end
    if count = 0
      if $flipped = 1
        let count = 100
      end
    end
    if count = 1
      if $flipped = 0
        let count = 100
      end
    end
    if high - low < 1m
      let count = 100
    end
    let count = count + 1
  end
end
.endc

.end
