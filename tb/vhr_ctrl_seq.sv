// vhr_ctrl_seq: the controller alone against its sequence (vhr_ctrl_ref), compared before every CLK edge.
//   orders: from each starting state (active, asleep light or deep, held in reset with SLEEP low or high), every
//     placement of up to two SLEEP edges, one DEEP edge and one RST_N edge on the slots of a window of WINDOW
//     cycles, a slot being 1 ps before or 1 ps after a CLK edge. Between two CLK edges only which edge comes first
//     matters to a flop, and RST_N asserts at once, so the slots give every order of the three signals' edges
//     relative to each other and to CLK. Each case then holds its inputs for TAIL cycles, must stand in a defined
//     state of the sequence, and must wake (RDY = 1) once RST_N = 1 and SLEEP = 0.
//   sr1: CLK stopped high right after the edge that follows RDY's fall, for 1 us: SLP = 1 (design review SR1).
//   reset release at offsets across the CLK period, within 1 to 3 ps of each edge among them, from active and
//     asleep, with SLEEP and DEEP each low and high: RDY rises exactly at the first fall after the second CLK rise
//     that sees RST_N high; with SLEEP high the entry follows.
`timescale 1ps/1ps

module vhr_ctrl_seq #(
    parameter int WINDOW = 2   // cycles of the orders window (4 WINDOW slots)
) (
    output bit done
);
    import vhr_tb_pkg::*;

    localparam int TAIL = 4;            // cycles the inputs are held after the window
    localparam int START_ACTIVE = 0, START_ASLEEP = 1, START_RESET = 2, START_RESET_SLEEP = 3;

    logic clk, before_rise, before_fall;
    logic rst_n, sleep, deep;
    logic rdy, slp, light_n, park;
    logic e_rdy, e_slp, e_park, e_light_n;
    bit   clk_run = 1'b1;

    vhr_tb_clock u_clock (.run(clk_run), .done(done), .clk(clk), .before_rise(before_rise),
                          .before_fall(before_fall));

    vhr_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .sleep(sleep), .deep(deep), .rdy(rdy), .slp(slp),
                     .light_n(light_n), .park(park));
    vhr_ctrl_ref u_ref (.clk(clk), .rst_n(rst_n), .sleep(sleep), .deep(deep), .rdy(e_rdy), .slp(e_slp),
                        .park(e_park), .light_n(e_light_n));

    bit     compare_on = 1'b0;
    check_t seq_check = ORDERS_SEQUENCE;
    string  case_what = "";

    function automatic string outputs();
        return outputs_text({rdy, slp, park, light_n}, {e_rdy, e_slp, e_park, e_light_n});
    endfunction

    // the outputs compared EARLY before each edge's time, whether or not the clock runs; RDY-SLP between as well
    always @(posedge before_rise or posedge before_fall) begin
        if (compare_on) begin
            compare(seq_check, {rdy, slp, park, light_n}, {e_rdy, e_slp, e_park, e_light_n}, case_what);
            rdy_slp_sample(RDY_SLP, rdy, slp, case_what);
        end
    end
    always @(rdy or slp) rdy_slp_change(RDY_SLP, rdy, slp, case_what);

    function automatic bit defined_state();
        case ({rdy, slp, park, light_n})
            4'b1001, 4'b0001, 4'b0110, 4'b0111: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    function automatic string start_name(input int start);
        case (start)
            START_ACTIVE: return "active";
            START_ASLEEP: return "asleep";
            START_RESET:  return "in reset, SLEEP 0";
            default:      return "in reset, SLEEP 1";
        endcase
    endfunction

    // held in reset from half a cycle before the rise r0 with SLEEP and DEEP as given; released (free = 1) in
    // the low phase after r0
    task automatic reset_pulse(input longint r0, input bit sleep0, input bit deep0, input bit free);
        at(r0 - HALF / 2);
        rst_n = 1'b0;
        sleep = sleep0;
        deep  = deep0;
        if (free) begin
            at(r0 + HALF + HALF / 2);
            rst_n = 1'b1;
        end
    endtask

    task automatic orders_case(input int start, input bit deep0, input int a, input int b, input int c,
                               input int d);
        longint r0, w0, te;
        r0 = next_rise();
        case_what = $sformatf("orders: start %s, DEEP %0d, SLEEP edges at slots %0d %0d, DEEP at %0d, RST_N at %0d",
                              start_name(start), deep0, a, b, c, d);
        seq_check = ORDERS_SEQUENCE;
        reset_pulse(r0, start == START_RESET_SLEEP, deep0, start == START_ACTIVE || start == START_ASLEEP);
        case (start)
            START_ACTIVE: w0 = r0 + 4 * PERIOD;
            START_ASLEEP: begin
                at(r0 + 2 * PERIOD + HALF + HALF / 2);
                sleep = 1'b1;
                w0 = r0 + 6 * PERIOD;
            end
            default: w0 = r0 + 2 * PERIOD;
        endcase
        // slot s: 1 ps before (s even) or after (s odd) the window's edge s / 2
        for (int s = 0; s < 4 * WINDOW; s++) begin
            at(w0 + longint'(s) / 2 * HALF + (s % 2 == 1 ? 1 : -1));
            if (s == a || s == b) sleep = ~sleep;
            if (s == c) deep = ~deep;
            if (s == d) rst_n = ~rst_n;
        end
        te = w0 + (longint'(WINDOW) + longint'(TAIL)) * PERIOD;
        at(te - 2);
        check(ORDERS_DEFINED, defined_state(), $sformatf("%s: at %0d ps %s", case_what, $time, outputs()));
        at(te + HALF / 2);
        rst_n = 1'b1;
        sleep = 1'b0;
        at(te + 6 * PERIOD - 2);
        check(ORDERS_WAKE, rdy === 1'b1, $sformatf("%s: 6 cycles after RST_N = 1, SLEEP = 0: %s", case_what,
                                                    outputs()));
    endtask

    task automatic orders();
        int slots;
        slots = 4 * WINDOW;
        for (int start = START_ACTIVE; start <= START_RESET_SLEEP; start++)
            for (int deep0 = 0; deep0 < 2; deep0++)
                for (int a = -1; a < slots; a++)
                    for (int b = (a < 0 ? slots : a + 1); b <= slots; b++)
                        for (int c = -1; c < slots; c++)
                            for (int d = -1; d < slots; d++)
                                // b = slots: no second SLEEP edge
                                orders_case(start, deep0[0], a, b == slots ? -1 : b, c, d);
    endtask

    task automatic sr1_case(input bit deep0);
        longint r0, k;
        r0 = next_rise();
        case_what = $sformatf("sr1: DEEP %0d", deep0);
        seq_check = SR1_STOPPED;
        reset_pulse(r0, 1'b0, deep0, 1'b1);
        k = r0 + 4 * PERIOD;
        at(k - HALF / 2);
        sleep = 1'b1;
        // SLEEP seen at k, RDY falls at k + HALF, and k + PERIOD is the edge that follows: CLK stops high after it
        at(k + PERIOD + 1);
        clk_run = 1'b0;
        for (int i = 1; i <= 10; i++) begin
            at(k + PERIOD + i * 100000);
            check(SR1_STOPPED, clk === 1'b1 && slp === 1'b1 && park === 1'b1 && rdy === 1'b0 && light_n === deep0,
                  $sformatf("%s: CLK stopped for %0d ns: CLK %b %s", case_what, i * 100, clk, outputs()));
        end
        clk_run = 1'b1;
        at(next_rise() + HALF / 2);
        sleep = 1'b0;
        at($time + 4 * PERIOD);
        check(SR1_STOPPED, rdy === 1'b1 && slp === 1'b0, $sformatf("%s: 4 cycles after the wake: %s", case_what,
                                                                    outputs()));
    endtask

    task automatic release_case(input bit asleep, input bit sleep0, input bit deep0, input longint o);
        longint r0, r, ra, rb, f;
        r0 = next_rise();
        case_what = $sformatf("reset release %0d ps after a CLK rise, from %s, SLEEP %0d, DEEP %0d", o,
                              pick(asleep, "asleep", "active"), sleep0, deep0);
        seq_check = RESET_SEQUENCE;
        reset_pulse(r0, 1'b0, deep0, 1'b1);
        if (asleep) begin
            at(r0 + 2 * PERIOD + HALF + HALF / 2);
            sleep = 1'b1;
        end
        // asserted from the running state, in the high phase
        at(r0 + 5 * PERIOD + HALF / 2);
        rst_n = 1'b0;
        sleep = sleep0;
        at(r0 + 6 * PERIOD + HALF + HALF / 2);
        check(RESET_RELEASE, {rdy, slp, park, light_n} === IN_RESET, $sformatf("%s: in reset %s", case_what,
                                                                              outputs()));
        r = r0 + 7 * PERIOD;
        at(r + o);
        rst_n = 1'b1;
        // the first rise that sees RST_N high, the second, and the fall after it
        ra = o < 0 ? r : r + PERIOD;
        rb = ra + PERIOD;
        f  = rb + HALF;
        at(f - 2);
        check(RESET_RELEASE, rdy === 1'b0, $sformatf("%s: RDY before the fall at %0d ps: %s", case_what, f,
                                                      outputs()));
        at(f + 2);
        check(RESET_RELEASE, rdy === 1'b1, $sformatf("%s: RDY after the fall at %0d ps: %s", case_what, f,
                                                      outputs()));
        if (sleep0) begin
            // SLEEP seen at rb + PERIOD: asleep from the rise after it
            at(rb + 2 * PERIOD + 2);
            check(RESET_RELEASE, slp === 1'b1 && rdy === 1'b0, $sformatf("%s: entry: %s", case_what, outputs()));
        end else begin
            at(rb + 3 * PERIOD - 2);
            check(RESET_RELEASE, rdy === 1'b1 && slp === 1'b0, $sformatf("%s: active: %s", case_what, outputs()));
        end
    endtask

    task automatic release_phases();
        for (int asleep = 0; asleep < 2; asleep++)
            for (int sleep0 = 0; sleep0 < 2; sleep0++)
                for (int deep0 = 0; deep0 < 2; deep0++)
                    for (int i = 0; i < N_OFFSETS; i++)
                        release_case(asleep[0], sleep0[0], deep0[0], offset(i));
    endtask

    initial require(ORDERS_SEQUENCE, ORDERS_DEFINED, ORDERS_WAKE, SR1_STOPPED, RDY_SLP, RESET_RELEASE, RESET_SEQUENCE);

    initial begin
        // the inputs unknown for the first ps
        {rst_n, sleep, deep} = 'x;
        #1;
        {rst_n, sleep, deep} = '0;
        compare_on = 1'b1;
        sr1_case(1'b0);
        sr1_case(1'b1);
        release_phases();
        orders();
        done = 1'b1;
    end

endmodule
