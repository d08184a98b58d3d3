# Review status

The design review's findings (the plan's first review and the second review by reading) and where each one stands
in the project. The findings themselves, with their failing cases and fixes, are in the design review document.
Figures are from the schematic with estimated wire loads.

| finding | covered by | status |
|---|---|---|
| DR1 unaddressed wordlines rise | func, `wl_unselected_max_mv` over every write and read; rowdec_unit walk of 32 wordlines | run: 2.5 mV at tt, 9.3 mV at ff_hot (func); 1.7 to 3.0 mV at ss_cold, tt, ff_hot (rowdec_unit) |
| DR2 inputs moving just after an edge | func: decoys 0.1 ns after each rise, real inputs 0.1 ns after each fall | run: 512 of 512 bits at tt, ss_cold, ff_hot, sf_cold and fs_hot (`signoff run`) |
| DR3 RBL droop in a long high phase | read bench, second read with a 1 us high phase, `hold_read_ok` | run: 1 at tt, ss_cold and ff_hot, RBL droop 1.9 mV at ff_hot |
| DR4 stale Q passes the wake measure | wake bench, Q holds the complement; pytest case with a bit that never arrives | test passes; the bench runs at every corner |
| DR5 write margin on the wrong branch | write bench sweeps the low bitline down; pytest in both sweep directions | test passes; the row runs at ss_cold with 30 samples |
| DR6 1 us holds do not settle VGND | func prints VGND at the end of each hold; wake reads back from settled sleep | run: VGND -22 mV (deep) and -36 mV (light) after 1 us at tt, 118 and 116 mV at ff_hot; settled retention in the wake bench, 512 bits at ss_cold |
| DR7 RDY races the latches | RDY relaunched on CLK fall; func's awkward edges | func run; the controller bench's cases are not run yet, the bench is not built |
| DR8 model and transistors measure different intervals | model bench | not run yet, the model is not built |
| DR9 LIGHT_N not reset | controller reset test | not run yet, the test is not built; the RTL resets LIGHT_N to 1 |
| DR10 sleep current budget | leak bench at ff_hot with its per-device split | run: 196 pA per bit at ff_hot |
| DR11 VGND lifted by the butterfly | hold bench, VGND free at every point, closed loop with series noise sources, VGND printed at hold and at the last held point | run at every corner: 203 to 272 mV (mean - 3 sigma, 1.08 V); 3 samples at ff_hot and 8 at fs_hot, -40 C, give no value (pending) |
| DR12 CI time | tmax on every long transient, run times in the README | recorded |
| SR1 CLK stopped as RDY falls | pin table rule; func keeps the edge | the controller bench's check is not built |
| SR2 late address | rowdec_unit setup measurement over every wordline; pin table setup 0.5 ns | run: shortest setup 0.10 ns at ss_cold, 0.05 ns at ff_hot; the func case at the setup time is not built |
| SR3 read-port gate current booked as periphery | read stack with RA at the bitline; leak takes the larger of the array's supply and ground currents, all cells at 0 and at 1 | run: 196 pA per bit with all 0, 186 pA with all 1, at ff_hot |
