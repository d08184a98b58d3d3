`timescale 1ns/1ps

// vhr_sram_model: real-number model of the 16 x 16 retention macro
//
// The controller is the RTL itself; the array, decoder and read column are equations whose parameters come from
// block simulations of the transistor blocks (benches/model_run.py runs them at a corner and writes them). The
// defaults are the typical corner's (tt, 1.20 V, 27 C), as the model bench fitted them there.
//
// Read path (architecture section 4, design review DR8):
//   t_access = t_rise / 2 + C_rbl (VDD + V_kick - V_trip) / I_read + t_sense   RWL rise to sense output, as the
//                                                                              read bench measures the transistors
// t_rise: the wordline from VDD/2 to 90 %, over which the read stack's current grows from about nothing to I_read:
// half of it is lost to the discharge, as for a current that grows linearly over the rise.
// V_kick: the precharge device's turn-off at CLK rise lifts the floating bitline above VDD before the read.
//   t_clk_q  = t_wl + t_access + t_latch                         CLK rise to Q
// with the decoder and the read column on VDD, as their block decks run them: the header's drop that VDDP takes during
// an access in the macro is not in it, so the macro's CLK to Q is longer.
// Sleep current, fitted per corner and mode, T in C and V in volts about (T_FIT_C, V_FIT):
//   I(T, V) = exp(F0 + F_T dT + F_V dV) + exp(S0 + S_T dT + S_V dV),  dT = T - T_FIT_C, dV = V - V_FIT   pA
// a floor and an exponential. The floor: the gate tunnelling of RD and the junctions, slow in T (about 0.9 %/C)
// and steep in V (about 4/V), as oxide tunnelling grows with the field. The exponential: the off devices'
// subthreshold current, 4 to 7 %/C at the tile's corners, flat or falling in V, for VGND rises with the supply
// and holds the pull-downs' gate-source voltage back. Cold the floor dominates and the current is steep in V; hot the
// exponential does and is shallower (2.7x over the supply range at -40 C, 1.4x at 85 C at tt).
// The whole macro in deep sleep, once DS is set: 256 bits of the array and the periphery powered down (the
// always-on block, the header off and the leakage of VDDP's blocks through it), each fitted as above:
//   I_macro_deep = 256 I_deep_bit + I_periph_deep
// in light sleep, and in deep sleep before DS is set, the periphery is powered (the PERIPH fit).
// Wake (architecture section 3): from the release of SLEEP, just after a rise (the worst phase), to the first
// read data, at a clock period T_CLK
//   t_wake = t_iso + N_rises T_CLK - t_miss + t_clk_q,  N_rises = 2 light, 3 deep
// N_rises counts the CLK rises from the release (deep: from ISO fallen, t_iso after it) to the rise of the first
// read, which is the last; t_miss is the release's delay after the rise before it. The longest period at which a
// wake limit t_max holds: T_CLK = (t_max - t_iso + t_miss - t_clk_q) / N_rises.
// valid while VGND is below 50 mV before the first wordline: t_slp + t_vgnd < (N_rises - 1) T_CLK + t_wl.
// Timing parameters hold at the fit's supply and temperature; at another VDD the delays scale as C V / I with the
// read stack's current as the drive (I_read linear in V about V_FIT), and V_trip as a fixed fraction of VDD.

// the delays are variables set from the parameters at time 0, which Verilator cannot see as nonzero
// verilator lint_off ZERODLY
module vhr_sram_model #(
    parameter real VDD = 1.2,             // V, supply the model is evaluated at
    parameter real TEMP_C = 27.0,         // C, temperature the sleep currents are evaluated at
    parameter real V_FIT = 1.2,           // V, supply of the block simulations
    parameter real T_FIT_C = 27.0,        // C, temperature of the block simulations

    // read path
    parameter real C_RBL_FF = 22.52,      // fF, read bitline of 16 rows with its read column, mean over the swing:
                                          // small-signal runs of benches/model/column.sp (the tiles, their wire and
                                          // the array's wire estimate, vhr_array_wires)
    parameter real V_KICK_V = 0.07507,    // V, bitline above VDD after the precharge turns off: benches/model/sense.sp
                                          // (a precharged column on a floating c_rbl, LOPEN falling, RSTB rising)
    parameter real V_TRIP_FRAC = 0.5721,  // V_trip / VDD of the sense inverter: benches/model/sense.sp (DC)
    parameter real I_READ_UA = 49.68,     // uA, net current that discharges RBL from VDD to V_trip: the read stack
                                          // against the keeper, (VDD - V_trip) / integral dV / I(V) over a DC sweep
                                          // of the held RBL in benches/model/column.sp
    parameter real DI_READ_DV = 120.2,    // uA/V, slope of the read current with supply: same deck
    parameter real T_SENSE_NS = 0.1432,   // ns, sense inverter's input crossing V_trip to output at VDD/2:
                                          // benches/model/sense.sp (vhr_rdsense on an RBL ramp at the read's slope)
    parameter real T_RISE_NS = 0.115,     // ns, RWL from VDD/2 to 90 % with a row's load: benches/model/wl.sp
    parameter real T_WL_NS = 0.4265,      // ns, CLK rise to RWL at VDD/2 through vhr_rowdec and the wordline load:
                                          // benches/model/wl.sp
    parameter real T_LATCH_NS = 0.3365,   // ns, sense output to Q at VDD/2 through the output latch and driver:
                                          // benches/model/sense.sp
    // wake
    parameter real T_VGND_NS = 4.192,     // ns, SLP at VDD/2 to VGND below 50 mV from the deep-sleep operating point:
                                          // benches/model/tile_sleep.sp
    parameter real T_SLP_NS = 0.3148,     // ns, CLK rise to SLP falling across the 16 gate blocks: benches/model/ctrl.sp
    parameter real T_CLK_NS = 10.0,       // ns, clock period of the wake figures t_wake_deep and t_wake_light
    parameter real T_MISS_NS = 0.1,       // ns, release of SLEEP after the rise that misses it (the worst phase)
    parameter int  LIGHT_RISES = 2,       // CLK rises from the release to the first read's, light sleep
    parameter int  DEEP_RISES = 3,        // the same from ISO fallen, deep sleep
    parameter real T_DEEP_ISO_NS = 1.765, // ns, release to ISO fallen, from which the deep wake counts its rises:
                                          // SLEEP at VDD/2 to ISO at VDD/2 through DS, the header and VDDP's
                                          // charge, benches/model/periph_wake.sp from periph_deep.sp's state
    // deep sleep with the periphery off
    parameter real T_AON_NS = 0.3,        // ns, the always-on block's gate: VDDP back to ISO falling
    parameter real T_VDDP_OK_NS = T_DEEP_ISO_NS - T_AON_NS, // ns, header on to VDDP above its trip, so that the
                                          // sequence's release to ISO is the block simulation's
    parameter real T_VDDP_OFF_NS = 100.0, // ns, header off to VDDP below its trip (VDDP falls slowly)

    // sleep currents, pA; the floor's (F) and the exponential's (S) coefficients as above, fitted by least squares
    // in ln I: per bit over -40, -10, 27, 55, 85 C by 1.08, 1.20, 1.32 V from benches/model/tile_sleep.sp (DC of
    // one tile in deep and one in light sleep), the periphery's over -40, -8.75, 22.5, 53.75, 85 C by the same
    // supplies from benches/model/periph.sp (light sleep, powered: decoder, write drivers, read columns, the
    // controller held in reset, its line drivers at their sleep levels) and benches/model/periph_deep.sp (deep
    // sleep, powered down: the always-on block, header, controller, decoder, write drivers and read columns,
    // DS set)
    parameter real DEEP_F0 = 1.873,       // ln pA per bit, deep sleep: floor
    parameter real DEEP_FT = 0.008738,    // 1/C
    parameter real DEEP_FV = 4.115,       // 1/V
    parameter real DEEP_S0 = -0.1049,     // ln pA per bit: exponential
    parameter real DEEP_ST = 0.05119,     // 1/C
    parameter real DEEP_SV = -0.3924,     // 1/V
    parameter real LIGHT_F0 = 2.103,      // ln pA per bit, light sleep
    parameter real LIGHT_FT = 0.009186,
    parameter real LIGHT_FV = 3.916,
    parameter real LIGHT_S0 = 0.1953,
    parameter real LIGHT_ST = 0.05102,
    parameter real LIGHT_SV = -0.5479,
    parameter real PERIPH_F0 = 8.391,     // ln pA, periphery in light sleep, powered (decoder, drivers, read
                                          // columns, ctrl)
    parameter real PERIPH_FT = 0.005211,
    parameter real PERIPH_FV = 4.741,
    parameter real PERIPH_S0 = 8.917,
    parameter real PERIPH_ST = 0.04344,
    parameter real PERIPH_SV = 0.7387,
    parameter real PDEEP_F0 = 6.614,      // ln pA, periphery in deep sleep, powered down, with the always-on block
    parameter real PDEEP_FT = 0.007145,
    parameter real PDEEP_FV = 4.783,
    parameter real PDEEP_S0 = 5.681,
    parameter real PDEEP_ST = 0.04712,
    parameter real PDEEP_SV = 0.09733
) (
    input  logic        CLK, RST_N, SLEEP, DEEP,
    input  logic [3:0]  A,
    input  logic        RE, WE,        // RE and WE together write only
    input  logic [15:0] D,
    output logic [15:0] Q,
    output logic        RDY
);

    // ---- equations ----

    // read current at a supply, linear about the fit's
    function automatic real i_read_ua(input real v);
        return I_READ_UA + DI_READ_DV * (v - V_FIT);
    endfunction

    // a delay measured at V_FIT, scaled as C V / I to another supply
    function automatic real scaled_ns(input real t_fit, input real v);
        return t_fit * (v / V_FIT) * (I_READ_UA / i_read_ua(v));
    endfunction

    // RWL rise to sense output; fF V / uA = ns
    function automatic real t_access_ns(input real v);
        return scaled_ns(T_RISE_NS, v) / 2.0 + C_RBL_FF * (v + V_KICK_V * v / V_FIT - V_TRIP_FRAC * v) / i_read_ua(v)
               + scaled_ns(T_SENSE_NS, v);
    endfunction

    function automatic real t_clk_q_ns(input real v);
        return scaled_ns(T_WL_NS, v) + t_access_ns(v) + scaled_ns(T_LATCH_NS, v);
    endfunction

    // floor plus exponential
    function automatic real leak_pa(input real f0, input real f_t, input real f_v, input real s0, input real s_t,
                                    input real s_v, input real t_c, input real v);
        real dt, dv;
        dt = t_c - T_FIT_C;
        dv = v - V_FIT;
        return $exp(f0 + f_t * dt + f_v * dv) + $exp(s0 + s_t * dt + s_v * dv);
    endfunction

    function automatic real i_deep_bit_pa(input real t_c, input real v);
        return leak_pa(DEEP_F0, DEEP_FT, DEEP_FV, DEEP_S0, DEEP_ST, DEEP_SV, t_c, v);
    endfunction

    function automatic real i_light_bit_pa(input real t_c, input real v);
        return leak_pa(LIGHT_F0, LIGHT_FT, LIGHT_FV, LIGHT_S0, LIGHT_ST, LIGHT_SV, t_c, v);
    endfunction

    function automatic real i_periph_sleep_pa(input real t_c, input real v);
        return leak_pa(PERIPH_F0, PERIPH_FT, PERIPH_FV, PERIPH_S0, PERIPH_ST, PERIPH_SV, t_c, v);
    endfunction

    function automatic real i_periph_deep_pa(input real t_c, input real v);
        return leak_pa(PDEEP_F0, PDEEP_FT, PDEEP_FV, PDEEP_S0, PDEEP_ST, PDEEP_SV, t_c, v);
    endfunction

    function automatic real i_macro_deep_pa(input real t_c, input real v);
        return 256.0 * i_deep_bit_pa(t_c, v) + i_periph_deep_pa(t_c, v);
    endfunction

    // release of SLEEP to the first read data at a clock period
    function automatic real t_wake_ns(input real v, input real t_clk, input int rises, input real t_iso);
        return t_iso + rises * t_clk - T_MISS_NS + t_clk_q_ns(v);
    endfunction

    function automatic real t_wake_light_ns(input real v, input real t_clk);
        return t_wake_ns(v, t_clk, LIGHT_RISES, 0.0);
    endfunction

    function automatic real t_wake_deep_ns(input real v, input real t_clk);
        return t_wake_ns(v, t_clk, DEEP_RISES, T_DEEP_ISO_NS);
    endfunction

    // the longest clock period at which the wake is within t_max
    function automatic real t_clk_max_ns(input real v, input int rises, input real t_iso, input real t_max);
        return (t_max - t_iso + T_MISS_NS - t_clk_q_ns(v)) / rises;
    endfunction

    // VGND's slack ahead of the first wordline after the release (negative: the first read is not safe)
    function automatic real wake_slack_ns(input real v, input real t_clk, input int rises);
        return (rises - 1) * t_clk + scaled_ns(T_WL_NS, v) - T_SLP_NS - scaled_ns(T_VGND_NS, v);
    endfunction

    // figures of the model at (TEMP_C, VDD), for a testbench to read
    real t_wl, t_access, t_latch, t_vgnd, t_clk_q, t_wake_deep, t_wake_light;
    real i_bit_pa, i_periph_pa, i_sleep_pa;   // present mode; zero while active (not modelled)
    initial begin
        t_wl         = scaled_ns(T_WL_NS, VDD);
        t_access     = t_access_ns(VDD);
        t_latch      = scaled_ns(T_LATCH_NS, VDD);
        t_vgnd       = scaled_ns(T_VGND_NS, VDD);
        t_clk_q      = t_clk_q_ns(VDD);
        t_wake_deep  = t_wake_deep_ns(VDD, T_CLK_NS);
        t_wake_light = t_wake_light_ns(VDD, T_CLK_NS);
    end

    // ---- controller: the RTL itself, on VDDP ----

    logic c_rdy, c_slp, c_light_n, c_park, c_ds, c_rst_n;
    vhr_ctrl u_ctrl (.clk(CLK), .rst_n(c_rst_n), .sleep(SLEEP), .deep(DEEP), .rdy(c_rdy), .slp(c_slp),
                     .light_n(c_light_n), .park(c_park), .ds(c_ds));

    // ---- always-on block, on VDD ----
    // DS: cleared at once while SLEEP = 0 or RST_N = 0, set by the controller's ds only while ISO = 0; the header
    // is off while DS = 1. ISO = DS | !VDDP_OK, falling T_AON_NS after VDDP is back (iso_in), so the controller
    // powers up under its reset, rst_n = RST_N & !ISO. ISO holds the wordlines low and the enable latches
    // disabled, and Q low from deep sleep until the first read after it.
    logic ds, iso, iso_in, vddp_ok, clear;
    logic slp, light_n, park;
    realtime t_header, t_iso_in;

    assign clear = !SLEEP || !RST_N;
    initial ds = 1'bx;
    always @(posedge clear or negedge clear or posedge c_ds or negedge c_ds or posedge iso or negedge iso) begin
        if (clear === 1'b1) ds = 1'b0;
        else if (clear === 1'b0) ds = ds | (c_ds & !iso);
        else if ((ds | (c_ds & !iso)) !== 1'b0) ds = 1'bx;
    end

    // VDDP above its trip: T_VDDP_OK_NS after the header turns on, T_VDDP_OFF_NS after it turns off
    initial begin
        vddp_ok = 1'b0;
        #0;
        t_header = $realtime;
        vddp_settle(ds !== 1'b1, t_header);
    end
    always @(posedge ds or negedge ds) begin
        t_header = $realtime;
        fork
            vddp_settle(ds !== 1'b1, t_header);
        join_none
    end
    task automatic vddp_settle(input bit on, input realtime t0);
        #(on ? T_VDDP_OK_NS : T_VDDP_OFF_NS);
        if (t_header == t0) vddp_ok = on;
    endtask

    assign iso_in = ds | !vddp_ok;
    initial iso = 1'b1;
    always @(posedge iso_in or negedge iso_in) begin
        if (iso_in !== 1'b0) begin
            iso = iso_in;
        end else begin
            t_iso_in = $realtime;
            fork
                iso_fall(t_iso_in);
            join_none
        end
    end
    task automatic iso_fall(input realtime t0);
        #(T_AON_NS);
        if (iso_in === 1'b0 && t_iso_in == t0) iso = 1'b0;
    endtask

    assign c_rst_n = RST_N & !iso;
    assign slp     = ds | (c_slp & !iso);
    assign park    = ds | (c_park & !iso);
    assign light_n = iso | c_light_n;
    assign RDY     = c_rdy & !iso;

    always @* begin
        if (slp) begin
            i_bit_pa    = light_n ? i_deep_bit_pa(TEMP_C, VDD) : i_light_bit_pa(TEMP_C, VDD);
            i_periph_pa = (ds === 1'b1) ? i_periph_deep_pa(TEMP_C, VDD) : i_periph_sleep_pa(TEMP_C, VDD);
        end else begin
            i_bit_pa    = 0.0;
            i_periph_pa = 0.0;
        end
        i_sleep_pa = 256.0 * i_bit_pa + i_periph_pa;
    end

    // ---- array, decoder and read columns ----

    logic [15:0] mem [16];
    logic [15:0] rwl, wwl;
    logic [15:0] so;     // sense outputs: high where the read cell holds 0 (its RBL discharged)

    // input latches: RDY gates the enables ahead of them; they close at CLK rise
    logic [3:0]  a_l;
    logic        re_l, we_l;
    logic [15:0] d_l;
    always_ff @(posedge CLK or posedge iso) begin
        if (iso) begin
            we_l <= 1'b0;
            re_l <= 1'b0;
        end else begin
            a_l  <= A;
            we_l <= WE & RDY;
            re_l <= RE & ~WE & RDY;
            d_l  <= D;
        end
    end

    // VGND discharged: SLP has been low for t_slp + t_vgnd (an access before that is not reliable)
    logic vgnd_low;
    initial vgnd_low = 1'b1;
    always begin : vgnd
        @(slp);
        if (slp !== 1'b0) begin
            vgnd_low = 1'b0;
        end else begin
            #(T_SLP_NS + t_vgnd);
            if (slp === 1'b0) vgnd_low = 1'b1;
        end
    end

    initial begin
        rwl = '0;
        wwl = '0;
        so  = '0;
        Q   = '0;
    end

    // ISO: wordlines held low, Q clamped low until the first read after it
    always @(posedge iso) begin
        rwl = '0;
        wwl = '0;
        so  = '0;
        Q   = '0;
    end

    // the latched row's wordline rises t_wl after CLK rise and falls at CLK fall
    // and the read bitlines precharge, which clears the sense outputs
    always @(negedge CLK) begin
        rwl = '0;
        wwl = '0;
        so  = '0;
    end

    always begin : access
        logic [3:0]  row;
        logic [15:0] data;
        logic        rd, wr;
        @(posedge CLK);
        #(t_wl);
        row  = a_l;
        data = d_l;
        rd   = re_l;
        wr   = we_l;
        if (CLK === 1'b1 && iso === 1'b0 && (wr !== 1'b0 || rd !== 1'b0)) begin
            if (wr === 1'b1) begin
                wwl = 16'b1 << row;
                if ($isunknown(row) || $isunknown(vgnd_low) || !vgnd_low) begin
                    for (int i = 0; i < 16; i++) mem[i] = 'x;
                end else begin
                    mem[row] = data;
                end
            end else if (wr !== 1'b0) begin
                // a write enable of unknown level may or may not write
                for (int i = 0; i < 16; i++) mem[i] = 'x;
            end else begin
                rwl = 16'b1 << row;
                data = $isunknown(row) ? 'x : mem[row];
                #(t_access);
                // the output latch closes at CLK fall: a sense output not yet there latches a wrong value;
                // a cell whose VGND is still high reads unreliably
                if (CLK !== 1'b1 || !vgnd_low || rd !== 1'b1) data = 'x;
                so = ~data;
                #(t_latch);
                Q = data;
            end
        end
    end

endmodule
// verilator lint_on ZERODLY
