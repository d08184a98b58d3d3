`timescale 1ns/1ps

// model_tb: the macro model's read access time and sleep currents at the parameters it is given, and a check of
// its behaviour: writes, reads, an access refused while RDY = 0, the array held through deep and light sleep, Q
// through light sleep and low in deep,
// and the CLK rises from each release to the first read against the wake equation's. Prints "name = value" lines
// and the wake at three clock periods; the behaviour check prints model_failures.

module model_tb;
    localparam real PERIOD = 10.0;

    logic        CLK = 1'b0, RST_N = 1'b0, SLEEP = 1'b0, DEEP = 1'b1;
    logic [3:0]  A = '0;
    logic        RE = 1'b0, WE = 1'b0;
    logic [15:0] D = '0;
    logic [15:0] Q;
    logic        RDY;
    int          failures = 0;

    vhr_sram_model u (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .DEEP(DEEP), .A(A), .RE(RE), .WE(WE), .D(D), .Q(Q),
                      .RDY(RDY));

`ifdef MODEL_PARAMS
    // the parameters that benches/model_run.py writes at its corner
    `include "model_params.svh"
`endif

    always #(PERIOD / 2) CLK = ~CLK;

    // inputs move 1 ns after CLK fall, well ahead of the rise that latches them
    task automatic cycle(input logic re, input logic we, input logic [3:0] a, input logic [15:0] d);
        @(negedge CLK);
        #1;
        RE = re;
        WE = we;
        A  = a;
        D  = d;
    endtask

    task automatic expect_q(input logic [15:0] word, input string what);
        if (Q !== word) begin
            failures++;
            $display("# %s: Q = %h, expected %h at %0t", what, Q, word, $time);
        end
    endtask

    function automatic logic [15:0] pattern(input int row);
        return (row % 2 != 0) ? 16'h5555 : 16'haaaa;
    endfunction

    // RWL rise to the sense output of the read, as the read bench measures the transistors
    realtime rwl_rise, so_rise;
    real     t_access_meas = -1.0;
    always @(posedge (|u.rwl)) rwl_rise = $realtime;
    always @(posedge (|u.so)) begin
        so_rise = $realtime;
        t_access_meas = so_rise - rwl_rise;
    end

    int wl_count = 0;
    always @(posedge (|u.rwl | |u.wwl)) wl_count++;

    // CLK rises since the last release of SLEEP, and at the first read after it
    int rises = 0;
    int mode_now = 0;
    int rises_first[2];
    always @(posedge CLK) rises++;
    always @(posedge (|u.rwl)) if (rises_first[mode_now] < 0) rises_first[mode_now] = rises;

    // the rises the equation counts from a release lead ns ahead of a rise: with ISO fallen t_iso after the
    // release, the rises up to it come first
    function automatic int rises_expected(input int n, input real t_iso, input real lead);
        return n + ((t_iso > lead) ? $rtoi($floor((t_iso - lead) / PERIOD)) + 1 : 0);
    endfunction

    // the whole macro's current in deep sleep once DS is set, and the sequence's release to ISO falling
    real     i_sleep_deep_pa = -1.0;
    real     t_release_iso_seq = -1.0;
    realtime t_release, t_iso_fall;
    always @(negedge u.iso) t_iso_fall = $realtime;

    int row;
    int fired;
    initial begin
        #(2 * PERIOD + 1);
        RST_N = 1'b1;
        wait (RDY === 1'b1);

        // every row written with a checkerboard, row 5 with 0 in bit 1 as the read bench's column
        for (row = 0; row < 16; row++) cycle(1'b0, 1'b1, row[3:0], pattern(row));
        // read row 5: bit 1 holds 0, so RBL1 discharges and its sense output rises
        cycle(1'b1, 1'b0, 4'd5, '0);
        cycle(1'b0, 1'b0, 4'd0, '0);
        @(negedge CLK);
        expect_q(pattern(5), "read of row 5");
        if (t_access_meas < 0) begin
            failures++;
            $display("# no sense output rose on the read of row 5");
        end

        // RE and WE together write only
        cycle(1'b1, 1'b1, 4'd3, 16'h0f0f);
        cycle(1'b0, 1'b0, 4'd0, '0);
        @(negedge CLK);
        expect_q(pattern(5), "Q after a write with RE high");
        cycle(1'b1, 1'b0, 4'd3, '0);
        cycle(1'b0, 1'b0, 4'd0, '0);
        @(negedge CLK);
        expect_q(16'h0f0f, "read of row 3 after RE and WE together");
        cycle(1'b0, 1'b1, 4'd3, pattern(3));

        // deep sleep, then light: the array and Q hold, accesses while RDY = 0 fire nothing
        for (int mode = 0; mode < 2; mode++) begin
            cycle(1'b1, 1'b0, 4'd2, '0);
            DEEP = mode == 0;
            SLEEP = 1'b1;
            @(negedge CLK);
            #1;
            RE = 1'b0;
            wait (RDY === 1'b0);
            fired = wl_count;
            // a write and a read offered while asleep
            for (int k = 0; k < 4; k++) cycle(1'b1, k % 2 == 0, 4'd7, 16'hdead);
            repeat (3) @(posedge CLK);
            if (wl_count != fired) begin
                failures++;
                $display("# a wordline fired while RDY = 0 (mode %0d)", mode);
            end
            // light sleep holds Q; deep sleep clamps it low while ISO = 1 (VDDP's latches are down)
            expect_q(mode == 0 ? 16'h0000 : pattern(2), "Q through sleep");
            if (u.i_sleep_pa <= 0.0) begin
                failures++;
                $display("# no sleep current while asleep");
            end
            if (mode == 0) begin
                if (u.ds !== 1'b1) begin
                    failures++;
                    $display("# deep sleep did not set DS");
                end
                i_sleep_deep_pa = u.i_sleep_pa;
                // long enough for VDDP to fall below its trip, so that the wake powers it up again
                #(u.T_VDDP_OFF_NS + PERIOD);
            end
            // released just after a rise, a read of row 1 offered from then on
            @(posedge CLK);
            #(u.T_MISS_NS);
            mode_now = mode;
            rises_first[mode] = -1;
            rises = 0;
            SLEEP = 1'b0;
            t_release = $realtime;
            RE = 1'b1;
            WE = 1'b0;
            A = 4'd1;
            wait (RDY === 1'b1);
            if (mode == 0) t_release_iso_seq = t_iso_fall - t_release;
            @(negedge CLK);
            #1;
            RE = 1'b0;
            if (mode == 0 && rises_first[0] != rises_expected(u.DEEP_RISES, u.T_DEEP_ISO_NS, PERIOD - u.T_MISS_NS)
                || mode == 1 && rises_first[1] != rises_expected(u.LIGHT_RISES, 0.0, PERIOD - u.T_MISS_NS)) begin
                failures++;
                $display("# the first read after the release came at rise %0d, not as the wake equation counts (mode %0d)",
                         rises_first[mode], mode);
            end
            for (row = 0; row < 16; row++) begin
                cycle(1'b1, 1'b0, row[3:0], '0);
                @(negedge CLK);
                expect_q(pattern(row), "read back after sleep");
            end
        end

        $display("model_failures = %0d", failures);
        $display("t_access_model_ns = %.6f", t_access_meas);
        $display("t_access_eq_ns = %.6f", u.t_access);
        $display("t_clk_q_ns = %.6f", u.t_clk_q);
        $display("t_wake_deep_ns = %.6f", u.t_wake_deep);
        $display("t_wake_light_ns = %.6f", u.t_wake_light);
        // the wake at three clock periods (benches/model_run.py, WAKE_PERIODS), its rises, and the longest period
        // at which the specification's 40 ns holds
        $display("t_wake_deep_10_ns = %.6f", u.t_wake_deep_ns(u.VDD, 10.0));
        $display("t_wake_deep_12p5_ns = %.6f", u.t_wake_deep_ns(u.VDD, 12.5));
        $display("t_wake_deep_20_ns = %.6f", u.t_wake_deep_ns(u.VDD, 20.0));
        $display("t_wake_light_10_ns = %.6f", u.t_wake_light_ns(u.VDD, 10.0));
        $display("t_wake_light_12p5_ns = %.6f", u.t_wake_light_ns(u.VDD, 12.5));
        $display("t_wake_light_20_ns = %.6f", u.t_wake_light_ns(u.VDD, 20.0));
        $display("wake_rises_deep = %0d", u.DEEP_RISES);
        $display("wake_rises_light = %0d", u.LIGHT_RISES);
        $display("t_clk_max_deep_ns = %.6f", u.t_clk_max_ns(u.VDD, u.DEEP_RISES, u.T_DEEP_ISO_NS, 40.0));
        $display("t_clk_max_light_ns = %.6f", u.t_clk_max_ns(u.VDD, u.LIGHT_RISES, 0.0, 40.0));
        // the deep wake's power-up in the equation, and in the always-on block's sequence
        $display("t_release_iso_model_ns = %.6f", u.T_DEEP_ISO_NS);
        $display("t_release_iso_seq_ns = %.6f", t_release_iso_seq);
        // the whole macro in deep sleep at (TEMP_C, VDD): the equation, and the model's current while DS was set
        $display("i_macro_deep_model_na = %.9g", u.i_macro_deep_pa(u.TEMP_C, u.VDD) / 1000.0);
        $display("i_sleep_deep_tb_na = %.9g", i_sleep_deep_pa / 1000.0);
        // sleep current per bit at the two points that the fit leaves out (benches/model_run.py, CHECK_POINTS)
        $display("i_deep_check %.3f %.3f %.9g", 0.0, 1.14, u.i_deep_bit_pa(0.0, 1.14));
        $display("i_deep_check %.3f %.3f %.9g", 60.0, 1.26, u.i_deep_bit_pa(60.0, 1.26));
        $display("i_light_check %.3f %.3f %.9g", 0.0, 1.14, u.i_light_bit_pa(0.0, 1.14));
        $display("i_light_check %.3f %.3f %.9g", 60.0, 1.26, u.i_light_bit_pa(60.0, 1.26));
        $finish;
    end

    initial begin
        #100000;
        $display("# model_tb timed out");
        $finish;
    end
endmodule
