// vhr_reset_tb: reset test of the controller inside the macro's model, Icarus. Every flop starts unknown.
// In reset and at every CLK edge of the five cycles after each release, an X or Z on RDY, SLP, LIGHT_N or PARK
// counts as one unknown; so does an X or Z on Q after the first read that follows each release. The releases:
// from power-up, then at offsets across the CLK period (within 1 to 3 ps of each edge among them), from active,
// light and deep sleep, with SLEEP low and high. The controller's flops are unknown while VDDP is down, which it
// is 1 ns after deep sleep turns the header off. The log ends with "reset_unknowns = N" and "failures = N".
`timescale 1ps/1ps

module vhr_reset_tb;
    import vhr_tb_pkg::*;

    logic        clk, before_rise, before_fall;
    logic        rst_n, sleep, deep, re, we, rdy;
    logic [3:0]  a;
    logic [15:0] d, q;

    vhr_sram_model #(.T_VDDP_OFF_NS(1.0)) u_mem (.CLK(clk), .RST_N(rst_n), .SLEEP(sleep), .DEEP(deep), .A(a),
                                                 .RE(re), .WE(we), .D(d), .Q(q), .RDY(rdy));

    // VDDP down: the model's controller unknown
`define VHR_CTRL u_mem.u_ctrl
`include "vhr_ctrl_power.svh"
`undef VHR_CTRL
    initial vddp_down();
    always @(posedge u_mem.iso_in or negedge u_mem.iso_in) begin
        if (u_mem.iso_in !== 1'b0) vddp_down();
        else vddp_up();
    end

    int    unknowns = 0;
    bit    watch = 1'b0;   // count the outputs' unknowns at every sample
    bit    done = 1'b0;
    string case_what = "";

    vhr_tb_clock u_clock (.run(1'b1), .done(done), .clk(clk), .before_rise(before_rise), .before_fall(before_fall));

    function automatic void count(input string where);
        logic [3:0] outs;
        outs = {rdy, u_mem.slp, u_mem.light_n, u_mem.park};
        for (int i = 3; i >= 0; i--) begin
            if ($isunknown(outs[i])) begin
                unknowns++;
                $display("UNKNOWN %s: %s at %0d ps", pick(i == 3, "RDY", pick(i == 2, "SLP", pick(i == 1, "LIGHT_N",
                         "PARK"))), where, $time);
            end
        end
    endfunction

    always @(posedge before_rise or posedge before_fall) if (watch) count(case_what);

    // a write at the rise r and a read at r + PERIOD; Q checked before the read's fall
    task automatic write_read(input longint r, input logic [3:0] row, input logic [15:0] word);
        at(r - PERIOD + SETTLE);
        we = 1'b1;
        re = 1'b0;
        a = row;
        d = word;
        at(r + SETTLE);
        we = 1'b0;
        re = 1'b1;
        at(r + PERIOD + HALF - EARLY);
        if ($isunknown(q)) begin
            unknowns++;
            $display("UNKNOWN Q: %s: the first read at %0d ps gives %h", case_what, r + PERIOD, q);
        end
        check(RESET_READ, q === word, $sformatf("%s: the first read at %0d ps gives %h, written %h", case_what,
                                                r + PERIOD, q, word));
        at(r + PERIOD + SETTLE);
        re = 1'b0;
    endtask

    function automatic void in_reset();
        count({case_what, ", in reset"});
        check(RESET_VALUES, {rdy, u_mem.slp, u_mem.park, u_mem.light_n} === IN_RESET,
              $sformatf("%s: in reset RDY %b SLP %b PARK %b LIGHT_N %b", case_what, rdy, u_mem.slp, u_mem.park,
                        u_mem.light_n));
    endfunction

    // from: 0 active, 1 light sleep, 2 deep sleep
    task automatic release_case(input int from, input bit sleep0, input longint o, input logic [15:0] word);
        longint r0, r;
        case_what = $sformatf("release %0d ps after a CLK rise, from %s, SLEEP %0d", o,
                              pick(from == 0, "active", pick(from == 1, "light sleep", "deep sleep")), sleep0);
        r0 = next_rise();
        if (from != 0) begin
            at(r0 - PERIOD + SETTLE);
            deep = from == 2;
            sleep = 1'b1;
        end
        // asserted in the high phase two cycles on, held two cycles
        at(r0 + 2 * PERIOD + HALF / 2);
        rst_n = 1'b0;
        sleep = sleep0;
        at(r0 + 4 * PERIOD + HALF / 2);
        in_reset();
        r = r0 + 5 * PERIOD;
        at(r + o);
        rst_n = 1'b1;
        watch = 1'b1;
        at(r + 6 * PERIOD);
        watch = 1'b0;
        if (sleep0) begin
            at(r + 6 * PERIOD + SETTLE);
            sleep = 1'b0;
            at(r + 10 * PERIOD);
        end
        write_read(next_rise(), o[3:0] ^ 4'(from), word);
    endtask

    initial require(RESET_VALUES, RESET_READ);

    initial begin
        // the inputs unknown for the first ps
        {rst_n, sleep, deep, re, we, a, d} = 'x;
        #1;
        {rst_n, sleep, deep, re, we, a, d} = '0;
        case_what = "power-up";
        at(PERIOD + HALF / 2);
        in_reset();
        at(2 * PERIOD + HALF + HALF / 2);
        rst_n = 1'b1;
        watch = 1'b1;
        at(8 * PERIOD);
        watch = 1'b0;
        write_read(10 * PERIOD, 4'd5, 16'ha5c3);
        for (int from = 0; from < 3; from++)
            for (int sleep0 = 0; sleep0 < 2; sleep0++)
                for (int i = 0; i < N_OFFSETS; i++)
                    release_case(from, sleep0[0], offset(i), 16'h1111 * i[15:0] ^ 16'(from * 16'h0f0f));
        done = 1'b1;
        $display("reset_unknowns = %0d", unknowns);
        report();
        $finish;
    end

endmodule
