write_margin_cases: sweeps of one active cell for the write margin tests, tt, 1.2 V, 27 C

* run from the project root with the kit's osdi models loaded in .spiceinit:
* ngspice -b tests/cases/write_margin_cases.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include cells/vhr_cell8t.sp

* the cell with pull-ups four times wider and half as long, written against a stronger fight
.subckt strong_pullup_cell WWL WBL WBLB RWL RBL VGND VDD VSS
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD1 Q  QB VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD2 QB Q  VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAX1 WBL  WWL Q  VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRA RBL RWL RX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRD RX  QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends strong_pullup_cell

VDD VDD 0 {vdd}
VWWL WWL 0 {vdd}
VWBLB WBLB 0 {vdd}
VDOWN WBLDOWN 0 {vdd}
VUP WBLUP 0 0

* each pair starts on its own branch: holding 1 for the falling sweep, written 0 for the rising one
XND WWL WBLDOWN WBLB 0 VDD 0 VDD 0 vhr_cell8t
XSD WWL WBLDOWN WBLB 0 VDD 0 VDD 0 strong_pullup_cell
XNU WWL WBLUP WBLB 0 VDD 0 VDD 0 vhr_cell8t
XSU WWL WBLUP WBLB 0 VDD 0 VDD 0 strong_pullup_cell
.nodeset v(xnd.q)={vdd} v(xnd.qb)=0 v(xsd.q)={vdd} v(xsd.qb)=0
.nodeset v(xnu.q)=0 v(xnu.qb)={vdd} v(xsu.q)=0 v(xsu.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
dc VDOWN 1.2 0 -5m
wrdata tests/cases/write_margin_nominal_down.txt v(WBLDOWN) v(xnd.q) v(xnd.qb)
wrdata tests/cases/write_margin_strong_down.txt v(WBLDOWN) v(xsd.q) v(xsd.qb)
dc VUP 0 1.2 5m
wrdata tests/cases/write_margin_nominal_up.txt v(WBLUP) v(xnu.q) v(xnu.qb)
wrdata tests/cases/write_margin_strong_up.txt v(WBLUP) v(xsu.q) v(xsu.qb)
.endc

.end
