# valueholdram: 16 x 16 retention SRAM macro on IHP SG13G2

valueholdram is a 16-word by 16-bit synchronous SRAM macro for the sequencer of a PMIC on IHP SG13G2. It keeps
power-up tables and trim words through deep sleep at a fraction of the leakage of the standard-cell latches it
replaces. The bit cell is an asymmetrically ground-gated 8T cell (Asym8T): the cross-coupled inverters sit on a
virtual ground VGND shared by a 4 x 4 tile, while the two-transistor read port stays on true ground. Each tile has its
own footer, a long-channel sg13_lv NMOS that is on while the macro is active, and two sg13_lv PMOS clamps that hold
VGND in sleep. In deep sleep only the narrow clamp conducts and VGND rises to about 0.3 V, which cuts the pull-downs'
leakage; in light sleep the wide clamp joins it, VGND sits about 60 mV lower and the macro wakes one cycle sooner.
The pull-ups' leakage, which VGND barely touches, is cut by their 2 um length.

Every block is a hand-written or script-typed SPICE subcircuit on the kit's sg13_lv devices, except the sleep
controller, which is SystemVerilog synthesised onto sg13g2 standard cells. Everything is simulated as transistors
in ngspice; nothing is drawn yet.

## Block diagram

```
 A[3:0] RE WE ──► vhr_rowdec ─── RWL[15:0], WWL[15:0] ──► vhr_array: 4 x 4 vhr_tile4x4
 CLK ──┬────────► latches, predecoders,                    each tile: 16 vhr_cell8t + vhr_gate
       │          NAND3 wordline drivers                   (own VGND, footer, two clamps)
       │              │ LOPEN WSTB RSTB                          │ RBL[15:0]
       │  D[15:0] ─► vhr_wdrv x16 ─── WBL/WBLB[15:0] ─────►      ▼
       │              └───────────────────────────────────► vhr_rdsense x16 ──► Q[15:0]
 SLEEP DEEP RST_N ─► vhr_ctrl (sg13g2 cells) ─► RDY, SLP, LIGHT_N, PARK
```

## Results

Figures below are from the schematic with estimated wire loads; nothing is extracted yet. Each comes from
`signoff sim signoff/sram.toml BENCH --corner CORNER` or from `signoff run signoff/sram.toml` on this configuration,
at the corner named, and the bench's own figure names are given in brackets. Mismatch rows give mean minus three sigma of 30 fixed-seed samples.

| row | limit | figure | corner | bench [figure] | run time |
|---|---|---|---|---|---|
| function_tt: bits read back | 512 | 512, no other wordline above 2.5 mV | tt | func [bits_ok], default reltol | 26 min |
| function: bits read back at every corner | 512 | 512 at tt, ss_cold, ff_hot, sf_cold and fs_hot; no other wordline above 9.3 mV (ff_hot) | every corner | func [bits_ok], reltol 1e-4 | 35 to 38 min a corner, 8 runs side by side |
| read_access: RWL rise to sense output | 4.0 ns | 0.67 ns (0.39 tt, 0.28 ff_hot, 0.54 sf_cold, 0.47 fs_hot) | ss_cold | read [t_access_ns] | 7.6 min |
| hold_snm_deep, 1.08 V, worst of -40 C and 85 C | 60 mV | 249 (tt), 263 (ss), 250 (sf), 224 (ff), 203 (fs) mV; not measured as a row, because 3 samples at ff_hot and 8 at fs_hot, both at -40 C, give no value | every corner | hold [snm_deep_mv] | 16 s a sample |
| write_margin | 150 mV | 418 mV | ss_cold | write [write_margin_mv] | |
| sleep_current: array, footers, clamps per bit | 300 pA | 196 pA (all cells 0; 186 with all 1) | ff_hot | leak [i_bit_pa] | 2 min |
| sleep_current_stretch | 150 pA | 196 pA, missed | ff_hot | leak [i_bit_pa] | |
| periphery_leakage | reported | 705 nA for the whole periphery | ff_hot | leak [i_periph_pa] | |
| wake_time: release to first valid read | 40 ns | 32.1 ns deep, 22.1 ns light | ss_cold | wake [t_first_read_ns] | 19 min |
| retention_settled (project's row) | 512 | 512 | ss_cold | wake [bits_ok_settled] | |
| active_power at 100 MHz | 400 uW | 148 uW | tt | power [p_active_uw] | 11 min |
| model_access, controller rows | | not built | | | |

The deep-sleep split per bit at ff_hot (leak, tile 0_0, all cells 0) is 27 pA in the off pull-ups, 118 pA in the
off pull-downs, 4 pA in the access devices, 10 pA of read-port gate current, 11 pA in the footer and 3 pA in its
driver; the clamps return 171 pA. VGND settles at 296 mV at ff_hot and at 370 mV (deep) and 305 mV (light) at
ss_cold. At the end of the 1 us holds of func, VGND has only reached -22 mV (deep) and -36 mV (light) at tt, where
the footer's turn-off coupled it below ground, and 118 mV at ff_hot, so func tests retention near full supply and the
settled retention is the wake bench's. The periphery's leakage (row decoder, write drivers, read columns, controller and buffers) is more than ten
times the array's and has no limit in the specification.

The function bench at tt (`signoff run signoff/sram.toml`, schematic): the checkerboard is written, held 1 us in deep
sleep with the clock stopped, read back, then the inverse is written, held 1 us in light sleep and read back.

![func at tt](docs/plots/func_tt.png)

While a row is written, the VGND of the tiles on that row rises to about 380 mV at tt: the four cells that flip in
each tile draw their crossover current through the narrow stacked footer. The writes and the other rows' data survive
at every corner, but the footer is the first thing to widen if the write margin or the neighbours' hold needs it.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is true ground for the read ports, substrate and periphery |
| CLK | input | up to 100 MHz; high phase accesses, low phase precharges; may stop low or high while asleep, must run to wake |
| A[3:0], RE, WE, D[15:0] | input | sampled at CLK rise; setup 0.5 ns, hold 0.1 ns; RE and WE together write only |
| Q[15:0] | output | read data, valid before CLK fall and held until the next read, also through sleep; Q moves during a read cycle |
| SLEEP | input | sampled at CLK rise: 1 asks for sleep, 0 for wake |
| DEEP | input | static: 1 deep sleep, 0 light sleep, taken when sleep is entered |
| RST_N | input | asynchronous reset of the controller, active low |
| RDY | output | 1 while accesses are accepted; an access latched while RDY = 0 fires no wordline |

The setup time has margin over the shortest one measured in the row decoder's bench (0.10 ns at ss_cold, 0.05 ns at
ff_hot), which checks every wordline. After RDY falls, CLK must rise at least once more before it stops: that edge
turns the footers off and parks the read bitlines. A CLK stopped earlier leaves the array at its active leakage.

## Operation

The controller registers every output on CLK rise, except RDY, which it relaunches on CLK fall so that RDY changes
half a cycle before the input latches close. SLEEP seen at edge k lets the access latched at edge k complete; RDY
falls at the following CLK fall, and edge k+1 turns the footers off (SLP), parks the read bitlines at VSS (PARK) and
sets the clamp from DEEP (LIGHT_N = DEEP). SLEEP low seen at edge m turns the footers back on and releases the
bitlines; RDY rises at the fall after edge m in light sleep or after edge m+1 in deep sleep, so the first read is at
edge m+1 or m+2. Reset turns the footers on, sets LIGHT_N = 1 and RDY = 0; RDY rises at the first CLK fall after
release.

Inside a cycle the order is set by construction. At CLK rise the input latches close, then the strobes rise from the
latched enables, then one wordline. At CLK fall the wordline and strobes fall, the output latch closes as RSTB falls,
and only when both strobes are low does LOPEN = !CLK & !RSTB & !WSTB reopen the latches and precharge the read
bitlines. WSTB follows a replica write wordline, so the write bitlines are released only after the wordlines are
down.

## Running

The project needs ngspice, Yosys, Icarus Verilog, GNU make, Python 3 with numpy, pytest and matplotlib, the IHP
SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on this machine. signoff runs the benches at
every corner of the specification and holds each figure to its limit; its last line is the verdict, and only
SIGNOFF PASS is signed off.

```
make all && signoff sim signoff/sram.toml func --corner tt
make test
```

The first command builds the controller netlist and the typed-out netlists and runs the function bench at the typical
corner; the second runs the measurement tests. `.ci/run` does both from a clean clone, then runs `signoff run` on
every configuration in signoff/ and prints signoff/pending, the list of what is not met or not built yet.

## Files

| path | content |
|---|---|
| cells/ | leaf blocks: bit cell, gate block, row decoder (typed out by gen_rowdec.py), write driver, read column |
| macro/ | tile, array and macro top, typed out by gen_netlists.py and gen_top.py |
| rtl/vhr_ctrl.sv | sleep controller |
| benches/ | signoff benches; func, leak, wake and power are typed out by their gen_*.py from stimulus.py |
| benches/blocks/ | each block's own bench |
| python/vhr/ | measurements: function, wake, power, hold SNM, write margin |
| tests/ | pytest tests of the measurements and their cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| docs/review.md | design review findings and what covers each |
| docs/ | review status, design failures |
