# Design review

The plan was reviewed before the first circuit by reviewers who had only the specification and the plan (DR1 to
DR12), a second time by reading (SR1 to SR3), and the first landing of the whole macro was reviewed by reading and by
short runs of its benches (L1 to L9). The complete macro was reviewed again (N1 to N6), and so was the plan for deep
sleep with the periphery off (P1 to P5). Each finding was worked through as a concrete failing case. The table gives the
case, its severity, the fix and the test or run that covers it. "Not run yet" names the part that is still missing;
such a part stands in signoff/pending.

Figures below come from `signoff sim signoff/sram.toml BENCH --corner CORNER` on this configuration unless another
run is named, with the drawn tile simulated as its extraction and the periphery as schematic.

| id | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| DR1 | Write row 5, then read it: NAND2-only predecode gives one-cold lines, so NAND3 plus inverter raises the 9 rows not addressed | high | Predecoders are NAND2 plus inverter (one-hot high); wordline = NAND3(PA, PB, strobe) plus inverter | func prints `wl_unselected_max_mv` over every write and read; rowdec_unit walks all 32 wordlines; setup prints it too | run (clean-clone `.ci/run` of 7a69b6d): 41 mV at tt, 58 mV at ff_hot (func), coupled along the extracted tile; rowdec_unit 1.8 to 3.0 mV at the crossings |
| DR2 | Inputs moving 0.2 ns after CLK rise or just after CLK fall write another row | high | Latches close before the strobes rise and reopen only after both strobes fall (LOPEN = !CLK & !RSTB & !WSTB); the write driver's latch takes LOPEN | func: a decoy 0.1 ns after each rise and the real inputs 0.1 ns after each fall, at every corner | run (clean-clone `.ci/run` of 7a69b6d): 512 of 512 bits at every corner |
| DR3 | Read with CLK stopped high at ff_hot: 15 leaking cells pull RBL through the sense inverter's trip | high | Weak keeper PMOS from the sense output | read bench's second read with a 10 us high phase; the access time stands only if it is right; planted fault rdsense_no_keeper | run: RBL at 1.318 V after 10 us at ff_hot; without the keeper 0.013 V and the bench prints 1000 ns |
| DR4 | The first read after wake equals the word Q already holds, so the measure passes on a stale value | medium | Q holds the complement before sleep; the measure waits for the last of 16 bits, confirmed at CLK fall | wake bench; pytest case in which one bit never arrives | test passes |
| DR5 | Write margin swept upward from the written branch reads near VDD and always passes | high | The cell holds the opposite value and the low bitline is swept down from VDD | write bench; pytest of the margin code in both sweep directions | test passes; row write_margin at ss_cold with 30 samples |
| DR6 | A 1 us hold barely charges VGND, so the function rows test full-supply retention only | medium | func prints VGND at the end of each hold; the wake bench reads every word back from the settled sleep state | row retention_settled at every corner | run (clean-clone `.ci/run` of 7a69b6d): 512 bits at every corner; VGND at the end of func's holds -63 to 95 mV |
| DR7 | RDY launched on the rising edge races the latches that close on the same edge | high | RDY is relaunched on CLK fall | func's awkward edges at every corner; the controller bench (ctrl) | run: func's awkward edges at every corner (512 bits); the controller bench's sequences and release at each phase of CLK, Icarus and Verilator, 0 failures (clean-clone `.ci/run` of 7a69b6d) |
| DR8 | The model's access time includes CLK to wordline while the transistors' starts at RWL rise | medium | Both sides measure RWL rise to sense output | model bench | run: model_access 0.25 to 8.79 % over the five corners, at most 15 (clean-clone `.ci/run` of 7a69b6d) |
| DR9 | LIGHT_N is not reset, so it is unknown after reset | medium | Reset sets LIGHT_N = 1 | controller reset test in Icarus | run: ctrl_reset 0 outputs unknown after reset, and the reset values checked in 91 cases (clean-clone `.ci/run` of 7a69b6d) |
| DR10 | Deep-sleep current at ff_hot did not add up | high | Per-device budget: long pull-ups, minimum-length pull-downs, narrow stacked footer | leak bench at ff_hot; `make split` prints the per-device split on the schematic | run: 192.8 pA per bit (leak, extracted tile, clean-clone `.ci/run` of 7a69b6d; the stretch figure of 150 pA is missed). A trial with an 18.6 um deep clamp gave 140.9 pA but lost hold samples and a neighbour cell at 0.9 V, and with the hold bench's finer steps still 1 of 300 samples at 1.08 V and 11 of 300 at 0.9 V, so after three attempts it was not adopted (design failures: deep-sleep current above the stretch figure) |
| DR11 | The swept cell's crossover current lifts VGND during the butterfly | high | The margin is taken with VGND left to the tile's own gate block at every point | hold bench prints VGND at the trip point | run (clean-clone `.ci/run` of 7a69b6d): VGND at the trip point printed at every corner and temperature (`vgnd_trip_q0_mv`, `vgnd_trip_q1_mv`) |
| DR12 | Without tmax the function bench runs for hours | medium | tmax on every long transient; run times recorded | README's table of run times | recorded |
| SR1 | CLK stopped as soon as RDY falls: the edge that sets SLP and PARK never comes | high | The pin table requires one more CLK rise after RDY falls | func keeps that edge; the controller bench's check that stops CLK right after it | run: the controller bench stops CLK right after the edge that follows RDY's fall in light sleep and after k+2 in deep sleep, held high and held low, with 0 failures in Icarus, Verilator and at gate level (`signoff sim signoff/sram.toml ctrl`, and the clean-clone `.ci/run` of 6d71164) |
| SR2 | An address latched late leaves the predecoders on the previous row, so a short pulse writes it | high | Setup time in the pin table with margin over the shortest measured | rowdec_unit's setup over every wordline; setup bench: every other word written and read with A, WE, RE and D arriving exactly 0.5 ns before CLK rise, row func_setup at every corner | run (clean-clone `.ci/run` of 7a69b6d): 128 of 128 bits at every corner |
| SR3 | RD's gate-oxide current leaves through RBL and is booked as periphery | medium | RA at the bitline, RD at VSS; leak takes the larger of the array's supply and ground currents, all cells at 0 and at 1 | leak bench (`i_bit_zeros_pa`, `i_bit_ones_pa`) | run (clean-clone `.ci/run` of 7a69b6d): 192.8 and 183.7 pA per bit at ff_hot |
| L1 | hold_snm_deep at ff_hot and fs_hot, -40 C: samples give no value, a fresh operating point lands on an unstable balance | high | One noise voltage drives both series sources and is swept by DC continuation from the held state; a first point not held or a tile cell lost before the jump fails the run | pytest of the sweep reader (known jump, first point flipped, tile cell lost); row hold_snm_deep at every corner and temperature | run (clean-clone `.ci/run` of 7a69b6d): 194.8 mV worst (fs_hot 85 C), 300 of 300 samples at 1.08 V; at 0.9 V (stretch) 146.0 mV, 300 of 300, after finer steps past the knee (design failures: hold margin at 0.9 V) |
| L2 | A change to the cell never reaches the hold figure: the bench measured its own copy | medium | The cell's file holds an open-gate core, and vhr_cell8t is that core closed; the hold bench instantiates the core | `make check-hold-core`: a patched copy with 0.13 um pull-ups moves snm_deep_mv | run: 330.5 mV in the project, 320 mV patched, at tt (`make check-hold-core` on the tree of 6d93845) |
| L3 | The keeper deleted from vhr_rdsense passes the read bench; read and array wire estimates differ | high | t_access_ns fails unless the long read is right; the read bench takes its word- and bitline wire from the array's own source (now the extracted tile) | planted fault rdsense_no_keeper, caught at ff_hot | run (clean-clone `.ci/run` of 7a69b6d, faults): caught, 1000 ns at ff_hot and fs_hot |
| L4 | LVS refuses the tile's ideal VGND capacitor; the leak benches probe devices by names that an extraction renames | high | The tile's schematic is devices only; signed benches read terminal currents only; the split moves to `make split` on the schematic | tile.toml's LVS; leak and tile_leak on the extracted tile | run (clean-clone `.ci/run` of 7a69b6d): LVS match; tile_leak 183.1 pA per bit at ff_hot on the extraction |
| L5 | RST_N released within a flop's recovery window with SLEEP = 1 splits the flops | high | Two-flop reset synchroniser; no re-encoding; illegal states recover | gate-level case with one flop's release an edge late | run: two-flop synchroniser, every register from the next state, RDY interlocked with SLP, Yosys -nofsm; the gate-level case with each state flop's release an edge late gives 0 failures; the planted fault ctrl_sync_one_flop (controller tapped at the first flop) is caught by ctrl_bench (486080 failed checks); func and wake at every corner with the new netlist (clean-clone `.ci/run` of 7a69b6d) |
| L6 | CI took 80 min on 8 cores (about 660 core-minutes) | medium | KLU in transients, hold by continuation, wake started from its settled state, faults aimed at short benches, core-minutes recorded | README's table of run times | run: the clean-clone `.ci/run` of 7a69b6d took 44.0 min on 8 cores and 291 core-minutes (the run of 4e3e459: 97.8 min, 647). Whole-macro benches at ngspice's default truncation bound halve their time points; the controller's synthesis no longer stalls in a fault's copy; the machine's own speed varies about 2.5 times from day to day on the same deck (README: run time) |
| L7 | Nothing compares the macro's shutdown current with the latches it replaces | medium | The datasheet compares array plus periphery with 256 sg13g2_dlhq_1 latches | datasheet | run: the datasheet compares the latch bank (latch_bank) with the whole macro in deep sleep, its periphery switched off, and in light sleep at the five corners (leak and the wake bench's deep operating point, on the tree of 6d71164): 12 to 57 times less in deep sleep, 3.4 to 5.7 times less in light sleep |
| L8 | The written tiles' VGND rises on every write, printed nowhere | medium | func prints the peak VGND of the written tiles; the alternating read-write bench runs at ss_cold and ff_hot as a crossing | func `vgnd_write_peak_mv`; power bench `reads_ok`, docs/crossings.md | run (clean-clone `.ci/run` of 7a69b6d): 278 mV at tt, 329 mV at ff_hot; power reads 128 of 128 at ss_cold and ff_hot |
| L9 | Two documentation folders and two review tables | low | One folder (docs/), one table (this one) | this file | done |
| N2 | Read at ss_cold on a column of four extracted tiles: the drawn tile's bitlines (Metal3) and wordlines (Metal2) stop short of its edges, so the wire between abutted tiles was in no bench and the array's wire subcircuit was empty | medium | The crossing segments' estimate in the array's wire until the array is drawn: 4.0 um a tile on each bitline through the gate strip and 2.33 um on each wordline past the strap column, at each line's own fF per um of the extracted tile (Magic, capacitance only: 3.48 fF over 18.24 um of RBL, 0.19 fF/um), which adds 3.05 fF to each RBL, 2.48 and 2.93 fF to WBL and WBLB, 2.91 fF to each WWL and 2.80 fF to each RWL | read bench and every whole-macro bench through vhr_array | run: read_access at ss_cold 0.857 ns without the segments and 0.948 ns with them, +0.091 ns (`signoff sim signoff/sram.toml read --corner ss_cold -j 1`, on the trees of f0b3279 and 84a3ee6); the model bench was not rerun; the tile's own lines are not drawn to its edges yet |
| N4 | A write at ff_hot on the extracted array: a cell on a high write wordline with both write bitlines at VDD loses its data, and WSTB may release the bitlines before the wordline is down | high | func prints `wl_wstb_gap_min_ns`, the smallest time over all writes from the written row's write wordline falling through VDD/2 to WSTB falling through VDD/2 (negative when WSTB falls first), and fails when either has no falling crossing in the write's cycle or the table lacks the column | func `wl_wstb_gap_min_ns`; tests/test_func.py | test: two writes with gaps of 0.30 and 0.12 ns in both orders give 0.12 ns, a WSTB falling 0.2 ns before the wordline gives -0.2 ns, a missing column, a missing crossing and a garbled column fail; run (clean-clone `.ci/run` of 6d71164): the replica wordline now carries an extracted wordline's 27 fF of wire beside its gates; WSTB falls 0.197 ns after the written wordline at ff_hot at the least, 0.266 ns tt, 0.415 ns ss_cold, 0.346 ns sf_cold, 0.329 ns fs_hot, and every write reads back |
| N1 | Deep wake at ss_cold with CLK at 50 MHz, SLEEP released just after a rise: about 62 ns (light about 42 ns); the datasheet gave the wake with no clock condition | high | The wake is stated in CLK rises, and the longest period at which 40 ns holds, deep and light, in the pin table, the datasheet and the README; the model gives the wake at 10, 12.5 and 20 ns periods; `make wake-clock` runs the wake bench at ss_cold at 12.5 and 20 ns | model bench figures `t_wake_*_12p5_ns`, `t_wake_*_20_ns`, `t_clk_max_*_ns`; `make wake-clock` | run: the wake bench at ss_cold gives 34.98 / 22.39 ns deep / light at 10 ns (clean-clone `.ci/run` of 6d71164), 42.49 / 27.39 ns at 12.5 ns and 64.98 / 42.39 ns at 20 ns (`make wake-clock` on the tree of 0136221): 40 ns holds to 11.67 ns deep and 18.81 ns light; the 12.5 ns deep and both 20 ns figures are recorded misses |
| N3 | model_leak at ss_cold passed on its two held-out points (11.4 %) while the fit missed its own points by 17.5 % | medium | The row takes the larger of the fit's own worst miss and the held-out error; the fit is a floor plus an exponential, each with its own temperature and supply slopes | tests/test_model_run.py: a flat floor meeting an exponential (the old quadratic misses by over 15 %, the new form by under 2 %), the worse of two misses in both orders, missing and garbled points | run: model_leak at most 3.85 % (ss_cold) at the five corners, `signoff sim signoff/sram.toml model` on the tree of 2fdbe22 with the new fit |
| N5 | The flow let SLP, PARK and LIGHT_N arrive 8 ns after the rise: PARK must be low before the fall, and SLP plus VGND's discharge must end before a light wake's first wordline | medium | PARK timed as a half-cycle path (required at the fall less the always-on block's 0.3 ns); SLP given an output delay of 5.8 ns (10 + 0.8 - 6.3 - 0.3 = 4.2 ns after the rise at most); ds 1 ns | flow report's paths for park and slp, checked by flow/run.py | run: slow corner, park 3.97 ns slack against the fall, slp 3.48 ns; fast corner 4.29 and 3.79 ns (`signoff sim signoff/sram.toml flow`) |
| N6 | CLK to Q from the model, decoder and read columns on VDD, not VDDP; pin tables lacked the 40 ns wake's clock bound | medium | Stated in datasheet and README | power bench's waveform, tt | run: macro 1.49 ns, model 1.34 |
| P1 | Deep sleep at ff_hot: write bitlines held at VDD while the write driver's pmos sit on VDDP forward-bias their drains and power VDDP up (about 650 nA) | high | The write drivers' four bitline pmos and their well on VDD; their gates are WSTB, held at VSS by an isolation clamp while ISO = 1, so the idle pull-ups hold the bitlines; Q clamped low | leak prints VDDP's settled level and the header's current; macro_deep_current | run: VDDP 2.7 mV and the header 8.95 nA at ff_hot, the whole macro 77.7 nA (leak, clean-clone `.ci/run` of 6d71164) |
| P2 | Deep wake at ss_cold with the release at the phase where the power-up just misses a rise: about 42 ns | high | Release to ISO fallen budgeted at 6 ns at ss_cold (row deep_release_iso); the wake bench releases so that ISO falls just after a rise, the worst phase; `make wake-phase` releases later in the period | wake bench `t_release_iso_deep_ns`, `t_first_read_deep_ns`; row deep_release_iso | run: release to ISO 2.50 ns at ss_cold and the deep wake 34.98 ns at the worst phase (clean-clone `.ci/run` of 6d71164, wake); `make wake-phase` (on the tree of 5d46da6, ss_cold, schematic): released 2.5, 5 and 7.5 ns later in the 10 ns period, release to ISO 2.49, 2.49 and 2.52 ns, the deep wake 32.48, 29.98 and 27.48 ns, the highest wordline 18.7, 17.1 and 16.8 mV, 512 bits each |
| P3 | CLK high across the power-up: the input latches power up closed with random contents, and a random WE fires a wordline and the write strobe | high | ISO resets the RE and WE latches to disabled and clamps every wordline | powerup bench (rows powerup_bits and powerup_wordlines at ss_cold and ff_hot); planted faults rowdec_no_enable_reset and rowdec_no_wl_clamp | run (clean-clone `.ci/run` of 33f1cf5, the bench's wordlines started at VDDP's 100 mV): 64 of 64 bits, highest wordline 14.4 mV at ss_cold and 20.1 mV at ff_hot; with the clamps removed 163.7 and 161.0 mV, with the reset removed a wordline at 1.08 and 1.32 V, both caught by powerup_wordlines |
| P4 | Controller on wake from deep sleep: flops of two reset states need a dont_use cell; a short RST_N pulse in deep sleep is lost; SLEEP raised before ISO falls leaves the periphery on | high | ISO holds the controller in reset through its synchroniser (reset input RST_N AND NOT ISO, formed on VDD); the always-on block drives SLP, PARK and LIGHT_N from DS | controller bench with VDDP's flops unknown while ISO = 1, a 1 ns RST_N pulse with SLEEP high and low, SLEEP raised before ISO falls, CLK stopped after k+2; the flow's netlist checked for dont_use cells | run: 0 failures in Icarus, Verilator and at gate level; the planted synchroniser fault gives 1,103,931; no dont_use cell (`signoff sim signoff/sram.toml ctrl`, `flow`) |
| P5 | Always-on block at ff_hot: 30 to 60 nA against its 10 nA with long-channel nmos | medium | Long-channel pmos, minimum-length nmos stacked where they are off in deep sleep, budgeted device by device | `make split`: leak_split prints every device of the always-on block and the header at ff_hot on the schematic | run: the always-on block 9.8 nA and the header 9.1 nA at ff_hot (`make split` on the tree of df61709); the whole macro 77.7 nA (leak, clean-clone `.ci/run` of 6d71164) |
