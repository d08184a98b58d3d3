* vhr_gate_hv: the gate block with one sg13_hv footer in place of the long-channel sg13_lv stack
* not part of the macro: it stands beside vhr_gate in the datasheet's footer comparison only

.subckt vhr_gate_hv VGND SLP LIGHT_N VDD VSS

* footer driver, FG = !SLP, as in vhr_gate
XDP FG SLP VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDN FG SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* footer: one thick-oxide device at the kit's least length (0.45 um); 0.4 um wide, so that at tt, 27 C and 1.2 V it
* sinks what the lv stack does at 0.1 V across it (7.2 uA against 7.3 uA in an op of the two devices alone)
XF VGND FG VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* clamps as in vhr_gate
XCD VGND VSS VSS VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCL VGND LIGHT_N VSS VDD sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends vhr_gate_hv
