vhr_wdrv unit bench: two writes into a cell of a 16-cell column, data moving as LOPEN falls

* pins through kit buffers; the edges follow the decoder's order: LOPEN falls, WWL rises 0.4 ns later
* and WSTB 0.8 ns later, then WWL falls, WSTB falls 0.4 ns after it and LOPEN rises 0.4 ns after that
* D moves exactly as LOPEN falls, so each write also checks the latch's hold
VLOPEN LOPENI 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10.8n 0 10.85n {vdd} 15n {vdd} 15.05n 0 20.8n 0 20.85n {vdd})
VWWL WWLI 0 pwl(0 0 5.4n 0 5.45n {vdd} 10n {vdd} 10.05n 0 15.4n 0 15.45n {vdd} 20n {vdd} 20.05n 0)
VWSTB WSTBI 0 pwl(0 0 5.8n 0 5.85n {vdd} 10.4n {vdd} 10.45n 0 15.8n 0 15.85n {vdd} 20.4n {vdd} 20.45n 0)
VD DI 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
XBLOPEN LOPEN LOPENI VDD VSS sg13g2_buf_1
XBWWL WWL WWLI VDD VSS sg13g2_buf_1
XBWSTB WSTB WSTBI VDD VSS sg13g2_buf_1
XBD D DI VDD VSS sg13g2_buf_1

VDD VDD VSS {vdd}
VSS VSS 0 0

XWDRV D LOPEN WSTB WBL WBLB VDD VDD VSS vhr_wdrv

* the column: the written cell and 15 more on idle wordlines
* every cell starts at Q = 1, so in the first write the 15 idle cells leak into the low WBL
XC0 WWL WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC1 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC2 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC3 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC4 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC5 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC6 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC7 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC8 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC9 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC10 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC11 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC12 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC13 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC14 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XC15 VSS WBL WBLB VSS RBL VGND VDD VSS vhr_cell8t
XGATE VGND VSS VDD VDD VSS vhr_gate
.ic v(XC0.Q)={vdd} v(XC0.QB)=0 v(XC1.Q)={vdd} v(XC1.QB)=0 v(XC2.Q)={vdd} v(XC2.QB)=0 v(XC3.Q)={vdd} v(XC3.QB)=0
.ic v(XC4.Q)={vdd} v(XC4.QB)=0 v(XC5.Q)={vdd} v(XC5.QB)=0 v(XC6.Q)={vdd} v(XC6.QB)=0 v(XC7.Q)={vdd} v(XC7.QB)=0
.ic v(XC8.Q)={vdd} v(XC8.QB)=0 v(XC9.Q)={vdd} v(XC9.QB)=0 v(XC10.Q)={vdd} v(XC10.QB)=0 v(XC11.Q)={vdd} v(XC11.QB)=0
.ic v(XC12.Q)={vdd} v(XC12.QB)=0 v(XC13.Q)={vdd} v(XC13.QB)=0 v(XC14.Q)={vdd} v(XC14.QB)=0 v(XC15.Q)={vdd} v(XC15.QB)=0

* read bitline precharged, estimated write bitline wire
VRBL RBL VSS {vdd}
CWBL WBL VSS 8f
CWBLB WBLB VSS 8f

.csparam supply = {vdd}
.option method=gear reltol=1e-4

.control
save v(WWL) v(WSTB) v(LOPEN) v(D) v(WBL) v(WBLB) v(XC0.Q) v(XC0.QB) v(XC1.Q)
tran 5p 25n 0 20p
let half = supply / 2
let lo = 0.1 * supply

* write 0 at the first WWL pulse, then 1 at the second
meas tran t_write0 trig v(WWL) val=$&half rise=1 targ v(XC0.Q) val=$&half fall=1
meas tran t_write1 trig v(WWL) val=$&half rise=2 targ v(XC0.Q) val=$&half rise=1
meas tran t_wstb0 when v(WSTB)=$&half rise=1
meas tran t_wstb1 when v(WSTB)=$&half rise=2
meas tran t_pull0 trig v(WSTB) val=$&half rise=1 targ v(WBL) val=$&lo fall=1
meas tran t_pull1 trig v(WSTB) val=$&half rise=2 targ v(WBLB) val=$&lo fall=1
let t0 = t_wstb0 + 2e-9
let t1 = t_wstb1 + 2e-9
meas tran wbl_low0 find v(WBL) at=$&t0
meas tran wblb_low1 find v(WBLB) at=$&t1
meas tran q_after0 find v(XC0.Q) at=14n
meas tran q_after1 find v(XC0.Q) at=24n
meas tran q_idle find v(XC1.Q) at=24n

let bits_ok = (q_after0 lt 0.1 * supply) + (q_after1 gt 0.9 * supply) + (q_idle gt 0.9 * supply)
let t_write_ns = 1e9 * t_write0
if t_write1 gt t_write0
  let t_write_ns = 1e9 * t_write1
end
let t_wstb_wbl_ns = 1e9 * t_pull0
if t_pull1 gt t_pull0
  let t_wstb_wbl_ns = 1e9 * t_pull1
end
let wbl_low_mv = 1000 * wbl_low0
if wblb_low1 gt wbl_low0
  let wbl_low_mv = 1000 * wblb_low1
end
echo "t_write_ns = $&t_write_ns"
echo "t_wstb_wbl_ns = $&t_wstb_wbl_ns"
echo "wbl_low_mv = $&wbl_low_mv"
echo "bits_ok = $&bits_ok"
.endc

.end
