# Corner crossings

The sign-off corners pair slow process with cold and low supply and fast process with hot and high supply. The
specification's ranges (1.08 to 1.32 V, -40 to 85 C) also allow the crossings below, where a block can fail that
passes at every sign-off corner. Each block's shortest bench was run once at each crossing with `make crossings`,
which runs `signoff sim signoff/sram.toml rowdec_unit wdrv_unit rdsense_unit tile_leak write read hold --samples 0`
at the corner and supply or temperature named, and the power bench at ss_cold and ff_hot. The tile is its extraction,
the periphery its schematic. Nominal devices, no mismatch. Nothing failed, so no case became a row. The figures
below are from `make crossings` on the tree of 3de4acb, with the row decoder's ISO reset and clamps, the write
drivers' bitline PMOS on VDD and the wire between tiles in the array.

| crossing | ss, -40 C, 1.32 V | ss, 85 C, 1.08 V | ff, 85 C, 1.08 V | ff, -40 C, 1.32 V |
|---|---|---|---|---|
| row decoder: CLK to WWL (rowdec_unit `t_wwl`) | 0.37 ns | 0.63 ns | 0.42 ns | 0.27 ns |
| row decoder: shortest setup over every wordline (`t_su_min_ns`), pin table 0.5 ns | 0.075 ns | 0.10 ns | 0.075 ns | 0.05 ns |
| row decoder: highest unselected wordline (`max_unselected_wl_mv`) | 1.7 mV | 1.8 mV | 1.4 mV | 2.0 mV |
| write driver: WWL rise to cell flipped, slower of 0 and 1 (wdrv_unit `t_write_ns`), bits right | 0.74 ns, 3 of 3 | 0.99 ns, 3 of 3 | 0.73 ns, 3 of 3 | 0.61 ns, 3 of 3 |
| read column: RWL rise to sense output (rdsense_unit `t_sense_ns`), keeper share of the read current | 0.35 ns, 4.4% | 0.60 ns, 3.5% | 0.36 ns, 2.7% | 0.23 ns, 3.4% |
| tile in deep sleep: current per bit (tile_leak `i_tile_bit_pa`) | 1.8 pA | 5.1 pA | 163 pA | 11.7 pA |
| tile in deep sleep: VGND, cells held at the operating point and after wake | 419 mV, 32 and 16 | 276 mV, 32 and 16 | 264 mV, 32 and 16 | 328 mV, 32 and 16 |
| gate block: SLP fall to VGND below 50 mV (`t_vgnd_50mv_ns`) | 3.6 ns | 6.3 ns | 5.0 ns | 2.8 ns |
| cell: write margin, nominal (write `write_margin_mv`) | 656 mV | 561 mV | 699 mV | 791 mV |
| cell: deep-sleep hold margin, nominal (hold `snm_deep_mv`) | 373 mV | 295 mV | 266 mV | 363 mV |
| column: read access, extracted tiles (read `t_access_ns`), RBL after the 10 us read | 0.53 ns, 1.32 V | 0.91 ns, 1.08 V | 0.54 ns, 1.08 V | 0.35 ns, 1.32 V |

The alternating read-write bench (power), which reads each word in the cycle after it is written, read 128 of 128
bits at ss_cold and at ff_hot (120.2 and 199.4 uW, the header dropping 19.7 and 23.7 mV on average), and at tt
(152.8 uW, 21.5 mV), at the whole-macro benches' tolerances (`signoff sim signoff/sram.toml power --corner
tt,ss_cold,ff_hot` on the tree of 3de4acb with power.sp as committed after it). At ngspice's default tolerances, which
the power bench had kept, its run at ss_cold stopped at 21 ns on a timestep too small (design failures).

The third crossing that the specification names, passives against transistors, has nothing to run: the design holds
no kit resistor or capacitor. Every block is MOS devices on the kit's sg13_lv models, and the only capacitance is the
devices' own and the extracted wiring, which follows the MOS and interconnect corner of each run (res and cap wcs at
ss_cold, bcs at ff_hot).
