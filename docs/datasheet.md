# valueholdram: 16 x 16 retention SRAM macro, IHP SG13G2 — datasheet

This datasheet is kept in docs/, the project's one documentation folder. Each figure names the run that made it and
whether it comes from the model, the schematic or the extracted tile. The sign-off figures come from the clean-clone
`.ci/run` of commit 33f1cf5 (`signoff run signoff/sram.toml` and `signoff/tile.toml`, SIGNOFF PASS for both); its
curves and the per-corner table docs/datasheet_rows.md were drawn from that run by `make datasheet BUILD=...`
(scripts/plot_datasheet.py). Its rows print the same figures as the earlier run of 6d71164 that some sections below
name, but for the active power (152.8 uW, was 153.4) and the header's drop (21.5 mV, was 21.6), which moved when the
power bench took the whole-macro benches' tolerances, and the power-up bench's highest wordline (14.4 mV at ss_cold
and 20.1 mV at ff_hot, was 12.0 and 17.6), which moved when that bench started its wordlines at 100 mV. In
the run's values the netlist reads "schematic" wherever any block of a bench is a schematic: the read, hold, leak,
func, setup, wake, power and powerup benches simulate the drawn tile as its extraction and the periphery, the
always-on block and the header as schematic; the model bench's column and sleeping tile are the extracted tile, its
other blocks schematics.

## What it is

16 words of 16 bits for a PMIC sequencer's power-up tables and trim words, one 1.2 V supply (1.08 to 1.32 V,
-40 to 85 C), synchronous to CLK up to 100 MHz. Asym8T cells: the cross-coupled inverters sit on a virtual ground
VGND gated per 4 x 4 tile by a long-channel sg13_lv footer (1 um over a 0.13 um foot) and held in sleep by sg13_lv
PMOS clamps; the read port stays on true ground. Three modes: ACTIVE; LIGHT sleep (wide clamp on, VGND lower, ready a
cycle sooner); DEEP sleep (narrow clamp only, and the periphery switched off: least leakage). The drawn tile is
21.45 x 22.24 um, 29.8 um² a bit.

In deep sleep the row decoder, the write drivers' latches and pull-downs, the read columns and the controller lose
their supply: they sit on VDDP, which a 20 um sg13_lv PMOS header (cells/vhr_psw.sp) feeds from VDD. An always-on
block on VDD (cells/vhr_aon.sp) holds the deep-sleep state DS, raises ISO while VDDP is down or coming up, turns the
header off, and drives SLP, PARK, LIGHT_N, RDY and the controller's reset through isolation gates. ISO holds every
wordline and Q low, holds the write strobe low so that the write drivers' bitline pull-ups, on VDD, hold the write
bitlines, and resets the row decoder's RE and WE latches.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | one supply; VSS is true ground for the read ports, substrate and periphery |
| CLK | in | up to 100 MHz; the wake row's 40 ns needs a period of at most 11.67 ns from deep sleep and 18.81 ns from light sleep (ss_cold); high phase access, low phase precharge; may stop low or high after rise k+2 of a deep-sleep entry or k+1 of a light one, and must run to wake |
| A[3:0], RE, WE, D[15:0] | in | set up before CLK rise, held until the input latches close; RE and WE together write only |
| Q[15:0] | out | read data, valid before CLK fall, held until the next read, also through light sleep; low from rise k+2 of a deep sleep until the first read after it |
| SLEEP | in | sampled at CLK rise: 1 asks for sleep, 0 for wake; in deep sleep its fall starts the power-up at once, without CLK |
| DEEP | in | 1 deep, 0 light; taken when sleep is entered |
| RST_N | in | asynchronous reset, active low; released through a two-flop synchroniser on CLK rise; in deep sleep it ends the sleep too |
| RDY | out | 1 while accesses are accepted; an access latched while RDY = 0 fires no wordline; 0 while ISO = 1 |

## Timing

| quantity | value | source |
|---|---|---|
| setup of A, RE, WE, D before CLK rise | 0.5 ns: every other word written and read back with every input arriving exactly 0.5 ns before the rise at the bench's sources, ahead of its sg13g2_buf_1 input and sg13g2_buf_4 clock drivers, so not exactly at the pins, 128 of 128 bits at every corner | setup bench, schematic periphery on the extracted tile (`signoff run signoff/sram.toml`, run of 6d71164) |
| hold after CLK rise | inputs may move 0.1 ns after each edge at the bench's sources, ahead of its drivers, so not exactly at the pins (func bench's awkward edges, 512 of 512 bits at every corner) | func bench, same run |
| RWL rise to sense output | 0.948 ns ss_cold, 0.536 tt, 0.379 ff_hot, 0.754 sf_cold, 0.659 fs_hot (limit 4 ns), with the wire between abutted tiles; the row decoder and the read columns on VDD, not on VDDP behind the header as in the macro | read bench, column of extracted tiles, run of 6d71164 |
| CLK rise to Q | 1.34 ns tt, 2.08 ss_cold, 1.01 ff_hot, 1.70 sf_cold, 1.68 fs_hot at each corner's supply, from the model, whose row decoder and read columns sit on VDD; in the macro they sit on VDDP, and VDDP's drop across the header during an access, which the model leaves out, makes the macro's CLK to Q longer: on the power bench's reads at tt, which flip every bit, 1.49 ns from CLK at the macro's pin to the last Q bit through VDD/2; VDDP falls to 1.10 V in those reads' high phase and 1.07 V in the precharge after them, and to 1.05 V in the high phase of the first read after reset | model, parameters from the model bench's block runs at each corner, run of 6d71164 (`make datasheet`'s sweeps); the macro's figure read from the power bench's waveform (power.txt, extracted tile, schematic periphery), `signoff sim signoff/sram.toml power --corner tt` on the tree of 582ee0b, and the same waveform, byte for byte, in the clean-clone `.ci/run` of 58a3dfe |
| wake, SLEEP released to first valid read, CLK at 10 ns | deep / light: 34.98 / 22.39 ns at ss_cold (limit 40 ns), with the deep release placed so that ISO falls just after a CLK rise, the worst phase; the deep wake is 3 CLK rises after ISO falls, ISO falling 2.50 ns after the release; the light wake is 2 rises after the release | wake bench, extracted tile, `signoff sim signoff/sram.toml wake --corner ss_cold` on the tree of 0136221; released 2.5, 5 and 7.5 ns later in the period the deep wake is 32.48, 29.98 and 27.48 ns (`make wake-phase` on the tree of 5d46da6) |
| wake over the clock period, ss_cold | deep / light: 34.98 / 22.39 ns at 10 ns, 42.49 / 27.39 ns at 12.5 ns (deep misses 40 ns), 64.98 / 42.39 ns at 20 ns (both miss); 40 ns holds up to a period of 11.67 ns (85.7 MHz) deep and 18.81 ns (53.2 MHz) light. The model gives 34.35 / 21.98, 41.85 / 26.98 and 64.35 / 41.98 ns and 11.88 / 19.01 ns | `make wake-clock` (the wake bench at ss_cold at 12.5 and 20 ns) on the tree of 0136221; model bench at ss_cold |
| reset release to RDY = 1 | the second CLK rise after RST_N rises releases the controller; RDY rises at the fall after it | controller RTL, ctrl bench |

Over the supply range the transistor benches run at one supply a corner, and CI has no time for more; the table below
is the model's alone (model/sweep.py on the parameters that the model bench fitted at each corner in the run of
6d71164, as `make datasheet` runs it; tt interpolated to 27 C between the sweep's 25 and 30 C). The model's delays
scale as C V / I with the read stack's current; they carry no temperature term of their own, so each corner's row
holds at that corner's temperature. The model's block decks put the row decoder and the read columns on VDD; in the
macro they sit on VDDP behind the header, and VDDP's drop across the header during an access, which the model leaves
out, makes the macro's CLK to Q longer than the table's. Wake is deep / light, at 100 MHz, with the deep wake's
release to ISO from the model bench's power-up block run at that corner.

| corner (its temperature) | wake at 1.08 V | wake at 1.20 V | wake at 1.32 V | CLK to Q at 1.08 / 1.20 / 1.32 V |
|---|---|---|---|---|
| tt (27 C) | 33.36 / 21.60 ns | 33.00 / 21.24 ns | 32.81 / 21.04 ns | 1.70 / 1.34 / 1.14 ns |
| ss_cold (-40 C) | 34.35 / 21.98 ns | 33.85 / 21.47 ns | 33.59 / 21.22 ns | 2.08 / 1.57 / 1.31 ns |
| ff_hot (85 C) | 32.77 / 21.30 ns | 32.53 / 21.05 ns | 32.38 / 20.91 ns | 1.40 / 1.15 / 1.01 ns |
| sf_cold (-40 C) | 33.72 / 21.60 ns | 33.33 / 21.22 ns | 33.13 / 21.02 ns | 1.70 / 1.32 / 1.12 ns |
| fs_hot (85 C) | 33.80 / 21.58 ns | 33.53 / 21.31 ns | 33.37 / 21.15 ns | 1.68 / 1.41 / 1.25 ns |

At ss_cold and 1.08 V the model's deep wake (34.35 ns) lies 0.63 ns below the wake bench's on the extracted tile
(34.98 ns), and its light wake 0.41 ns below (21.98 against 22.39 ns); the difference was not studied.

## Mode sequence

- Sleep entry: SLEEP seen at rise k; the access latched at k completes; RDY falls at the fall after k; at rise k+1
  SLP = 1 (footers off), PARK = 1 (read bitlines to VSS), LIGHT_N = DEEP. Light sleep is then entered, and CLK may
  stop after rise k+1.
- Deep sleep, rise k+2: with SLEEP still high the controller sets DS. The header turns off, ISO rises, Q goes low and
  VDDP decays to where the header's off-current meets the periphery's own leakage (3 mV at ff_hot, 142 mV at
  ss_cold). CLK may stop after rise k+2.
- Wake from light sleep: SLEEP low seen at rise m: SLP = 0, PARK = 0; RDY rises at the fall after m; the first access
  is at rise m+1, two rises after the release at the worst phase.
- Wake from deep sleep: SLEEP = 0 clears DS at once. The header turns on and SLP and PARK fall; ISO falls once VDDP is
  up (2.5 ns after the release at ss_cold). The controller, held in reset while ISO = 1, leaves reset at the second
  rise after ISO falls; RDY rises at the fall after it and the first access is at the third rise. Q is low until that
  read. SLEEP dropped before rise k+2 wakes as before, the first access at rise m+2.
- RST_N = 0 in deep sleep clears DS, and the macro powers up into reset. SLEEP raised again before ISO falls: the
  controller leaves reset, sees SLEEP, and deep sleep is entered again through k+2.
- Reset: footers on, PARK = 0, LIGHT_N = 1, RDY = 0. SLP and PARK only rise while RDY = 0, and RDY only rises while
  SLP = 0. Every register takes its value from the next state, so any mix of them is a defined state after one rise.

## Rows

Every row of the specification and of the project at every corner, with its limit, worst figure and verdict, is in
docs/datasheet_rows.md (generated from the run above). All rows are met; of the stretch figures, the deep-sleep current
of 150 pA a bit is missed (192.8 pA at ff_hot); the hold margin at 0.9 V is met, 146.0 mV at worst (fs_hot, 85 C)
against 60 mV, on all 300 samples. The whole macro in deep sleep draws 77.7 nA at ff_hot (row macro_deep_current,
at most 100 nA) and 770.8 nA in light sleep.

## Curves

Read access from RWL rise to the sense output against supply: the model's curve at each corner's temperature
(model/sweep.py on the parameters the model bench fitted at that corner) and the transistors' figures at the corner's
own supply (the read bench's column and the model bench's own copy of it; they coincide). The model misses the
transistors by 0.96 to 6.22 % over the five corners (row model_access; the plot shows on which side);
away from the corner's supply the curve is the model's
alone.

![read access](plots/read_access.png)

Deep- and light-sleep current per bit against temperature at 1.08, 1.2 and 1.32 V, for the tt and ff processes: the
model's curves (a floor plus an exponential, fitted per corner and mode), the tile points it was fitted on (filled)
and the two points its fit left out (open); row model_leak takes the worse of the fit's own miss and the held-out
error, 3.85 % at worst (ss_cold). The leak bench's whole-array figure at ff_hot is the star. The curves between the
points are the model's.

![sleep current](plots/sleep_current.png)

The deep-sleep hold margin of the mismatch run at 1.08 V: each of the 30 samples at each corner and temperature, with
the mean minus three sigma that the row judges.

![hold margin](plots/hold_spread.png)

The drawn tile (21.45 x 22.24 um):

![tile layout](plots/tile_layout.png)

## The footer: long-channel sg13_lv stack against an sg13_hv device

Bench footer_hv (`make compare`, `signoff sim signoff/sram.toml footer_hv --schematic` at the five corners, run on the tree
of b64ef94; the cells, vhr_gate, vhr_gate_hv.sp and footer_hv.sp are unchanged since, and the run took about a
core-minute a corner; the table is that run's output on the schematic, whose run folders are not committed): one tile
of the product beside the same tile with benches/compare/vhr_gate_hv.sp, whose footer is a single sg13_hv nmos at the
kit's least length (0.45 um), 0.4 um wide so that it sinks what the lv stack does at tt (7.2 against 7.3 uA at 0.1 V).
Schematic tiles, 16 cells a tile, checkerboard.

| corner | deep-sleep current per bit, lv / hv | light-sleep per bit, lv / hv | VGND deep, lv / hv | VGND light, lv / hv | SLP fall to VGND < 50 mV, lv / hv |
|---|---|---|---|---|---|
| tt | 6.58 / 6.57 pA | 9.50 / 9.48 pA | 308.4 / 308.8 mV | 243.7 / 244.0 mV | 2.78 / 2.43 ns |
| ss_cold | 0.602 / 0.602 pA | 0.955 / 0.955 pA | 370.3 / 370.3 mV | 305.4 / 305.4 mV | 3.15 / 3.92 ns |
| ff_hot | 184.0 / 182.8 pA | 234.4 / 233.2 pA | 296.5 / 298.3 mV | 237.6 / 238.9 mV | 2.87 / 2.01 ns |
| sf_cold | 2.80 / 2.80 pA | 3.82 / 3.82 pA | 307.5 / 307.5 mV | 267.0 / 267.0 mV | 2.66 / 2.93 ns |
| fs_hot | 37.99 / 37.42 pA | 56.41 / 55.86 pA | 315.7 / 319.2 mV | 231.5 / 233.7 mV | 3.86 / 3.44 ns |

Area (benches/compare/footer_area.py, from the kit's PCells; the hv tile is not drawn, so its figure is an estimate):
the lv stack's active area as the tile places it is 2.19 x 0.30 um (0.66 um²); the hv device's active is 1.13 x 0.40 um,
but its thick-oxide island with the 0.27 um that lv active must keep from it (rule TGO.b) takes 2.21 x 1.98 um
(4.38 um²), about 3.7 um² more in each tile's gate strip, and a second gate oxide in every tile.

The choice: stacked under the 1 um device, the 0.13 um foot leaves the lv footer's off-current so small against the
16 cells that the sleep current and VGND are those of the hv footer to within 1.1 % and 3.5 mV at every corner. The
hv device wakes VGND faster at the hot corners and slower at the cold ones (3.92 against 3.15 ns at ss_cold, the corner
that sets the wake row, both on the schematic; the extracted tile's lv footer takes 4.79 ns there, t_vgnd_50mv_ns of
`signoff sim signoff/tile.toml tile_leak --corner ss_cold -j 1` on the tree of 0aeaebf),
and it costs a thick-oxide island in each tile. The lv stack gives the same retention current
with one oxide and no island.

## Deep sleep at ff_hot, device by device

`make split` (leak_split on the schematic at ff_hot, on the trees of df61709 and 3de4acb, the same figures; the run's
output is not committed) gives
every device of the always-on block and the header in deep sleep, cells all at 0, VDDP settled at 3 mV. The block
draws 9.8 nA from VDD and the header 9.1 nA, against 10 nA each in the plan's budget. The largest currents, as the
drain current of the device named:

| device | role | state in deep sleep | current |
|---|---|---|---|
| XHDR (vhr_psw) | header, 20 um at L = 0.3 um | off, VDD - VDDP across it | 9.07 nA |
| XISP | ISO driver's pull-up | on: it carries the gate current of the 67 clamp and reset nmos that ISO holds on, and its own stack's leakage | 4.25 nA |
| XDSN1 to XDSN3 | DS latch's clear stack (SLEEP, RST_N, DS in series) | on: they carry DSB's off pull-ups | 0.95 to 1.05 nA |
| XPDP, XLDP, XSDP | PARK, LIGHT_N and SLP drivers' pull-ups | on: they carry their lines' stacked off pull-downs and gates | 0.41 to 0.58 nA |
| XRNP2, XRNN1, XRNN2 | the controller's reset gate (RST_N AND NOT ISO) | stack off / on | 0.49 to 0.54 nA |
| XHGP | header gate driver's pull-up | on: it carries the 1 um stack below it | 0.52 nA |
| XRYN | RDY pin driver's pull-down | on: it carries the RDY driver's off pull-up | 0.50 nA |
| every other device | | | 0.40 nA or less each |

## Against the latches it replaces

Bench latch_bank (`make compare`: `signoff sim signoff/sram.toml latch_bank --schematic` at the five corners): 256 of
the kit's sg13g2_dlhq_1 holding a checkerboard with their gates closed, the state the sequencer's latch bank idles
in; its current is the bank's own supply, read at 1 ns and at 10 ns of a transient from the held state (they agree
within 0.001 %). The macro's side is the whole macro, every supply current of it, in deep sleep with its periphery
powered down and in light sleep with it powered: the leak bench at the same corners (`signoff sim signoff/sram.toml
leak --corner ...`, extracted tile, periphery as schematic, a 50 ms transient from sleep entry, the worse of all cells
at 0 and all at 1 for deep sleep, all at 0 for light sleep), run on the tree of 6d71164 with the latch bank.

| corner | latch bank, 256 bits | macro, deep sleep | of which array | of which header | macro, light sleep | bank / deep | bank / light |
|---|---|---|---|---|---|---|---|
| tt | 76.2 nA | 3.08 nA | 1.94 nA | 0.12 nA | 15.8 nA | 25 | 4.8 |
| ss_cold | 3.25 nA | 0.265 nA (VDDP not settled, see below) | 0.180 nA | 0.0001 nA | 0.948 nA | 12 | 3.4 |
| ff_hot | 4.43 uA | 77.7 nA | 49.3 nA | 8.95 nA | 771 nA | 57 | 5.7 |
| sf_cold | 16.6 nA | 1.13 nA (bound 3.5e-3, see below) | 0.815 nA | 0.003 nA | 4.32 nA | 15 | 3.8 |
| fs_hot | 539 nA | 16.5 nA | 10.1 nA | 1.20 nA | 103 nA | 33 | 5.3 |

In deep sleep VDDP settles where the header's off-current meets the powered-down periphery's leakage: 4.5 mV at tt,
2.8 mV at fs_hot and 2.7 mV at ff_hot within the 50 ms. At the cold corners those currents are femtoamperes and VDDP
takes seconds: at ss_cold it is still 156 mV and falling 51 mV over the last 25 ms of the run. At sf_cold the
transient stopped at 1.3 ms on a timestep too small (a bench clock buffer's inner node) at the truncation bound of
2e-3 that the tree of 6d71164 used; the sf_cold row above is the leak bench at the bound of 3.5e-3 that the
whole-macro benches use since 3de4acb (`signoff sim signoff/sram.toml leak --corner sf_cold` on a copy of eb6cb26 with
only that bound changed, the leak deck as committed in 3de4acb but for its comment), where VDDP settles at 52.0 mV,
moving 0.025 mV over the last 25 ms. At ff_hot the two bounds give 77.71 and 77.7 nA. The wake bench takes the deep
state at DC instead (an operating point carried by a DC sweep of temperature), and its whole-macro current there is
2.96 nA at tt, 0.256 nA at ss_cold (VDDP 142 mV), 76.5 nA at ff_hot, 1.12 nA at sf_cold (VDDP 52 mV) and 16.4 nA
at fs_hot, with the cells on the checkerboard (the wake bench's wake_deep.txt, supply current at the sweep's last
point, in the clean-clone `.ci/run` of 6d71164). Against it the latch bank draws 12.7 times more at ss_cold and
14.9 times more at sf_cold; the leak bench's 1.13 nA at sf_cold agrees with that DC state within 1.3 %.

The latches' outputs Q are not loaded: the gate leakage of the logic a real bank would drive is not in its figure.
The latch bank took 0.9 to 1.5 core-minutes a corner, and leak 3.4 core-minutes at ff_hot run alone.

With its periphery switched off the macro draws 12 to 57 times less than the latch bank in deep sleep, and 3.4 to 5.7
times less in light sleep, where the powered periphery sets its current as it set the whole deep-sleep current before
(design review L7).

Area per bit (`make compare`, benches/compare/periph_area.py):

| | area per bit | source |
|---|---|---|
| sg13g2_dlhq_1 latch | 30.8 um² (8.16 x 3.78 um) | the kit's LEF |
| macro array | 29.8 um² (tile 477.05 um² for 16 bits) | the drawn tile |
| macro with periphery | 51.5 um² (13,190 um² in all), an estimate | see below |

The periphery is not drawn, so its area is an estimate: 5,557 um² (periph_area.py run on this tree after the controller's
flow run by `signoff sim signoff/sram.toml flow`). The controller counts at the flow's placed cell area (729 um²).
Each hand-drawn transistor counts at the active area the kit's PCell draws for it, and that sum is divided by the
packing the drawn tile reaches (its 134 devices' active is 12.0 % of its area): row decoder 2,263 um², write drivers
865 um², read columns 1,373 um², always-on block 208 um² (64 devices), header 120 um² (one 20 um device). The kit's
own standard cells pack their active at 28 to 51 %, so a periphery drawn as tightly as those would take about half
this area; 51.5 um² a bit is the pessimistic figure.
