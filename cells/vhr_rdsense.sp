* vhr_rdsense: read bitline precharge, park, sense inverter, keeper and output latch

.subckt vhr_rdsense RBL LOPEN PARK RSTB Q ISO VDD VSS

* precharge gate PCB = NAND(LOPEN, !PARK)
XPKP PARKB PARK VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKN PARKB PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNAP1 PCB LOPEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNAP2 PCB PARKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNAN1 PCB LOPEN NA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNAN2 NA PARKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* precharge: at L = 0.3 um it leaks about an eighth of a minimum-length one while RBL is parked
XPRE RBL PCB VDD VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* park in sleep, so the 16 read ports see no drain bias
XPARK RBL PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sense inverter, trip near 0.55 to 0.6 vdd
* the pull-down is a stack of two minimum devices: a longer single one would leak more (halo)
XSP SO RBL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSN1 SO RBL SN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN2 SN RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* keeper: about 5% of the read current at ss_cold, still 200 times the leakage of 15 cells at ff_hot
XKEEP RBL SO VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* strobe inverter
XRIP RSTBN RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRIN RSTBN RSTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* latch input, open while RSTB = 1, LN = !SO
* the latch closes as RSTB falls and the precharge starts only after that, through LOPEN;
* the sense output then falls through the weak stack, which widens this hold margin
XLIP1 LIP SO VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLIP2 LN RSTBN LIP VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLIN2 LN RSTB LIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLIN1 LIN SO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* latch loop, LB = !LN, fed back while RSTB = 0
* latch pull-ups at L = 0.26 um, less than half the off-current of minimum length in sleep
XLBP LB LN VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLBN LB LN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLFP1 LFP LB VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLFP2 LN RSTB LFP VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLFN2 LN RSTBN LFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLFN1 LFN LB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* q driver, Q = LN, for an inverter and 10 fF at the pin
* its pull-up is longer than minimum because it is the largest device left off in sleep when Q = 0
XQP Q LB VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQN Q LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ISO = 1 resets the latch to Q = 0 and clamps Q while the column's supply is down, so Q is low from deep sleep
* until the first read; the reset beats the latch's 0.15 um feedback stack
XLRST LN ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQK Q ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends vhr_rdsense
