* vhr_psw: header of the switched periphery supply VDDP, and its decoupling

.subckt vhr_psw VDDP HDRG VDD VSS

* header, off while HDRG = 1 (deep sleep)
* lv pmos at L = 0.3 um: a third of the on-resistance of L = 1 um for under three times its off-current, and an
* eighth of the off-current of minimum length; 24 um charge VDDP within the 6 ns from release to ISO at ss_cold
* and leave under 10 nA at ff_hot, eight fingers of 3 um
XHDR VDDP HDRG VDD VDD sg13_lv_pmos w=24u l=0.3u ng=8 ad=4.32p as=5.04p pd=30.24u ps=34.56u

* decoupling on VDDP, thick-oxide nmos gates: an lv gate leaks about 4 nA a square micron at ff_hot, which a
* light sleep would draw from the powered VDDP
XDEC1 VSS VDDP VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends vhr_psw
