Design review
=============

The plan was reviewed before the first circuit by reviewers who had only the specification and the plan, and a
second time later by reading. Each finding below was worked through as a concrete case. The table gives the failing
case, its severity, the fix and the test or run that covers it. "Open" means the covering part is not built yet; such
a finding stands in the pending list of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - NAND2-only predecode gives one-cold lines, so NAND3 plus inverter raises the unaddressed rows.
     - High
     - Predecoders are NAND2 plus inverter (one-hot high), wordline = NAND3(PA, PB, strobe) plus inverter.
     - func prints ``wl_unselected_max_mv`` over every write and read; rowdec_unit walks all 32 wordlines.
   * - DR2
     - Inputs moving just after CLK rise or fall glitch a wordline or write the wrong row.
     - High
     - Latches close before the strobes rise and reopen only after both strobes fall
       (LOPEN = !CLK & !RSTB & !WSTB). The write driver's latch takes LOPEN.
     - func applies a decoy 0.1 ns after each rise and the real inputs 0.1 ns after each fall, at every corner.
   * - DR3
     - With CLK stopped high, 15 leaking cells pull RBL down and the sense inverter flips.
     - High
     - Weak keeper PMOS from the sense output.
     - read bench, second read with a 1 us high phase (``hold_read_ok``), at every corner.
   * - DR4
     - The first read after wake equals the word Q already holds, so the measure passes on a stale value.
     - Medium
     - Q holds the complement before sleep, and the measure waits for the last of 16 bits, confirmed at CLK fall.
     - wake bench; pytest case in which one bit never arrives.
   * - DR5
     - A write margin swept upward from the written branch reads near VDD and always passes.
     - High
     - The cell holds the opposite value and the low bitline is swept down from VDD.
     - write bench; pytest of the margin code in both sweep directions.
   * - DR6
     - A 1 us hold barely charges VGND, so the function rows test full-supply retention only.
     - Medium
     - func prints VGND at the end of each hold, and settled retention is read back by the wake bench.
     - wake bench ``bits_ok_settled``, row retention_settled at every corner.
   * - DR7
     - RDY launched on the rising edge races the latches that close on the same edge.
     - High
     - RDY is relaunched on CLK fall.
     - func's awkward edges at every corner. The controller bench's case for each edge is open.
   * - DR8
     - The model's access time includes CLK to wordline while the transistors' starts at RWL rise.
     - Medium
     - Both sides measure RWL rise to sense output.
     - Open: the model bench is not built.
   * - DR9
     - LIGHT_N is not reset, so it is unknown after reset.
     - Medium
     - Reset sets LIGHT_N = 1.
     - Open: the controller's reset test is not built. The RTL resets it.
   * - DR10
     - The deep-sleep current budget did not add up at ff_hot.
     - High
     - Per-device budget, long pull-ups, minimum-length pull-downs, narrow stacked footer.
     - leak bench at ff_hot and the tile_leak bench's per-device split.
   * - DR11
     - The swept cell's crossover current lifts VGND during the butterfly, cutting the margin.
     - High
     - The margin is taken with VGND left to the tile's own gate block at every point.
     - hold bench: closed-loop noise sources, bisected, VGND printed at hold and at the last held point.
   * - DR12
     - Without tmax the function bench runs for hours.
     - Medium
     - tmax on every long transient, run times recorded.
     - README table of run times.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The user stops CLK as soon as RDY falls, so the edge that sets SLP and PARK never comes and the array leaks
       at its active level through the whole shutdown.
     - High
     - The pin table requires at least one CLK rise after RDY falls before CLK stops.
     - func keeps that edge. Open: the controller bench's check that stops CLK right after it and finds SLP = 1.
   * - SR2
     - An address latched correctly but late leaves the predecoders on the previous row when the strobe rises, so
       a short pulse writes the previous row.
     - High
     - The pin table gives a setup time with margin over the shortest one measured at ss_cold and ff_hot.
     - rowdec_unit measures the setup (``t_su_min_ns``) and checks every wordline, not only the previous row.
       Open: func with A and WE moving exactly the setup time before CLK rise.
   * - SR3
     - RD's gate-oxide current leaves through RBL and the park device, so the leak bench books it as periphery.
     - Medium
     - RA sits at the bitline and RD at VSS, so RD's gate current returns to the array's ground. The leak bench
       takes the larger of the array's supply and ground currents, which counts current that enters or leaves
       through the bitlines, with every cell at 0 and at 1.
     - leak bench (``i_bit_zeros_pa``, ``i_bit_ones_pa``).
