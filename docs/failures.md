# Design failures

Each entry gives what failed, why, and what changed. Figures are from the schematic unless stated.

## Footer leakage swamped the tile in deep sleep

The first gate block used a 2 um wide, 0.5 um long sg13_lv footer. At ff_hot a tile drew 17.9 nA in deep sleep,
1.1 nA per bit, found with a DC operating point of one tile in a scratch deck. The kit's lv NMOS leaks more as its
length grows to about 1 um (halo implants), so the long footer was the largest leaker of the tile.
A single long device does not fit either: at 0.3/10 um it still leaks 1.1 nA at 0.3 V, over a third of the tile's
cell current. The footer is now a 0.3/1 um long-channel device over a 0.3/0.13 um foot. The stack raises the middle
node, which puts the long device's gate below its source, and the footer's share fell to 5.8% of the cell current at
ff_hot. VGND still falls below 50 mV within 3.6 ns of SLP falling at ss_cold (tile_leak bench).

## Pull-downs of 0.26 um leaked six times the minimum length

For the same reason, pull-downs at L = 0.26 um leaked 742 pA each at ff_hot with VGND at 0.3 V, against 116 pA at
0.13 um. The pull-downs are now minimum length, and the pull-ups, where longer does help, went to 2 um.

## The cell lost its data when its wordline outlived the write

With WWL high and both write bitlines back at VDD, a cell settles at 0.61 V on both nodes at ff_hot. A WSTB that
falls together with the wordlines would do exactly that at the end of every write. WSTB now follows a replica write
wordline, so the write bitlines are released only once the wordlines are down (0.29 ns margin at ff_hot in the row
decoder's bench). The access devices also went to 0.15/0.2 um, weaker than the pull-downs.

## Hold race at CLK rise in the row decoder

The two phases of the latch enable were 73 ps apart at ss_cold and LOPEN came through a two-stage buffer, so data
moving 0.1 ns after CLK could enter the latches. LOPEN now has its own NOR3 one stage from CLK, and an inverter ahead
of the address latches and of the write driver's data latch covers the remaining skew.

## Decoder idle leakage

The minimum-length wordline driver pull-ups made the decoder draw 347 nA in sleep at ff_hot. At L = 0.18 um they
leak a third as much for 0.6 of the drive, and the decoder draws 216 nA at 0.65 ns CLK to wordline at ss_cold.

## A late address writes a third row

A setup violation lets the address latches capture a mix of old and new bits, which can select a row that is
neither the old nor the new one. The setup measurement in the row decoder's bench therefore checks every wordline.

## Hold bench: nodesets and a forced node

Nodesets with the low nodes at 0 V and VGND at 0.3 V drove the operating point to every cell at its trip point, and
forcing a cell's internal node from the deck dragged VGND along through the on pull-down. The bench now sets the low
nodes near the clamp's level, refuses a run in which any tile cell has lost its state, and sweeps an opened copy of
the cell that sits on the tile's VGND.

## Synthesis merged SLP and PARK

SLP and PARK are set and cleared on the same edges, so Yosys kept one flip-flop for both. The SPICE writer named the
shared net after one port and left the other port unconnected, so SLP never left 0 V in a first transistor run of
the controller. The writer now gives every output that shares its net with another port, or is constant, a kit buffer
of its own.

## The controller was left out of every corner but tt

The controller's netlist was first given to signoff as a netlist included as it is. signoff does not read inside
such a file, so the kit cells it uses were not supplied (the first whole-macro run stopped on an unknown
sg13g2_nor2b_1), and the rows that run the whole macro at every corner (function, retention_settled) could not be
run at all, because signoff checks each cell's schematic for the supply at every corner. The synthesised netlist is
now the controller's schematic, from which signoff supplies the kit cells like those of any other block.

## Sense inverter tripped too low

A single 0.15/0.13 um pull-down gave the sense inverter a trip of only 0.51 to 0.56 VDD. Two stacked minimum-length
devices raise it to 0.54 to 0.60 VDD across the corners; a longer single device would have leaked more.

## Read column leakage in sleep

The first output latch and Q driver drew 11 nA per column in deep sleep at ff_hot. A smaller Q driver at L = 0.2 um
and latch pull-ups at L = 0.26 um brought it to 3.9 nA (scratch operating point of one column).

## Read bench: an operating point that never converged

An `.ic` on the output latch's nodes made the operating point fail at ss_cold, after which the run went past its
time limit. The bench now sets only the cells by `.ic`.

## Hold margin at -40 C could not be measured open loop

At -40 C the tile leaks femtoamps a device, and an opened copy of the cell regenerates through the shared VGND: as
QB rises, the second inverter's crossover current lifts VGND, which weakens the first pull-down and lifts QB
further. QB jumped from about 0.65 to 1.05 V in one sweep step, and ngspice restarted failed DC points by gmin
stepping, which parked the tile's cells in random states. Most samples at -40 C gave no value (tt: 17 of 30 valid,
ss: 4 of 30), and a slow transient ramp instead gave a lobe that moved with the ramp rate. Even at 85 C the open-loop
Q = 1 lobe read up to 34% low, because each point of the sweep sits at a different VGND; with the copy's ground tied
to a fixed source the two methods agree within 1 mV.
The hold bench now keeps the cell's loop closed, with two equal DC noise sources in series with the cross-coupled
gates, and bisects the largest noise that the cell holds, each point a separate operating point started from the
stored state, for both stored states. A point that does not converge fails the run, and a point at which any tile
cell lost its data is solved again from the flipped state before it is decided. Every sample then gives a value at
tt, ss_cold and sf_cold, at both temperatures. At ff_hot and fs_hot at -40 C, 3 and 8 of 30 samples still give
no value: the operating point at zero noise (or at the top of the range) lands with a cell of the tile flipped, or
with the measured cell off its state, and the measurement refuses the run. This is open; the row stands in the
pending list with the figures of the valid samples.

## Hold bench: operating points that land on the wrong state

A failed operating point still leaves an op plot with empty vectors in ngspice, so the bench tests the length of a
node's vector, not the plot's name. Two of 30 ss_cold samples at -40 C landed at zero noise on a metastable point
(Q and QB near 0.8 V, VGND 0.45 V) until the nodesets put VGND and the low nodes at 0.35 V.

## Timestep too small in the function bench at ss_cold

At the default tolerance the function bench at ss_cold stopped 2.58 us into the run, at the CLK fall after a
light-sleep read, with a timestep too small at an output of the controller's flip-flops. Raising the iteration limit
(itl4 = 100) stopped it at exactly the same point. With reltol = 1e-4 the run completed with 512 of 512 bits, in
40 min instead of 18. The function and wake benches now run at reltol = 1e-4.

With the repaired controller the same happens: at reltol = 1e-3 the function bench at ss_cold stopped 1346.7 ns into
the run, 1.7 ns after a CLK fall that ended a read, on a timestep too small at the controller's LIGHT_N output. The
tight tolerance also doubled the time points (15194 at tt against 7477 at 1e-3), and the whole-macro benches came to
take 49 to 55 min a corner on this machine, past CI's limit in a whole run. ngspice bounds a step's truncation error
by the product of reltol and trtol, while reltol alone sets Newton's test of convergence; so the whole-macro benches
(function, setup, wake) now keep reltol = 1e-4 and set trtol = 70, the truncation bound of the defaults (1e-3 and 7).
Run by hand on the CI run's decks: ss_cold completed with 512 of 512 bits in 26 min (7288 points) against 51 min at
trtol 7; sf_cold and ff_hot likewise, 512 bits in 25 and 24 min; the other printed figures moved by at most 4.1 mV: the
unselected wordlines' glitch peak (36.99 against 40.82 mV at sf_cold) and VGND's peak during writes (328.5 against
324.4 mV at ff_hot). At reltol = 3e-4 and trtol 7, ss_cold also
completed (35 min, 10554 points). `signoff sim signoff/sram.toml wake setup -j 8` with trtol 70: 512 bits settled and
128 setup bits at every corner; wake 19 to 21 min a corner against 39 before, setup 6 to 7 against 14; first read
after release 32.07 ns at ss_cold against 32.03, and within 0.06 ns of the earlier run at every corner and mode.

## A read column without its keeper passed the read bench

With the keeper deleted from vhr_rdsense, the read bench's second read, whose high phase lasted 1 us, still read a 1
at ff_hot: RBL had drooped only from 1.32 V to 1.07 V, short of the sense inverter's trip, and the access time did not
depend on that read anyway. The pin table lets the high phase last any time, so the long read now lasts 10 us, and the
access time stands only when both reads are right (`read_ok` and `hold_read_ok`); otherwise the bench prints 1000 ns.
The planted fault rdsense_no_keeper checks that the read bench fails without the keeper.

## Tile layout: gate strip joined the pull-up gate in a 35 nm neck (Gat.a)

The poly strip that carries a pull-down gate up to its pull-up overlapped the pull-up's 2 um gate by only 35 nm in
x, so the joined shape narrowed to 35 nm at the corner: 64 Gat.a errors, four a cell. A 0.3 x 0.26 um poly block now
covers the junction.

## Tile layout: strip contacts off centre in their poly pads (Cnt.d)

The cross-coupling contacts sat 60 nm below the top of their 0.3 um poly pads (32 errors). The pads are now centred
on the contacts, 70 nm all round.

## Tile layout: metal notches and a tight read wordline landing (M1.b, M1.d)

The via landing of Q's Metal2 jumper stopped 0.125 um above the Q bar, a notch in one net, and the read wordline's
landing came within 0.15 to 0.18 um of the RX and RBL pads at a corner (80 M1.b errors). The landing was then also
under 0.09 um2 (M1.d, 16 cells), as were the footer's and the deep clamp's VGND drain pads. The Q landing now runs
down into the bar; the read wordline landing is a 0.42 x 0.21 um bar whose via endcaps lie along x, 0.19 um clear
of the pads below; the two drain pads are 0.3 x 0.32 um.

## Tile layout: clamp implants 0.17 um apart (pSD.b)

The deep clamp stood 0.17 um from the light clamp's pSD, under the 0.31 um pSD space. It moved 0.15 um along the
strip.

## Hold margin samples lost to operating points on the wrong state

At ff_hot and fs_hot, -40 C, 3 and 8 of 30 mismatch samples gave no hold margin: each bisection point was a fresh
operating point from nodesets, and some landed on an unstable balance (Q 0.819 V, QB 0.785 V, VGND 0.478 V at ff
-40 C) or on the flipped state. A DC sweep that switched the write lines in one step also stranded the tile's cells,
because VGND's own conductance in deep sleep is picosiemens. The hold bench now writes the tile within the sweep,
ties VGND to ground through a bench conductance that falls a decade at a time and is exactly zero from the first
measured point on, and raises one noise voltage by continuation from the held state: 10 mV steps to find the jump,
then 1 mV steps. A first point not held, or a tile cell lost before the jump, fails the run. No sample is lost at
1.08 V at any corner or temperature.

## Wake bench started from a settled state that its own start upset

Starting both macros with `uic` from initial conditions at the settled sleep state (every tile node from an
operating point of one sleeping tile, the periphery at 0 V) put VGND at 495 mV within a nanosecond at tt: the write
bitlines and the wordline drivers powered up from 0 V and pulled the cells' low nodes up. With the periphery's state
taken from a sleep entry of both macros instead, `uic` still upset the deep macro's controller, because the devices'
inner gate nodes start at 0 V: SLP fell at 0.3 ns and the deep wake read 41 ns. The release run now starts from an
operating point held at the entry's state with every tile at the settled one, and VGND then drifts by less than
1 uV before the release.

## Deep probes of the drawn tile

With the tile listed with its layout, the leak bench stopped on `.ic v(xzeros.xarray.xt0_0.xc0_0.q)`: signoff renames
a drawn tile's inner nets only one level below the deck's own instance of the tile, and the extraction names the net
xc0_0_q. The typed-out decks now name the cells' nets deep in the macro as the extraction does, and the write margin's
reader takes either name.

## Controller synchroniser and Icarus

The repaired controller wrote its next state as `next = sleep ? ENTERING : ACTIVE;`. Yosys took it, Icarus refused it
("This assignment requires an explicit cast"), so the controller's bench did not compile. The next state is now set by
if statements, which both accept.

## Latch bank from nodesets, and at -40 C

The bank of 256 sg13g2_dlhq_1 latches lost half its stored states at its operating point (gmin stepping left the
nodesets), and a transient started with `uic` from the stored states still drew tens of uA at 10 ns. Holding both
storage nodes of every latch with `.ic` (512 nodes) then gave 256 bits at tt and ff_hot, but at ss_cold and sf_cold
the transient had not ended after 15 minutes. Each `.ic` node costs a pass over every circuit node in each Newton
iteration of the transient's operating point (0.67 s an iteration with KLU), and with every other node starting at
0 V Newton did not converge at -40 C and fell back on gmin stepping. At t = 0 the `.ic` clamp also fed the high
nodes' leakage in place of the supply (9.4 against 12.7 pA a bit at ss_cold). The bench now holds only each latch's
qint with `.ic`, puts its other driven nodes at their levels with `.nodeset`, runs gear with KLU for 10 ns and reads
the bank's current at 1 and 10 ns (they agree within 0.001 % at every corner): 256 bits at every corner, 0.9 to 1.5
core-minutes a corner.

## The flow's power grid

The kit platform's grid (TopMetal rings, 75.6 um straps) needs a core at least 54 um a side; the controller's is 43 um,
and the grid stage stopped (PDN-0185). flow/pdn.tcl gives it Metal1 rails and Metal4 stripes. A stripe on the core's
east edge left one Metal3 spacing violation that took the router 27 iterations; a 14 um pitch moves the last stripe
2.7 um inside the edge, and routing converges at its second iteration.

## The model's read access and leakage fit

- Read access: the model's first access came out 23 % short at tt. Two effects were missing:
  - the bitline starts the read 60 to 89 mV above VDD, kicked up when the precharge turns off;
  - the read current only builds up as the wordline finishes rising.

  The equation now has V_kick (benches/model/sense.sp) and half the wordline's rise. The error is 4 to 9 % on a copy of the tree.
- Leakage fit: at ss_cold, 1.32 V the fit's tiles lost every cell, because each point was an operating point from nodesets set for 1.08 V. The supply is now swept by continuation from the held state.
- Column's read cell: at fs_hot its operating point came out flipped. It is now held at 0 by its own write port.

## Deep-sleep current above the stretch figure (tried, not adopted)

The array draws 192.8 pA a bit at ff_hot on the extracted tile (leak, all cells 0), against the stretch figure of
150 pA. The deep clamp, a single 0.15/0.5 um pmos, holds VGND at 296 mV there, and the off pull-downs carry 118 of
the tile's 184 pA a bit (`make split`). A weaker clamp lets VGND rise until the cells' own current meets it. On the
schematic tile at ff_hot (tile_leak, `--schematic`, on copies with the clamp's length changed), the clamp's length
gave:

| deep clamp | VGND deep | current per bit |
|---|---|---|
| 0.5 um (the product) | 296 mV | 184.0 pA |
| 1 um | 307 mV | 177.0 pA |
| 2 um | 322 mV | 168.3 pA |
| 8 um | 362 mV | 146.9 pA |
| 12 um | 376 mV | 140.1 pA |
| 20 um | 397 mV | 131.3 pA |
| three 6.5 um in series | 396 mV | 131.6 pA |
| none (gate at VDD) | 16 of 32 cells lost | |

A trial drew the clamp as three 0.15/6.2 um pmos in series (18.6 um) in the empty strip left of the footer, with the
tile's outline unchanged (DRC clean, LVS matched, 136 devices). On its extraction the array drew 140.9 pA a bit at
ff_hot (leak) and the tile 131.8 pA; wake at ss_cold stayed at 32.0 ns with 512 bits retained. What stopped it:

- VGND in deep sleep rose to 419 mV at ss_cold and to about 400 mV at the hot corners. The hold bench then lost
  samples at -40 C (13 of 30 at ss_cold, 7 of 30 at fs_hot, 1.08 V). Its VGND tie fell a decade every 35 mV of the
  sweep, a factor of 1.93 a step: behind the weak clamp one step moved VGND by 70 mV and Newton landed the tile's
  cells on the flipped state. The same sample held its state with the sweep five times finer, and gave 279 mV
  with the slower tie below.
- A tie falling a decade every 97.5 mV, plus 1000 iterations for the first operating point, brought every sample at
  1.08 V back except two operating points at ss_cold, -40 C. It doubled the hold bench's time to about 15 s a sample,
  about 90 more core-minutes in CI.
- At 0.9 V, one sample at fs_hot, 85 C lost a neighbouring cell of the tile before the measured cell flipped. The
  measured cell's crossover current lifts a VGND that the weak clamp no longer holds, which is a real loss of margin.
  At ss_cold, -40 C, 10 of 30 samples jumped to another solution in the fine sweep.

A third attempt took the same drawn clamp (the trial's gate block and layout on the product's tree) with the hold
bench's slow tie, 1000 first-point iterations and the finer steps past the knee that fixed the 0.9 V sample of the
product (hold margin at 0.9 V, below). The tile passed DRC and LVS and drew 131.8 pA a bit (tile_leak on its
extraction, `signoff run signoff/tile.toml`); the hold bench (`signoff sim signoff/sram.toml hold -j 7`, 12.7 min,
87 core-minutes) lost 1 of 300 samples at 1.08 V (ss_cold, -40 C, seed 27) and 11 of 300 at 0.9 V: eight lost a
tile cell before the jump, three at ss_cold, -40 C found no operating point, and one at ff_hot, -40 C did not hold
its state at the first point. In seed 27 a tile cell jumps from +0.647 V to -0.644 V between two sweep points while
VGND moves by 1.6 mV, so Newton lands on another solution: the bench cannot measure the weak clamp. Where it gave
figures at 1.08 V, the lowest sample of each corner and temperature lies between 30 mV below and 12 mV above the
product's (same bench, same seeds). Not adopted.

The product keeps the 0.5 um clamp. The trial stands as a branch of the repository, deep-clamp-trial. Taking it up
needs a hold bench that converges on the weak clamp within CI's time, and the 0.9 V retention of a tile whose
neighbour is disturbed.

## Planted faults that signoff did not count as caught

In the clean-clone run of 4e3e459 every row passed, but two planted faults went uncaught:

- rdsense_strong_keeper (the read column's keeper at minimum length) was entered against model_access. It took the
  model's error to 18.3 % at ss_cold, but at sf_cold the column read the wrong value, so the model bench gave no
  figure there. signoff counts a run with no figure as an error, not as a catch. A keeper at 0.3 or 0.5 um only slows
  the read, and the model, fitted to the same blocks, follows it within 9.9 %. The fault now stands against
  read_access. With the patch, the read bench gives 1000 ns at sf_cold, its figure for a wrong read, and a figure at
  every other corner.
- ctrl_sync_one_flop: the fault copy's `make ctrl` ran past the bench's 600 s limit inside Yosys, where it takes
  under a second by hand and in the fault run of the landing before. The bench then ran every tool with its input
  closed and kept Yosys's log with its own logs; the next clean-clone run (of 9a9b155) stalled the same way, its log
  ending where Yosys hands the netlist to ABC. Cause, found by reproducing it: the recipe set TMPDIR to the tree's
  own build/tmp, and signoff's copy of the tree lies under /var/tmp/signoff-XXXXXXXX/, so the folder is long. With
  TERM unset (as in CI and in signoff's runs) Yosys's ABC hung for good with a TMPDIR of 36 characters or more and
  passed at 35, on a two-gate design as on the controller (each length run once, 10 s limit), and with TERM=xterm it
  passed at every length tried, up to 73. Yosys hands ABC a command line that names that folder; at 36 characters
  the line with ABC's prompt comes to about 80, so a terminal-width limit in ABC's line reading is the likely
  mechanism, not traced in ABC's source. The recipe now gives Yosys a fresh
  folder under /tmp (21 characters) and removes it after; tests/test_ctrl_synthesis.py runs `make` from a copy at a
  long path with TERM unset, and the old recipe fails it after its 60 s limit.

In the clean-clone run of 7a69b6d all three planted faults of signoff/sram.toml were caught: rdsense_no_keeper and
rdsense_strong_keeper by read_access, ctrl_sync_one_flop by ctrl_bench, its synthesis taking under a second.

## Hold margin at 0.9 V: one sample without a value (fixed)

At 0.9 V (the stretch row retention_0v9) one of 300 samples, ss_cold, -40 C, seed 17, gave no value. Its log showed
where: the second sweep with Q = 1 stops at sweep 0.34 V, near the noise level where the cell flips, after Newton's
50 iterations, gmin stepping, source stepping and the transient operating point all failed there ("trouble with node
xt.vgnd"). The other 299 samples gave 145.7 mV at worst (fs_hot, 85 C) against 60 mV. Attempts, each a whole
`signoff sim signoff/sram.toml hold` run on the 600 samples:

1. `.option itl1=1000` in benches/hold.sp: sample 17 converged and gave 240 mV, and the 1.08 V row kept every figure
   (194.8 mV worst, 300 of 300), but sample 4 at the same corner then lost a cell of the tile at sweep 0.45 V, before
   its jump, so the row still had one sample without a value (`-j 8`). Not kept.
2. `.option itl2=500` (500 Newton iterations a sweep point before the fallbacks): sample 17 converged and gave
   240 mV, and the 1.08 V row kept every figure (194.8 mV worst), but two other samples at 0.9 V then lost a cell of the
   tile before their jump (tt, -40 C, sample 3, at sweep -0.41 V; fs_hot, 85 C, sample 3, at 0.37 V), so two of 300
   gave no value (`-j 3`, 31.6 min). More iterations let Newton land on another state of the bistable tile. Not kept.
3. Finer steps past the knee, with the default iterations: the noise rises by a twentieth of the sweep (0.5 mV steps,
   was a tenth, 1 mV) and the sweep runs 0.5 V past the knee (25 mV of noise, was 40). Sample 17 then converges at
   every point and gives 240 mV (245.5 with Q = 0); all 600 samples give a value, the 0.9 V row 146.0 mV at worst
   (fs_hot, 85 C) and the 1.08 V row 194.8 mV as before (`signoff sim signoff/sram.toml hold -j 8`, 6.5 min, 50
   core-minutes). Kept. Why the smaller step converges was not studied apart; a nearer last solution at the jump is
   the likely reason.

## Deep sleep's operating point of the whole macro at -40 C

The wake bench starts its deep macro from the settled deep sleep at DC: cells on their clamped VGND, DS set, the
header off and every node of the powered-down periphery at VDDP's own low level. A plain operating point of the whole
macro converged at ff_hot in 17 s (VDDP 3 mV). At tt, with the cells' low nodes nodeset to 0 V, it landed on a
balance with DS at 0.55 V, VDDP at VDD and every cell at 0.58 V on both nodes. At ss_cold gmin stepping, true gmin
stepping and source stepping all failed: at -40 C the off devices' currents are femtoamperes, and most of the
powered-down periphery is close to floating. Fix: the low nodes are nodeset at the clamped VGND (0.3 V), every output
of the always-on block is nodeset, and the state is found at 27 C and carried to the corner's temperature by a DC sweep
of temperature in eight steps, each point starting from the last (benches/gen_wake.py). It converges at ss_cold in
about 20 s (VDDP 142 mV, VGND 369 mV).

## Header above its budget

The first header was 24 um of sg13_lv pmos at L = 0.3 um. In the leak bench at ff_hot the header drew 10.5 nA with
VDDP settled at 3 mV, over its 10 nA in the plan's section on deep sleep; the macro drew 79.7 nA. Release to ISO was
1.87 ns at tt, far inside the 6 ns budget. The header is now 20 um: 8.95 nA (leak, ff_hot), release to ISO 2.68 ns at
ss_cold, the header's mean drop 21.6 mV at tt and 100 MHz (power). The always-on block's SLEEP pull-up went from
L = 0.2 to 0.4 um for the same reason (0.71 nA in the split at 0.2 um).

## A thick-oxide decoupling capacitor stopped the whole-macro transients

The header first had a 10 x 10 um sg13_hv_nmos gate on VDDP as decoupling (about 0.4 pF). The function bench then
stopped at ss_cold and ff_hot with a timestep too small (at 157 ns and 201 ns, and at 37 ns after a wire estimate was
added on the controller's outputs), and the wake bench at ss_cold at 168 ns, while tt ran through. The same ss_cold
deck ran past the failing point with the capacitor left out, with tmax 0.5 ns or with trtol 7. The periphery's own
gate and junction capacitance is several times 0.4 pF, so the capacitor bought little: it was removed, and the
header's mean drop is 21.6 mV at tt. An lv gate is not a substitute: it leaks about 4 nA a square micron at ff_hot,
which light sleep would draw. Removing the capacitor was not enough on its own (next note).

## Timestep too small with the periphery on its header

Without the capacitor, signoff's run of the function bench at ss_cold still stopped on a timestep too small, at
0.72 ns at the controller's LIGHT_N output, and the wake bench's light-sleep entry at ss_cold at 21 ns inside a pin
buffer (xbclk_light). The entry deck, rerun under signoff's own ngspice settings, failed the same way at trtol 70
(truncation bound reltol times trtol 7e-3, ngspice's default bound), with rshunt 1e12 and with gear of order 2, and
ran through at trtol 35 and at 20. The whole-macro benches now run at trtol 20 (bound 2e-3) and start the always-on
block and the controller's outputs at their reset levels; func then passed at every corner, at about 1.5 times its
earlier core-minutes (README, run time). The leak bench, at ngspice's defaults, stopped the same way at tt at 51 ns,
as DS powered the periphery down, and now takes the same settings. In the datasheet's five-corner leak run it still
stopped at sf_cold at 1.3 ms, inside a pin buffer; that corner's deep-sleep figure comes from the wake bench's DC
state instead, and its light-sleep figure is not measured.

To bring CI back toward its budget the bound was then tried at 3.5e-3 (trtol 35) at every corner (`signoff sim
signoff/sram.toml func wake setup leak powerup -j 8` on a copy of eb6cb26 with that one change). func read 512 of 512
bits at all five corners in 22 to 24 min a run against about 30 min at 2e-3, setup 128 of 128 in about 6.7 min a
run (no saving), leak at ff_hot 77.71 nA (77.7 at 2e-3), and leak at sf_cold, which had stopped at 1.3 ms at 2e-3,
ran through (1.13 nA deep, 4.32 nA light). The wake bench's release of both macros stopped at ss_cold at 87.5 ns on a
timestep too small at a read column's inner node (xdeep.xcore.xrs0.lin). Trapezoidal integration at trtol 35 had
stopped func at sf_cold at 20.75 ns (LIGHT_N's inner node), and the same trtol-20 deck cut to 60 ns stopped at 2.5 ns
though the whole deck runs: the steps these decks take are fragile, and a bound is only known good on the deck and
corners it was run on. func, setup and leak now run at 3.5e-3 and the wake bench's decks stay at 2e-3. The
alternating read-write bench (power) had kept ngspice's default tolerances; run at ss_cold as a crossing (`make
crossings` on the tree of 3de4acb) it stopped at 21 ns on a timestep too small at the controller's LIGHT_N output, as
func had. It now takes the whole-macro settings too, and read 128 of 128 bits at tt, ss_cold and ff_hot (152.8,
120.2 and 199.4 uW), in 8.2 min a run at tt against 5.5 min before.
The clean-clone `.ci/run` of 9a08e38 with these settings passed every row at every corner but took 608
core-minutes and 90.7 min, on a machine where the benches that had not changed ran 1.75 to 1.9 times slower than in
the run of c222817; func took 1.30 times as long. The next run, of 33f1cf5, took 526 core-minutes and 78.5 min on
the same machine. CI's budget stays unmet (signoff/pending, ci_core_minutes).

## Power-up bench: latches started at VDDP's low level do not keep their state

The power-up bench starts the row decoder's latches on a write of row 5 at VDDP's low level (100 mV) with .ic. With
ISO's reset of the RE and WE latches removed (the planted fault rowdec_no_enable_reset) the address latches powered
up on row 2 instead, and the write strobe never followed: every bit still read back, while a wordline rose to 1.08 V
at ss_cold and 1.32 V at ff_hot. The latches' contents at power-up are the simulator's choice, not the start's. The
fault is caught by powerup_wordlines (at most 100 mV), not by powerup_bits.

## Wordline clamps that only the wake bench missed

With the 32 wordline clamps removed, the highest wordline while the periphery powers up from deep sleep is 66.6 mV
at ss_cold and 67.0 mV at ff_hot in the power-up bench (the planted fault's run in the clean-clone `.ci/run` of
6d71164) and 60 mV at tt in the wake bench, against 12.0 and 17.6 mV with them. The rows
allow 100 mV, the bound on an unselected wordline during an access, so the planted fault rowdec_no_wl_clamp is not
caught. With the enable latches reset by ISO nothing drives a wordline while VDDP comes up; the clamps hold only the
ramp's coupling through the drivers, and a cell in deep sleep has its low node at VGND, 0.3 V above the wordline. The
fault was entered as a listed miss in signoff/pending.

Two more looks found no bench that sees the clamps go. The power-up bench at the other three corners, on a copy
with the fault's patch applied (`signoff sim signoff/sram.toml powerup --corner tt`, then sf_cold and fs_hot), gave
68.0, 62.6 and 63.3 mV without the clamps against 15.5, 13.8 and 14.3 mV with them: every bit read back at each.
The leak bench at ff_hot on copies with all 32 wordlines printed at the settled point put the unclamped wordlines at
VDDP's own 4.0 mV (0.5 uV or less with the clamps), and the whole macro at 76.0 nA against 77.7 nA. A wordline that
its driver does drive overpowers the 0.3 um clamp (rowdec_no_enable_reset reaches the supply), so the clamps are the
second line behind the enable reset, which is what the plan asks of them, and their loss shows in none of those
figures.

The third look started from the settled state. The wake bench takes the deep macro from a DC operating point carried
to the corner's temperature, and at ss_cold, where VDDP settles highest, that point puts the unclamped write
wordlines at 99.3 mV with VDDP at 145.8 mV (0.0 mV with the clamps). Released from there, the write wordlines rise
with VDDP to 141.97 mV, 1.2 ns after the release, and wake_wordlines misses (`signoff sim signoff/sram.toml wake
--corner ss_cold` on a copy of 37da2af with the fault's patch; 18.88 mV with the clamps in the clean-clone run of
6d71164); every bit still read back and the wake took 34.88 ns. So the clamps matter after a long deep sleep at the
cold corner, and the power-up bench, whose nodes start at 0 V (uic), cannot see it. Run from an operating point
with only the .ic nodes held (no uic), the power-up bench's operating point failed at ss_cold (gmin and source
stepping, a read port's inner node singular) and gave 82.2 mV without the clamps and 16.7 mV with them at ff_hot.
Aimed at wake_wordlines, a row at every corner, the fault would run the wake bench five times, about 85
core-minutes, which CI's budget cannot carry, so the fault stayed a listed miss on powerup_wordlines. Nor would a
power-up bench started from a DC state carried down in temperature, as the wake bench's is: a DC sweep of the
power-up bench's own circuit from 27 C to -40 C at ss (its .ic nodes as nodesets, the controller's DS set held high
so that the always-on block stays in deep sleep) put the unclamped wordlines at 1.2 mV with VDDP at 206 mV (0.0 mV
and 80 mV with the clamps). That bench holds CLK high and its address, enable and data pins low, where the macro's
deep sleep has CLK stopped low under the controller's outputs; which of these inputs holds the unclamped wordlines
down was not traced.
A fourth look tried CLK stopped low in that DC sweep (its .ic nodes as nodesets, SLEEP high, RDY low): at ss the
sweep fell back on gmin stepping and settled with DS at 0.55 V and VDDP at 1.08 V, out of deep sleep, with and
without the clamps; a 1 GOhm keeper from DS and the header's gate to VDD and a 1e13 Ohm shunt on every node held the
clamped circuit in deep sleep (VDDP 91.6 mV at -40 C) but not the unclamped one. A power-up bench started from its
own settled deep state is therefore not built; the sweeps were hand-run decks derived from the power-up bench's run
at ss_cold on the tree of ae5f4a4, not committed.

Fix: the power-up bench now starts its 32 wordlines with the rest of the powered-down domain, at VDDP's start level
of 100 mV, where the wake bench's settled DC point put the unclamped write wordlines at ss_cold (99.3 mV). The start
is harsher than the clamped macro's own (0 V), and the clamps must take the wordlines down: the first step lifts
them to about 150 mV and by 0.9 ns they are at 0 V, before the row's window opens at 1 ns. Without the clamps they
stay at 125 to 145 mV and rise with VDDP to 163.7 mV at ss_cold (3.07 ns, the release at 2 ns) and 161.0 mV at
ff_hot, and powerup_wordlines catches the fault; with them the highest is 14.4 and 20.1 mV (12.0 and 17.6 from 0 V),
64 of 64 bits at both (`signoff sim signoff/sram.toml powerup --corner ss_cold`, then ff_hot, on the tree of 93e19d0
with the change and on a copy with the fault's patch; the waveforms read from the same decks run to 30 ns by hand).
The clean-clone `.ci/run` of 33f1cf5 gave the same figures and caught the fault.

## The wire between abutted tiles was in no bench

Once the tile was drawn, the array's wire subcircuit was emptied on the reading that the extracted tiles hold every
line. The drawn bitlines and wordlines stop short of the tile's edges, so the crossing segments (4.0 um a tile on
each bitline through the gate strip, 2.33 um on each wordline past the strap column) were in no bench. They are back
in vhr_array_wires at each line's extracted capacitance per um until the array is drawn: read at ss_cold went from
0.857 to 0.948 ns.

## Controller bench: unknown flops under ISO

Making the controller's flops unknown while VDDP is down met three simulator limits. Icarus could not force the
enum-typed state register to X, so the state register is a plain two-bit vector. Icarus 13 returned 1 from
`$isunknown` on a concatenation of defined bits, giving 24118 false failures, so the check takes the reduction XOR of
the bits and compares it with X. Verilator stopped on an active region that did not converge: blocks written as
`always @(x)` were read as combinational (now explicit edges), the header model never turned on without an X at time
0 (its first state now counts as a turn), and a random 0 in the synchroniser gave no falling edge (it is set to 1
while VDDP is down).

## The model's leakage fit and the model decks

ln I quadratic in temperature missed its own points by 17.5 % at ss_cold while the held-out points passed; a flat
floor plus an exponential still missed by 15.8 %, because the floor rises about 0.9 % a degree. The fit is now a floor
and an exponential each with its own temperature and supply slopes (3.9 % worst). The ports that ISO added to the
decoder, write driver and read column, and then the controller's DS port, broke the model bench's decks until they
followed. The powered-down periphery's grid at ss_cold, swept in 31.25 C steps, landed on a negative current at
-40 C; in 7.8 C steps every point is positive, but the -40 C points still depend on the path the sweep takes (305 pA
on the grid against 77.5 pA on a sweep of temperature alone), which leaves the model's whole-macro deep current 75 %
high at ss_cold (signoff/pending).
