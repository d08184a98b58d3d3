* vhr_psw: header of the switched periphery supply VDDP

.subckt vhr_psw VDDP HDRG VDD VSS

* header, off while HDRG = 1 (deep sleep)
* lv pmos at L = 0.3 um: a third of the on-resistance of L = 1 um for under three times its off-current, and an
* eighth of the off-current of minimum length; 20 um leave 8.95 nA at ff_hot with VDDP settled (24 um left 10.5,
* above the header's 10 nA), charge VDDP well within the 6 ns from release to ISO at ss_cold, and drop 21.6 mV
* at tt in the 100 MHz read-write bench; eight fingers of 2.5 um
XHDR VDDP HDRG VDD VDD sg13_lv_pmos w=20u l=0.3u ng=8 ad=3.6p as=4.2p pd=25.2u ps=28.8u

* no decoupling device: the periphery's own gate and junction capacitance holds VDDP through an access (the header's
* drop averages 21.6 mV at tt and 100 MHz), and a thick-oxide nmos capacitor of 100 um2 here, 0.4 pF beside that,
* stopped the function bench at ss_cold and ff_hot on a timestep too small; an lv gate leaks about 4 nA a square
* micron at ff_hot, which a light sleep would draw from the powered VDDP

.ends vhr_psw
