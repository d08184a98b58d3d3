// vhr_ctrl_gate_tb: the synthesised controller (build/ctrl/vhr_ctrl.v on the kit's cell models), Icarus.
//   sequence: reset released at offsets across the CLK period, sleep entry and wake in light and deep sleep,
//     compared with the sequence before every CLK edge.
//   late flops (design review L5): each flop of the controller's state (the synchroniser's two aside) has its
//     reset release held back by one edge of its own clock: held in reset through the first edge after the net
//     on its RESET_B pin releases (the force is on the cell's reset net just after the pin, see ctrl_run.py).
//     SLEEP low, high from reset, or rising for the first or second edge after the release; DEEP low and high.
//     RDY = 1 never while SLP = 1; SLEEP = 1 then puts it to sleep, SLEEP = 0 wakes it.
//   the controller's bench (vhr_ctrl_seq, orders in a window of one cycle) on the netlist in its always-on block,
//     every flop of the netlist unknown while VDDP is down.
// The flops come from vhr_ctrl_gate_flops.svh, which benches/ctrl_run.py writes from the netlist by cell type.
`timescale 1ps/1ps

module vhr_ctrl_gate_tb;
    import vhr_tb_pkg::*;

    logic clk, before_rise, before_fall;
    logic rst_n, sleep, deep;
    wire  rdy, slp, light_n, park, ds;
    logic e_rdy, e_slp, e_park, e_light_n;
    bit   seq_done;

    // alone, without its always-on block: ds drives nothing
    vhr_ctrl dut (.clk(clk), .rst_n(rst_n), .sleep(sleep), .deep(deep), .rdy(rdy), .slp(slp), .light_n(light_n),
                  .park(park), .ds(ds));
    vhr_ctrl_seq #(.WINDOW(1)) u_seq (.done(seq_done));
    vhr_ctrl_ref u_ref (.clk(clk), .rst_n(rst_n), .sleep(sleep), .deep(deep), .rdy(e_rdy), .slp(e_slp),
                        .park(e_park), .light_n(e_light_n));

`include "vhr_ctrl_gate_flops.svh"

    bit    compare_on = 1'b0;
    bit    done = 1'b0;
    string case_what = "";

    vhr_tb_clock u_clock (.run(1'b1), .done(done), .clk(clk), .before_rise(before_rise), .before_fall(before_fall));

    function automatic string outputs();
        return outputs_text({rdy, slp, park, light_n}, {e_rdy, e_slp, e_park, e_light_n});
    endfunction

    // EARLY before each edge's time: the outputs against the sequence (in the sequence cases) and RDY-SLP; RDY-SLP
    // between the samples as well
    always @(posedge before_rise or posedge before_fall) begin
        if (compare_on) compare(GATE_SEQUENCE, {rdy, slp, park, light_n}, {e_rdy, e_slp, e_park, e_light_n}, case_what);
        rdy_slp_sample(GATE_RDY_SLP, rdy, slp, case_what);
    end
    always @(rdy or slp) rdy_slp_change(GATE_RDY_SLP, rdy, slp, case_what);

    // reset released o ps after a rise, then sleep and wake in the mode DEEP gives
    task automatic sequence_case(input longint o, input bit sleep0, input bit deep0);
        longint r0;
        case_what = $sformatf("sequence: release %0d ps after a CLK rise, SLEEP %0d, DEEP %0d", o, sleep0, deep0);
        compare_on = 1'b1;
        r0 = next_rise();
        at(r0 - HALF / 2);
        rst_n = 1'b0;
        sleep = sleep0;
        deep = deep0;
        at(r0 + PERIOD + o);
        rst_n = 1'b1;
        at(r0 + 6 * PERIOD + HALF / 2);
        sleep = 1'b0;
        at(r0 + 9 * PERIOD + HALF / 2);
        sleep = 1'b1;
        at(r0 + 14 * PERIOD + HALF / 2);
        sleep = 1'b0;
        at(r0 + 18 * PERIOD);
        check(GATE_SEQUENCE, rdy === 1'b1 && slp === 1'b0, $sformatf("%s: at the end %s", case_what, outputs()));
    endtask

    // when SLEEP rises: 0 not until the checks, 1 with the reset, 2 or 3 for the first or second edge that the
    // state flops see released
    task automatic late_case(input int i, input int when, input bit deep0);
        longint r0;
        case_what = $sformatf("flop %s released an edge late, SLEEP %s, DEEP %0d", flop_name(i),
                              pick(when == 0, "low", pick(when == 1, "high from reset",
                                                          pick(when == 2, "rising for the first edge",
                                                               "rising for the second edge"))), deep0);
        compare_on = 1'b0;
        r0 = next_rise();
        at(r0 - HALF / 2);
        rst_n = 1'b0;
        sleep = when == 1;
        deep = deep0;
        hold_reset(i);
        // the first edge of this flop's clock after the net on its reset pin releases (the synchroniser's output,
        // at r0 + 2 PERIOD) is held in reset too
        at(r0 + HALF + HALF / 2);
        rst_n = 1'b1;
        fork
            begin
                wait_reset_high(i);
                #1;
                wait_flop_clock(i);
                #1;
                free_reset(i);
            end
            if (when >= 2) begin
                at(r0 + (when + 1) * PERIOD - HALF / 2);
                sleep = 1'b1;
            end
        join
        at(r0 + 8 * PERIOD + HALF / 2);
        sleep = 1'b1;
        at(r0 + 14 * PERIOD - 2);
        check(GATE_LATE_SLEEP, slp === 1'b1 && rdy === 1'b0, $sformatf("%s: 6 cycles after SLEEP = 1: %s", case_what,
                                                                        outputs()));
        at(r0 + 14 * PERIOD + HALF / 2);
        sleep = 1'b0;
        at(r0 + 20 * PERIOD - 2);
        check(GATE_LATE_WAKE, rdy === 1'b1 && slp === 1'b0, $sformatf("%s: 6 cycles after SLEEP = 0: %s", case_what,
                                                                       outputs()));
    endtask

    initial require(GATE_FLOPS, GATE_SEQUENCE, GATE_RDY_SLP, GATE_LATE_SLEEP, GATE_LATE_WAKE);

    initial begin
        // the inputs unknown for the first ps
        {rst_n, sleep, deep} = 'x;
        #1;
        {rst_n, sleep, deep} = '0;
        check(GATE_FLOPS, N_FLOPS > 0 && N_UNRESET == 0,
              $sformatf("%0d state flops in the netlist, %0d of them without a reset pin", N_FLOPS, N_UNRESET));
        for (int sleep0 = 0; sleep0 < 2; sleep0++)
            for (int deep0 = 0; deep0 < 2; deep0++) begin
                sequence_case(-1, sleep0[0], deep0[0]);
                sequence_case(1, sleep0[0], deep0[0]);
                sequence_case(HALF - 1, sleep0[0], deep0[0]);
                sequence_case(HALF + 1, sleep0[0], deep0[0]);
                sequence_case(HALF + HALF / 2, sleep0[0], deep0[0]);
            end
        for (int i = 0; i < N_FLOPS; i++)
            for (int when = 0; when < 4; when++)
                for (int deep0 = 0; deep0 < 2; deep0++)
                    late_case(i, when, deep0[0]);
        done = 1'b1;
        wait (seq_done);
        report();
        $finish;
    end

endmodule
