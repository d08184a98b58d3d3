* vhr_aon: always-on block of deep sleep, on VDD: the deep-sleep state DS, isolation ISO, the header's gate, and
* the isolated drivers of SLP, PARK, LIGHT_N, RDY and the controller's reset

.subckt vhr_aon SLEEP RST_N DS_SET SLP_I PARK_I LIGHT_N_I RDY_I VDDP DS ISO HDRG SLP PARK LIGHT_N RDY RSTI_N VDD VSS

* in deep sleep DS, ISO, HDRG, SLP, PARK and LIGHT_N are high and RDY, RSTI_N low: each device left off there is a
* long pmos or a stack of minimum-length nmos (a longer lv nmos leaks more), and every other device is small

* DSB = !(((DS_SET & ISOB) | DS) & SLEEP & RST_N): DS is cleared at once by SLEEP = 0 or RST_N = 0, over its
* set, and set from the controller only while ISO = 0, so a powered-down VDDP cannot set it
* the SLEEP pull-up starts the wake, so it is the widest, and long: it is off in deep sleep
XDSP1 DSB SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDSP2 DSB RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSP3 DSPA DS_SET VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSP4 DSPA ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSP5 DSB DS DSPA VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSN1 DSB SLEEP DSNA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSN2 DSNA RST_N DSNB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSN3 DSNB DS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSN4 DSNB DS_SET DSNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDSN5 DSNC ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* DS, the latch's feedback and the logic's input; its nmos is off in deep sleep, a stack
XDSIP DS DSB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDSIN1 DS DSB DSIA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDSIN2 DSIA DSB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* header gate, HDRG = DS: its fall on wake turns the header on, so the stack is 1 um wide
XHGP HDRG DSB VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XHGN1 HDRG DSB HGA VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHGN2 HGA DSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VDDP level, VOKN = 1 while VDDP is low: three stacked nmos against a 0.6 um pmos put the trip at 0.54 to
* 0.56 VDD (ff_hot, tt, ss_cold; a DC sweep of the block alone)
XVKP VOKN VDDP VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVKN1 VOKN VDDP VKA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVKN2 VKA VDDP VKB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVKN3 VKB VDDP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ISOB = !(DS | VOKN): isolation ends once DS is clear and VDDP is up
XINP1 INPA DS VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XINP2 ISOB VOKN INPA VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XINN1 ISOB DS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XINN2 ISOB VOKN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ISO driver for 32 wordline clamps, 16 Q clamps and latch resets, the decoder's enable resets and WSTB's clamp
XISP ISO ISOB VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XISN1 ISO ISOB ISA VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XISN2 ISA ISOB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* controller reset RSTI_N = RST_N & ISOB: the controller is held in reset while its supply is down or rising
XRNP1 RSN RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRNP2 RSN ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRNN1 RSN RST_N RNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRNN2 RNA ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRIP RSTI_N RSN VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRIN RSTI_N RSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SLP = DS | (SLP_I & ISOB), the driver for 16 gate blocks and the line; its fall starts a light wake's VGND
* discharge, so the stack is 0.6 um wide
XSAP1 SAPA DS VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSAP2 SLPN SLP_I SAPA VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSAP3 SLPN ISOB SAPA VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSAN1 SLPN DS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSAN2 SLPN SLP_I SANA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSAN3 SANA ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSDP SLP SLPN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSDN1 SLP SLPN SDA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSDN2 SDA SLPN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* PARK = DS | (PARK_I & ISOB), for 16 read columns; PARK must fall within the high phase of a wake
XPAP1 PAPA DS VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPAP2 PARKN PARK_I PAPA VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPAP3 PARKN ISOB PAPA VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPAN1 PARKN DS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPAN2 PARKN PARK_I PANA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPAN3 PANA ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPDP PARK PARKN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPDN1 PARK PARKN PDA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPDN2 PDA PARKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* LIGHT_N = ISO | LIGHT_N_I, for the 16 light clamps' gates (about 220 fF): it falls only at light-sleep entry,
* where VGND then settles over microseconds, so its nmos stack is small
XLNP1 LNPA ISO VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLNP2 LNN LIGHT_N_I LNPA VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLNN1 LNN ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLNN2 LNN LIGHT_N_I VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLDP LIGHT_N LNN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLDN1 LIGHT_N LNN LDA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLDN2 LDA LNN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RDY = RDY_I & ISOB at the pin, for an inverter and 10 fF
XRDP1 RDN RDY_I VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRDP2 RDN ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRDN1 RDN RDY_I RDA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRDN2 RDA ISOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRYP RDY RDN VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRYN RDY RDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends vhr_aon
