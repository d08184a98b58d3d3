* vhr_cell8t: asymmetrically ground-gated 8T cell, storage on VGND, read port on VSS

.subckt vhr_cell8t WWL WBL WBLB RWL RBL VGND VDD VSS

* pull-ups: long and narrow, weak against the access devices and low in off-current
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* pull-downs on the virtual ground: longer than minimum to cut the off-current
XPD1 Q  QB VGND VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD2 QB Q  VGND VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* write access: far stronger than the long pull-up, so the low bitline wins
XAX1 WBL  WWL Q  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* read port on true ground, RA at the bitline so RBL sees one junction whatever the data
* RD is minimum width because its gate oxide sees the full supply when QB is high in sleep
XRA RBL RWL RX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.051p pd=1.28u ps=0.98u
XRD RX  QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends vhr_cell8t
