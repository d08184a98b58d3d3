# valueholdram: 16 x 16 retention SRAM macro on IHP SG13G2

valueholdram is a 16-word by 16-bit synchronous SRAM macro for the sequencer of a PMIC on IHP SG13G2. It keeps
power-up tables and trim words through deep sleep at a fraction of the leakage of the standard-cell latches it
replaces. The bit cell is an asymmetrically ground-gated 8T cell (Asym8T): the cross-coupled inverters sit on a
virtual ground VGND shared by a 4 x 4 tile, while the two-transistor read port stays on true ground. Each tile has its
own footer, a long-channel sg13_lv NMOS that is on while the macro is active, and two sg13_lv PMOS clamps that hold
VGND in sleep. In deep sleep only the narrow clamp conducts and VGND rises to about 0.3 V, which cuts the pull-downs'
leakage; in light sleep the wide clamp joins it, VGND sits about 60 mV lower and the macro wakes one cycle sooner.
The pull-ups' leakage, which VGND barely touches, is cut by their 2 um length. The footer is a 0.3/1 um
long-channel device stacked on a 0.3/0.13 um foot, because a single long sg13_lv device leaks more than the 16 cells
it gates.

In deep sleep the periphery is switched off as well. The row decoder, the write drivers' latches and pull-downs, the
read columns and the controller's kit cells sit on VDDP, a supply that a 20 um sg13_lv PMOS header feeds from VDD and
turns off two edges after sleep entry. A small always-on block of the macro's own devices keeps the deep-sleep state
(DS), raises ISO while VDDP is down or coming up, and drives the array's SLP, PARK and LIGHT_N and the RDY pin through
isolation gates. ISO clamps every wordline and Q low, holds the write strobe low so that the write drivers' bitline
pull-ups (on VDD with their well) hold the write bitlines, resets the row decoder's enable latches and holds the
controller in reset. The whole macro then draws 77.7 nA at ff_hot, of which the array is 49.3 nA. Light sleep keeps
the periphery powered and wakes a cycle sooner.

Every block is a hand-written or script-typed SPICE subcircuit on the kit's sg13_lv devices, except the sleep
controller, which is SystemVerilog synthesised onto sg13g2 standard cells. The 4 x 4 tile is drawn by a klayout.db
script, is DRC clean and LVS matched, and its extraction takes the schematic's place in every bench of the macro. The
periphery is simulated as schematic with estimated wire loads.

## Block diagram

```
 A[3:0] RE WE ──► vhr_rowdec ─── RWL[15:0], WWL[15:0] ──► vhr_array: 4 x 4 vhr_tile4x4
 CLK ──┬────────► latches, predecoders,                    each tile: 16 vhr_cell8t + vhr_gate
       │          NAND3 wordline drivers, clamps           (own VGND, footer, two clamps), on VDD
       │              │ LOPEN WSTB RSTB                          │ RBL[15:0]
       │  D[15:0] ─► vhr_wdrv x16 ─── WBL/WBLB[15:0] ─────►      ▼
       │              └───────────────────────────────────► vhr_rdsense x16 ──► Q[15:0]
       └──► vhr_ctrl (sg13g2 cells) ── rdy slp light_n park ds ──┐
 SLEEP DEEP RST_N ───────────────────────────────────────────► vhr_aon (VDD) ──► RDY, SLP, PARK, LIGHT_N, ISO
                                                                 │ HDRG
             VDD ──► vhr_psw (header) ──► VDDP: decoder, write drivers' latches, read columns, controller
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 33f1cf5 with an empty HOME, which ran
`signoff run signoff/sram.toml` and `signoff run signoff/tile.toml` (figures as the benches printed them, in the run
folders under build/signoff/). The tile is simulated as its extraction (Magic, capacitance only) in every bench, the
periphery, the always-on block and the header as schematic; the hold bench's measured cell is the cell's schematic
core on the extracted tile's VGND, and the model bench's column and sleeping tile are the extracted tile, its other
blocks schematics. Mismatch rows give mean minus three sigma of 30 fixed-seed samples. Every row of the specification
and of the project is met, and so is the stretch figure at 0.9 V; the stretch figure of the deep-sleep current per
bit is not, and signoff prints it without gating. Every planted fault is caught, and signoff ends SIGNOFF PASS for
sram and for tile. docs/datasheet_rows.md lists every row at every corner, made
from the same run.

| row | limit | figure | corner | bench [figure] |
|---|---|---|---|---|
| function_tt: bits read back | 512 | 512 | tt | func [bits_ok] |
| function: bits read back, the deep hold with the periphery off | 512 | 512 at tt, ss_cold, ff_hot, sf_cold and fs_hot | every corner | func [bits_ok] |
| func_setup (project's row): every other word written and read at the setup time | 128 | 128 at every corner | every corner | setup [bits_ok] |
| read_access: RWL rise to sense output, 16-row column of extracted tiles with the wire between them, the row decoder and the read columns on VDD, not on VDDP | 4.0 ns | 0.948 ns (0.536 tt, 0.379 ff_hot, 0.754 sf_cold, 0.659 fs_hot) | ss_cold | read [t_access_ns] |
| hold_snm_deep, 1.08 V, -40 C and 85 C | 60 mV | 194.8 mV, worst at fs_hot 85 C; no sample lost of 300 | every corner | hold [snm_deep_mv] |
| write_margin | 150 mV | 423.4 mV | ss_cold | write [write_margin_mv] |
| sleep_current: array, footers and clamps per bit, extracted | 300 pA | 192.8 pA (all cells 0; 183.7 with all 1) | ff_hot | leak [i_bit_pa] |
| tile_sleep_current: one extracted tile per bit | 300 pA | 183.1 pA | ff_hot | tile_leak [i_tile_bit_pa], signoff/tile.toml |
| macro_deep_current (project's row): the whole macro in deep sleep, periphery off, settled | 100 nA | 77.7 nA: array 49.3, header 8.95 with VDDP at 2.7 mV, the always-on block and the rest 19.4 | ff_hot | leak [i_macro_deep_na] |
| light_sleep_current (reported) | none | 770.8 nA, the header carrying 676.8 of it | ff_hot | leak [i_macro_light_na] |
| wake_time: release to first valid read at 100 MHz, slower of deep and light | 40 ns | 34.98 ns deep (ISO falling just after a rise), 22.39 ns light | ss_cold | wake [t_first_read_ns] |
| deep_release_iso (project's row): release to ISO falling from settled deep sleep | 6 ns | 2.50 ns (1.85 tt, 1.55 ff_hot, 2.22 sf_cold, 2.33 fs_hot) | ss_cold | wake [t_release_iso_deep_ns] |
| retention_settled (project's row): every word after release from settled sleep | 512 | 512 at every corner | every corner | wake [bits_ok_settled] |
| wake_wordlines (project's row): highest wordline from a deep release to the first read | 100 mV | 19.9 mV at sf_cold, 13.6 to 18.9 at the others | every corner | wake [wl_powerup_deep_mv] |
| powerup_bits (project's row): a column read back after a power-up with CLK high and the decoder's latches on a write | 64 | 64 at ss_cold and ff_hot | ss_cold, ff_hot | powerup [bits_ok] |
| powerup_wordlines (project's row): highest wordline in that power-up | 100 mV | 14.4 mV ss_cold, 20.1 mV ff_hot, the wordlines started at 100 mV | ss_cold, ff_hot | powerup [wl_powerup_max_mv] |
| active_power at 100 MHz | 400 uW | 152.8 uW | tt | power [p_active_uw] |
| header_drop (project's row): mean drop across the header at 100 MHz | 30 mV | 21.5 mV | tt | power [header_drop_mean_mv] |
| sleep_current_stretch (stretch) | 150 pA | 192.8 pA, missed; out of reach after three attempts with a longer deep clamp, where the hold bench loses samples (design failures) | ff_hot | leak [i_bit_pa] |
| retention_0v9 (stretch), 0.9 V | 60 mV | 146.0 mV, worst at fs_hot 85 C; no sample lost of 300 | every corner | hold [snm_deep_mv] |
| periphery_leakage (reported): the whole macro less its array in deep sleep | none | 28.4 nA | ff_hot | leak [i_periph_pa] |
| ctrl_bench: failed checks of the controller's bench, Icarus and Verilator | 0 | 0 | none | ctrl [failures] |
| ctrl_reset: outputs unknown after reset, Icarus | 0 | 0 | none | ctrl [reset_unknowns] |
| ctrl_setup_slack, routed, slow and fast, 5% derate | 0 ns | 2.270 ns, RDY's half-cycle path at slow | slow, fast Liberty | flow [setup_slack_ns] |
| ctrl_hold_slack | 0 ns | 0.107 ns | slow, fast Liberty | flow [hold_slack_ns] |
| ctrl_route: violations after detailed routing | 0 | 0 | | flow [route_violations] |
| model_access: the model's read access against the column's, RWL rise to sense output | 15 % | 6.22 %; 0.96 tt, 3.83 ff_hot, 5.30 sf_cold, 1.49 fs_hot | ss_cold | model [access_err_pct] |
| model_leak (project's row): the worse of the model fit's own miss and its error at two held-out points, deep sleep of a tile | 15 % | 3.85 %; 2.73 tt, 1.93 ff_hot, 3.47 sf_cold, 2.20 fs_hot | ss_cold | model [leak_err_pct] |

Hold margin at 1.08 V per corner and temperature, mean minus three sigma (same run):

| corner | -40 C | 85 C |
|---|---|---|
| tt | 258.9 mV | 225.7 mV |
| ss_cold | 258.3 mV | 245.3 mV |
| ff_hot | 248.8 mV | 197.8 mV |
| sf_cold | 248.6 mV | 241.0 mV |
| fs_hot | 232.8 mV | 194.8 mV |

The deep macro in the wake bench starts from its settled deep sleep at DC: VGND 370 mV and VDDP 142 mV at ss_cold,
296 mV and 2.7 mV at ff_hot; the light one from the operating point of one sleeping tile (VGND 305 mV at ss_cold,
237 mV at ff_hot). Deep sleep wakes in 33.40 ns at tt and light sleep in 21.47. In func's 1 us deep hold
VDDP falls only to 0.771 V at tt and 0.419 V at ff_hot by its end (a short power cycle; ISO is up the whole time;
read from func.txt), and VGND ends the deep hold at 1.8 to 58.3 mV over the corners and the light hold at -63.1 to
94.8 mV (func [vgnd_deep_end_mv], [vgnd_light_end_mv]), so func tests retention near full supply and settled
retention is the wake bench's. While a row is written, the VGND of the tiles on that row rises to 287.6 mV at tt and
344.9 mV at ff_hot (func [vgnd_write_peak_mv]). The highest unselected wordline during any access is 50.0 mV at
ff_hot (func [wl_unselected_max_mv]; 49.7 mV in setup). WSTB falls at least 0.198 ns after the written wordline at
ff_hot (func [wl_wstb_gap_min_ns]; 0.266 ns tt, 0.416 ns ss_cold), now that the replica wordline carries the
extracted wordline's load.

In deep sleep at ff_hot the always-on block draws 9.8 nA and the header 9.1 nA (`make split`, leak_split on the
schematic, on the tree of 3de4acb, the same to 0.1 pA as on df61709; the run's output is not committed); the
datasheet gives the device-by-device split. The tile's own split per bit at ff_hot (tile_split on the schematic, same
run, 184.0 pA a bit) is 27 pA in the off pull-ups, 118 pA in the off pull-downs, 4 pA in the access devices, 5 pA of
read-port gate current, 11 pA in the footer and 3 pA in its driver; the clamps return 171 pA. The corners' crossings
are recorded in docs/crossings.md, rerun on the tree of 3de4acb with the periphery's own supply.

The function bench at tt (same run, extracted tile): the checkerboard is written, held 1 us in deep sleep with the
clock stopped and the periphery switched off (VDDP decays, ISO up), read back, then the inverse is written, held 1 us
in light sleep and read back.

![func at tt](docs/plots/func_tt.png)

## Run time

The clean-clone `.ci/run` above, of 33f1cf5 with an empty HOME and the machine to itself, took 78.5 min of wall time
on this machine's 8 cores and 526 core-minutes of user time (`/usr/bin/time`): build, tests and the rule script about
1 min, `signoff run signoff/sram.toml` 77.5 min (its benches 67.7 min, the planted faults 9.8 min),
`signoff run signoff/tile.toml` 16 s. The run of 9a08e38 just before it, whose decks differ only in the power-up
bench's start, took 90.7 min and 608 core-minutes on the same machine. Both are far over the 300 core-minutes and
the 60 min that CI is planned for on 8 cores, and a machine of five cores or fewer would not finish within the 120
min that CI allows; it stands in signoff/pending (ci_core_minutes). signoff runs one ngspice thread a run and fills
the cores. Core-minutes below are each bench's runs summed, from their run folders' file times, so they include the
slowing of a full machine.

| bench | runs | core-minutes | longest run | run of 9a08e38 | run of c222817 |
|---|---|---|---|---|---|
| func (truncation bound 3.5e-3) | 5 corners | 174.5 | 36.2 min | 193.4 | 149.1 (bound 2e-3) |
| wake (deep macro's DC sweep, a release probe, tile operating point, light macro's sleep entry, release; bound 2e-3) | 5 corners | 129.2 | 28.8 min | 158.6 | 90.8 |
| hold | 600 samples (two rows, 5 corners, 2 temperatures) | 84.7 | 0.3 min | 99.1 | 51.9 |
| setup (bound 3.5e-3) | 5 corners | 39.4 | 9.4 min | 50.4 | 34.2 (bound 2e-3) |
| model (block decks with the powered-down periphery, the column's first read, the model in Icarus) | 5 corners | 19.1 | 5.7 min | 21.7 | 11.3 |
| read | 5 corners | 10.7 | 2.3 min | 12.7 | 11.6 |
| powerup (wordlines started at 100 mV) | ss_cold, ff_hot | 10.1 | 5.4 min | 10.3 | 5.9 |
| power (bound 3.5e-3) | tt | 9.8 | 9.8 min | 11.0 | 5.2 (ngspice's default tolerances) |
| leak (three macros; bound 3.5e-3) | ff_hot | 7.4 | 7.4 min | 8.1 | 5.6 (bound 2e-3) |
| write | 30 samples | 2.4 | 0.1 min | 3.4 | 1.3 |
| ctrl (controller bench, Icarus and Verilator, gate-level) | one | 2.2 | 2.2 min | 2.3 | 0.9 |
| flow (stock OpenROAD flow on the controller) | one | 1.6 | 1.6 min | 1.7 | 0.9 |
| planted faults: read under rdsense_no_keeper and rdsense_strong_keeper, ctrl under ctrl_sync_one_flop, powerup under rowdec_no_enable_reset and rowdec_no_wl_clamp | 5, 5, 1, 2, 2 | 59.1 | 7.6 min | 61.4 | 48.1 |
| tile: DRC, LVS, extraction, tile_leak, planted layout fault | | under 0.5 | | under 0.5 | under 0.5 |

The benches whose decks and cells are the same as in the run of c222817 (only comments in the cells have changed
since) took 1.4 to 1.9 times as long in the two runs here (hold, model, wake), read about the same, so this machine
was slower than that run's for the large decks, and it varied by about 15 % between its own two runs: the wake bench
at ss_cold alone took 24 min a run with three side by side (`make wake-phase`) against about 15 for the
`make wake-clock` runs on the tree of 0136221. func, now at a truncation bound of 3.5e-3 (reltol 1e-4, trtol 35)
where it had 2e-3, took 1.17 to 1.30 times as long; against the unchanged benches that suggests the looser bound
saves about 20 to 30 % of func, an estimate across machines, not a measurement on one. The wake bench keeps 2e-3,
because at 3.5e-3 its release of both macros stopped at ss_cold on a timestep too small; setup, power and leak took
the looser bound with func, with no saving seen in setup's trial and power slower at it (8.2 min at tt against 5.5
in a trial on one machine), and power now has it because its ss_cold crossing stopped at ngspice's default bound
(docs/crossings.md).

Of the planted faults, rdsense_no_keeper and rdsense_strong_keeper are caught by read_access, ctrl_sync_one_flop by
ctrl_bench, rowdec_no_enable_reset by powerup_wordlines (a wordline at 1.08 V at ss_cold and 1.32 V at ff_hot) and
the tile's planted layout fault by signoff/tile.toml, and rowdec_no_wl_clamp by powerup_wordlines (163.7 mV at
ss_cold and 161.0 mV at ff_hot). That last one was not caught in the run of 9a08e38 (66.6 and 67.0 mV against the
100 mV the row allows), since the power-up bench started its wordlines at 0 V; it now starts them at VDDP's 100 mV,
the level at which the whole macro's settled deep sleep leaves an unclamped write wordline at ss_cold (failure note:
wordline clamps that only the wake bench missed). signoff ends SIGNOFF PASS for sram and for tile.

Outside CI, `make compare` runs footer_hv (about 1 core-minute a corner), latch_bank (0.9 to 1.5) and leak at the
five corners, and periph_area.py in under a second; `make datasheet` takes under a minute; `make wake-clock` runs two
wake benches at ss_cold (about 15 core-minutes each) and `make wake-phase` three (24 core-minutes each when
the three ran side by side on the tree of 5d46da6).

## Layout

The 4 x 4 tile is drawn by layout/vhr_tile4x4.py, a klayout.db script that places the kit's SG13_dev PCells one at a
time and draws the wiring (`make layout` writes build/layout/vhr_tile4x4.gds; the GDS is never committed). Cells are
mirrored in pairs in x and y. In each cell the two access devices, the two pull-downs and the two pull-ups, with their
poly and contacts, are drawn mirror-symmetric about the cell's middle. The cross-coupling wires are not: Q crosses to
the far gate strip on Metal2 and QB on Metal1, because a symmetric crossing needs a second layer for one net, and the
read port's gate loads QB alone, as the 8T cell's read stack does. Metal1
carries the local wiring and the shared rails on the cell edges, Metal2 the wordlines and VGND straps, Metal3 the
bitlines. The gate block (footer, clamps, footer driver) sits along the bottom edge, and a strap column on the right
carries VGND, VSS and VDD. Each cell has a substrate tie under its VSS rail and a well tie under its VDD rail.

| | width x height | area |
|---|---|---|
| cell | 4.78 x 4.56 um | 21.8 um^2 |
| tile with its gate block | 21.45 x 22.24 um | 477.05 um^2, 29.8 um^2 per bit |

`signoff run signoff/tile.toml` checks it: zero errors in the kit's KLayout DRC deck, an LVS match (Magic and
netgen, 134 devices, 24 ports), and tile_sleep_current on the extraction. `make rules` runs the project's own rule
script (python/vhr/rules.py) on the drawn tile: LU.b as the specification words it (every part of an N+ area outside
a well within 20 um of a substrate tie) and the wide-metal spacing rules (Metal1 0.22 um beside lines wider than
0.3 um, Metal2 to Metal5 0.24 um beside lines wider than 0.39 um, both over a run above 1 um, 0.6 um where width and
run pass 10 um, TopMetal2 5 um). It finds no violation on the tile. The extracted wiring adds 25.5 fF to VGND and
3.5 fF to each RBL per tile.

![tile layout](docs/plots/tile_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is true ground for the read ports, substrate and periphery |
| CLK | input | up to 100 MHz; the wake row's 40 ns needs a period of at most 11.67 ns from deep sleep and 18.81 ns from light sleep (ss_cold); high phase accesses, low phase precharges; may stop low or high after edge k+2 of a deep sleep entry or k+1 of a light one; must run to wake |
| A[3:0], RE, WE, D[15:0] | input | sampled at CLK rise; setup 0.5 ns, hold 0.1 ns, exact at the benches' sources ahead of their buffers, not at the pins; RE and WE together write only |
| Q[15:0] | output | read data, valid before CLK fall and held until the next read, also through light sleep; low from deep sleep's edge k+2 until the first read after it; Q moves during a read cycle |
| SLEEP | input | sampled at CLK rise: 1 asks for sleep, 0 for wake; in deep sleep its fall starts the wake at once, without CLK |
| DEEP | input | static: 1 deep sleep, 0 light sleep, taken when sleep is entered |
| RST_N | input | reset of the controller, active low: asserted at once, released through a two-flop synchroniser on CLK rise; in deep sleep it also ends the sleep |
| RDY | output | 1 while accesses are accepted; an access latched while RDY = 0 fires no wordline; 0 while ISO = 1 |

The setup time has margin over the shortest one measured in the row decoder's bench (0.10 ns at ss_cold, 0.05 ns at
ff_hot), which checks every wordline. After RDY falls, CLK must rise at least once more before it stops: that edge
(k+1) turns the footers off and parks the read bitlines, and in deep sleep one more (k+2) switches the periphery
off. A CLK stopped earlier leaves the array, or the periphery, at its active leakage.

A synchronous macro's wake is counted in clock edges. From light sleep the first read is at the second CLK rise after
the release (SLEEP seen at the first, RDY at the fall after it). From deep sleep the release starts the power-up at
once; ISO falls 2.5 ns later at ss_cold (wake bench), the controller leaves reset at the second rise after ISO falls and the first
read is at the third. At the worst release phase (ISO falling just after a rise) the deep wake is release to ISO plus
three periods plus CLK to Q, so at ss_cold 40 ns holds up to a period of 11.67 ns (85.7 MHz) deep and 18.81 ns
(53.2 MHz) light: the wake bench gives 34.98 / 22.39 ns at 10 ns, 42.49 / 27.39 ns at 12.5 ns and 64.98 / 42.39 ns
at 20 ns (`make wake-clock`, on the tree of 0136221); the last two deep figures and the 20 ns light one miss 40 ns.
Released later in a 10 ns period the deep wake shortens by the shift: 32.48, 29.98 and 27.48 ns at ss_cold for a
release 2.5, 5 and 7.5 ns later than the worst phase, ISO falling 2.49 to 2.52 ns after the release in each
(`make wake-phase` on the tree of 5d46da6, `signoff sim` on the schematic, 512 bits each). While CLK runs in deep
sleep its edges move VDDP: 142.2 mV settled, 159.9 mV after a rise; the 7.5 ns release falls on a CLK fall, which
pulls VDDP to 82.5 mV before the header lifts it, 0.65 ns after the release.

## Operation

The controller registers every output on CLK rise, except RDY, which it relaunches on CLK fall so that RDY changes
half a cycle before the input latches close. SLEEP seen at edge k lets the access latched at edge k complete; RDY
falls at the following CLK fall, and edge k+1 turns the footers off (SLP), parks the read bitlines at VSS (PARK) and
sets the clamp from DEEP (LIGHT_N = DEEP). SLEEP low seen at edge m turns the footers back on and releases the
bitlines; RDY rises at the fall after edge m in light sleep or after edge m+1 in deep sleep, so the first read is at
edge m+1 or m+2. Reset turns the footers on, sets PARK = 0, LIGHT_N = 1 and RDY = 0 at once; its release passes two flops on CLK rise,
so every register leaves reset on the same edge, the second rise after RST_N rises, and RDY rises at the fall after
it. Every register takes its value from the next state, so any mix of register values is a defined state after one
rise; SLP and PARK only rise while RDY = 0, and RDY only rises while SLP = 0.

Deep sleep goes one edge further. At edge k+2, with SLEEP still high and DEEP = 1, the controller raises ds, which
sets DS in the always-on block (cells/vhr_aon.sp). DS turns the header off (cells/vhr_psw.sp), raises ISO and drives
SLP and PARK high from VDD, so nothing that VDDP loses matters: the controller's outputs reach the array only through
the isolation gates, and DS's set input is ignored while ISO = 1. VDDP then settles where the header's off-current
meets the periphery's own leakage (3 mV at ff_hot, 142 mV at ss_cold). SLEEP = 0 clears DS at once, by level and over
its set, without CLK; RST_N = 0 clears it too. The header turns on, SLP and PARK fall (VGND discharges while VDDP
charges), and ISO falls once VDDP is above about 0.55 VDD (a three-nmos level detector). While ISO = 1 the controller's
reset input is held low (RST_N AND NOT ISO, formed on VDD) and the row decoder's RE and WE latches are reset, so a
latch that powers up closed with CLK high fires no wordline. The controller then leaves reset as after RST_N. SLEEP
raised again before ISO falls is seen by the controller once it leaves reset, and deep sleep is entered again through
k+2.

Inside a cycle the order is set by construction. At CLK rise the input latches close, then the strobes rise from the
latched enables, then one wordline. At CLK fall the wordline and strobes fall, the output latch closes as RSTB falls,
and only when both strobes are low does LOPEN = !CLK & !RSTB & !WSTB reopen the latches and precharge the read
bitlines. WSTB follows a replica write wordline, so the write bitlines are released only after the wordlines are
down.

## Running

The project needs ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME, KLayout, Magic, Netgen, GNU make, Python 3 at /usr/bin/python3
with its venv module, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on this
machine. signoff runs the benches at every corner of the specification and holds each figure to its limit; its last
line is the verdict, and only SIGNOFF PASS is signed off.

```
make all && signoff sim signoff/sram.toml func --corner tt
make test rules
```

The first command builds the controller netlist, the typed-out netlists and the tile's layout, and runs the function
bench at the typical corner; the second runs the measurement tests and the rule script on the drawn tile. Both set
themselves up: the Makefile makes a virtual environment, .venv in the tree, from /usr/bin/python3 and pip-installs
numpy, pytest, matplotlib and klayout into it when one is missing (`make test rules PYTHON=python3` uses another
interpreter and makes none). `.ci/run`
does both from a clean clone, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending,
the list of what is not met or not built yet; the benches' own commands call `python3` from PATH, which needs numpy,
so `.ci/run` puts .venv/bin first for them. Outside CI: `make split` prints the per-device split of the deep-sleep
current on the schematic, `make crossings` runs each block's shortest bench at the corners' crossings, and
`make check-hold-core` checks that a change to the cell's netlist reaches the hold figure, `make compare` runs the
datasheet's two comparisons (benches/compare/) and the periphery's area estimate, and `make datasheet BUILD=build/signoff`
draws the datasheet's curves and per-corner rows from a whole sign-off run (scripts/plot_datasheet.py).
`make wake-clock` runs the wake bench at ss_cold with 12.5 and 20 ns clock periods, and `make wake-phase` with the
deep release 2.5, 5 and 7.5 ns later in a 10 ns period than the worst phase.

The whole-macro benches start from the cells' initial states under reset with no operating point, because an
operating point of the whole macro with its periphery powered fell back on gmin stepping for over ten minutes. The
wake bench is a command (benches/wake_run.py). The deep macro starts from its settled deep sleep at DC: an operating
point at 27 C carried to the corner's temperature by a DC sweep of temperature (a direct operating point fails at
-40 C). A short release from that state gives the time from release to ISO falling, and the deep macro's release in
the wake run is then placed so that ISO falls 0.1 ns after a CLK rise. The light macro starts from its own sleep
entry with every tile at the operating point of one sleeping tile. signoff renames
a drawn tile's inner nets only one level below the deck's own instance of the tile, so the typed-out decks name the
cells' nets deep in the macro as the extraction does (xc0_0_q).

## Files

| path | content |
|---|---|
| cells/ | leaf blocks: bit cell and its open-gate core, gate block, row decoder (typed out by gen_rowdec.py), write driver, read column, header (vhr_psw.sp), always-on block (vhr_aon.sp) |
| macro/ | tile, array and macro top, typed out by gen_netlists.py and gen_top.py |
| layout/ | the tile's klayout.db script and the script of its picture |
| rtl/vhr_ctrl.sv | sleep controller |
| tb/ | the controller's self-checking bench, reset test and gate-level late-flop cases (Icarus and Verilator), run by benches/ctrl_run.py |
| model/ | real-number SystemVerilog model of the macro (vhr_sram_model.sv) and its sweep over temperature and supply (sweep.py) |
| flow/ | the stock OpenROAD flow on the controller (config, constraints, run.py) |
| benches/ | signoff benches; func, setup, leak, wake, power and powerup are typed out by their gen_*.py, most from stimulus.py; wake_run.py runs the wake bench |
| benches/blocks/ | each block's own bench |
| benches/model/ | the model bench's block decks and testbench, run by benches/model_run.py |
| benches/compare/ | the datasheet's comparisons: hv footer, latch bank, periphery area |
| scripts/ | the controller's netlist to SPICE, the func plot, the datasheet's curves and rows |
| python/vhr/ | measurements: function, wake, power, hold margin, write margin, state carried between runs, layout rules |
| tests/ | pytest tests of the measurements, their cases, and the planted faults (tests/faults) |
| signoff/ | sign-off configurations (sram.toml for the macro, tile.toml for the drawn tile), the locked limits and the pending list |
| docs/ | datasheet (datasheet.md and its generated datasheet_rows.md), design review table (review.md), design failures (failures.md), corner crossings (crossings.md), plots |
