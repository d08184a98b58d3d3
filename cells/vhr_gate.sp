* vhr_gate: footer and two-setting clamp of one 4 x 4 tile

.subckt vhr_gate VGND SLP LIGHT_N VDD VSS

* footer driver: FG = !SLP, long pmos because it is the one left off in sleep
XDP FG SLP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDN FG SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* footer: discharges about 50 fF of VGND in under 1 ns, long channel for a low off-current at VGND_deep
XFT VGND FG VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.38p as=0.68p pd=3.14u ps=5.36u

* deep clamp, always on: its subthreshold current against the tile's leakage sets VGND_deep
XCD VGND VSS VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* light clamp: about ten times the deep one, on while LIGHT_N is low, lowers VGND for a faster wake
XCL VGND LIGHT_N VSS VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends vhr_gate
