`timescale 1ns/1ps

// model_tb: the macro model's read access time and sleep currents at the parameters it is given, and a check of
// its behaviour: writes, reads, an access refused while RDY = 0, Q and the array held through deep and light sleep.
// Prints "name = value" lines; the behaviour check prints model_failures.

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
            expect_q(pattern(2), "Q held through sleep");
            if (u.i_sleep_pa <= 0.0) begin
                failures++;
                $display("# no sleep current while asleep");
            end
            @(negedge CLK);
            #1;
            SLEEP = 1'b0;
            RE = 1'b0;
            WE = 1'b0;
            wait (RDY === 1'b1);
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
        // deep-sleep current per bit at the two points that the fit leaves out (benches/model_run.py, CHECK_POINTS)
        $display("i_deep_check %.3f %.3f %.9g", 0.0, 1.14, u.i_deep_bit_pa(0.0, 1.14));
        $display("i_deep_check %.3f %.3f %.9g", 60.0, 1.26, u.i_deep_bit_pa(60.0, 1.26));
        $finish;
    end

    initial begin
        #100000;
        $display("# model_tb timed out");
        $finish;
    end
endmodule
