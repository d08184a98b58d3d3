* vhr_gate: footer and two-setting clamp of one 4 x 4 tile

.subckt vhr_gate VGND SLP LIGHT_N VDD VSS

* footer driver, FG = !SLP
* the pmos is the device left off in sleep, long for its leakage yet quick enough for the 5 ns wake
XDP FG SLP VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDN FG SLP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* footer, a long-channel device over a minimum-length foot, both 0.3 um wide (a 0.15 um lv nmos leaks more)
* alone, the long device would leak more than the tile's 16 cells at VGND = 0.3 V, ff, 85 C
* in the stack FM rises and puts the long device's gate below its source, which cuts that to about 6%
XFT VGND FG FM  VSS sg13_lv_nmos w=0.3u l=1u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XFS FM   FG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* deep clamp, always on: its subthreshold current against the tile's leakage sets VGND near 0.3 V
XCD VGND VSS VSS VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* light clamp, on while LIGHT_N is low: a wide copy of the deep one, VGND about 60 mV lower
XCL VGND LIGHT_N VSS VDD sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends vhr_gate
