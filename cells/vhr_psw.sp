* vhr_psw: header of the switched periphery supply VDDP, and its decoupling

.subckt vhr_psw VDDP HDRG VDD VSS

* header, off while HDRG = 1 (deep sleep)
* lv pmos at L = 0.3 um: a third of the on-resistance of L = 1 um for under three times its off-current, and an
* eighth of the off-current of minimum length; 20 um leave 8.8 nA at ff_hot with VDDP settled (24 um left 10.5,
* above the header's 10 nA), charge VDDP well within the 6 ns from release to ISO at ss_cold, and drop about 22 mV
* at tt in the 100 MHz read-write bench; eight fingers of 2.5 um
XHDR VDDP HDRG VDD VDD sg13_lv_pmos w=20u l=0.3u ng=8 ad=3.6p as=4.2p pd=25.2u ps=28.8u

* decoupling on VDDP, thick-oxide nmos gates: an lv gate leaks about 4 nA a square micron at ff_hot, which a
* light sleep would draw from the powered VDDP
XDEC1 VSS VDDP VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends vhr_psw
