* vhr_cell8t: asymmetrically ground-gated 8T cell, storage on VGND, read port on VSS

* the cell with its cross-coupled gates open, for the hold bench's noise sources
* GATE_Q drives the pair whose output is Q, GATE_QB the pair whose output is QB
.subckt vhr_cell8t_core WWL WBL WBLB RWL RBL VGND VDD VSS Q QB GATE_Q GATE_QB

* pull-ups, long for a low off-current in sleep and weak against the access devices
XPU1 Q  GATE_Q  VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU2 QB GATE_QB VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* pull-downs on the virtual ground, minimum length
* a longer lv nmos leaks more (halo implant), about ten times at 0.5 um
XPD1 Q  GATE_Q  VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD2 QB GATE_QB VGND VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* write access, longer than the pull-down; a high wordline with both bitlines at VDD still loses its data at ff_hot
XAX1 WBL  WWL Q  VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* read port on true ground, RA at the bitline so that RBL sees one junction whatever the data
* RD is minimum width because its gate oxide sees the full supply when QB is high in sleep
XRA RBL RWL RX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRD RX  QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends vhr_cell8t_core

* the core with its gates closed on its own storage nodes
.subckt vhr_cell8t WWL WBL WBLB RWL RBL VGND VDD VSS
XCORE WWL WBL WBLB RWL RBL VGND VDD VSS Q QB QB Q vhr_cell8t_core
.ends vhr_cell8t
