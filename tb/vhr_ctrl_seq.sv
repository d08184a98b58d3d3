// vhr_ctrl_seq: the controller in its always-on block (vhr_aon_model, vhr_psw_model) against its sequence
// (vhr_ctrl_ref in a block of its own), compared before every CLK edge: the pins RDY, SLP, PARK, LIGHT_N, then DS and
// ISO, and the controller's own outputs while ISO = 0. Its flops on VDDP are unknown while VDDP is down
// (vhr_ctrl_power.svh; at gate level the netlist's flops, from vhr_ctrl_gate_flops.svh).
//   orders: from each starting state (active, asleep light or deep, held in reset with SLEEP low or high), every
//     placement of up to two SLEEP edges, one DEEP edge and one RST_N edge on the slots of a window of WINDOW
//     cycles, a slot being 1 ps before or 1 ps after a CLK edge. Between two CLK edges only which edge comes first
//     matters to a flop, and RST_N asserts at once, so the slots give every order of the three signals' edges
//     relative to each other and to CLK. Each case then holds its inputs for TAIL cycles, must stand in a defined
//     state of the sequence, and must wake (RDY = 1) once RST_N = 1 and SLEEP = 0. VDDP's timing changes from
//     case to case: up 2 to 6 ns after the header turns on, down 1.5 ns after it turns off or not within the case.
//   sr1: CLK stopped high or low right after edge k+1 in light sleep, k+2 in deep, for 1 us: asleep, DS = DEEP
//     (design review SR1); a deep sleep woken with CLK still stopped stands in reset until CLK runs.
//   deep: entered and woken at release phases that put ISO's fall across the CLK period, for VDDP up 2 to 6 ns
//     after the header; a 1 ns RST_N pulse in deep sleep with SLEEP high (deep again at k+2) and around the wake
//     with SLEEP low; SLEEP raised again before ISO falls (deep again at k+2). Edges are counted from the release.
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

    localparam longint T_GATE = 300;    // ps, the always-on block's gate

    logic clk, before_rise, before_fall;
    logic rst_n, sleep, deep;           // pins
    bit   clk_run = 1'b1;

    vhr_tb_clock u_clock (.run(clk_run), .done(done), .clk(clk), .before_rise(before_rise),
                          .before_fall(before_fall));

    // the controller and its always-on block: controller outputs in lower case, the block's outputs in upper
    logic rdy, slp, light_n, park, ds, c_rst_n;
    logic DS, ISO, iso_in, header_on, vddp_ok, RDY, SLP, PARK, LIGHT_N;
    vhr_ctrl dut (.clk(clk), .rst_n(c_rst_n), .sleep(sleep), .deep(deep), .rdy(rdy), .slp(slp), .light_n(light_n),
                  .park(park), .ds(ds));
    vhr_aon_model #(.T_GATE(T_GATE)) u_aon (.SLEEP(sleep), .RST_N(rst_n), .DS_SET(ds), .VDDP_OK(vddp_ok), .rdy(rdy),
                                            .slp(slp), .park(park), .light_n(light_n), .DS(DS), .ISO(ISO),
                                            .iso_in(iso_in), .header_on(header_on), .rst_n(c_rst_n), .SLP(SLP),
                                            .PARK(PARK), .LIGHT_N(LIGHT_N), .RDY(RDY));
    vhr_psw_model u_psw (.header_on(header_on), .vddp_ok(vddp_ok));

    // the sequence in a block of its own
    logic e_rdy, e_slp, e_park, e_light_n, e_ds, e_rst_n;
    logic E_DS, E_ISO, e_iso_in, e_header_on, e_vddp_ok, E_RDY, E_SLP, E_PARK, E_LIGHT_N;
    vhr_ctrl_ref u_ref (.clk(clk), .rst_n(e_rst_n), .sleep(sleep), .deep(deep), .rdy(e_rdy), .slp(e_slp),
                        .park(e_park), .light_n(e_light_n), .ds(e_ds));
    vhr_aon_model #(.T_GATE(T_GATE)) u_aon_ref (.SLEEP(sleep), .RST_N(rst_n), .DS_SET(e_ds), .VDDP_OK(e_vddp_ok),
                                                .rdy(e_rdy), .slp(e_slp), .park(e_park), .light_n(e_light_n),
                                                .DS(E_DS), .ISO(E_ISO), .iso_in(e_iso_in), .header_on(e_header_on),
                                                .rst_n(e_rst_n), .SLP(E_SLP), .PARK(E_PARK), .LIGHT_N(E_LIGHT_N),
                                                .RDY(E_RDY));
    vhr_psw_model u_psw_ref (.header_on(e_header_on), .vddp_ok(e_vddp_ok));

    // VDDP down: the controller's flops unknown
`ifdef VHR_GATE
`include "vhr_ctrl_gate_flops.svh"
`else
`define VHR_CTRL dut
`include "vhr_ctrl_power.svh"
`undef VHR_CTRL
`endif
    initial vddp_down();
    always @(posedge iso_in or negedge iso_in) begin
        if (iso_in !== 1'b0) vddp_down();
        else vddp_up();
    end

    // VDDP's timing in both blocks, ps
    task automatic vddp_timing(input longint t_on, input longint t_off);
        u_psw.t_on = t_on;
        u_psw.t_off = t_off;
        u_psw_ref.t_on = t_on;
        u_psw_ref.t_off = t_off;
    endtask

    bit     compare_on = 1'b0;
    check_t seq_check = ORDERS_SEQUENCE;
    string  case_what = "";

    function automatic string outputs();
        return $sformatf("%s DS %b ISO %b (sequence: %b %b)", outputs_text({RDY, SLP, PARK, LIGHT_N},
                         {E_RDY, E_SLP, E_PARK, E_LIGHT_N}), DS, ISO, E_DS, E_ISO);
    endfunction

    function automatic string inner();
        return $sformatf("controller: rdy %b slp %b park %b light_n %b ds %b (sequence: %b %b %b %b %b)", rdy, slp,
                         park, light_n, ds, e_rdy, e_slp, e_park, e_light_n, e_ds);
    endfunction

    // the outputs compared EARLY before each edge's time, whether or not the clock runs; RDY-SLP and the
    // isolation between as well
    always @(posedge before_rise or posedge before_fall) begin
        if (compare_on) begin
            compare(seq_check, {RDY, SLP, PARK, LIGHT_N}, {E_RDY, E_SLP, E_PARK, E_LIGHT_N}, case_what);
            if ({DS, ISO} === {E_DS, E_ISO} && (ISO !== 1'b0
                || {rdy, slp, park, light_n, ds} === {e_rdy, e_slp, e_park, e_light_n, e_ds}))
                check(DS_SEQUENCE, 1'b1, "");
            else check(DS_SEQUENCE, 1'b0, $sformatf("%s: at %0d ps %s, %s", case_what, $time, outputs(), inner()));
            rdy_slp_sample(RDY_SLP, RDY, SLP, case_what);
            iso_sample(ISO_HOLD, DS, ISO, RDY, SLP, PARK, case_what);
        end
    end
    always @(RDY or SLP) if (compare_on) rdy_slp_change(RDY_SLP, RDY, SLP, case_what);
    always @(DS or ISO or RDY or SLP or PARK) if (compare_on) iso_change(ISO_HOLD, DS, ISO, RDY, SLP, PARK, case_what);

    // DS rises at edge k+2 only: before the rise that sets it, SLP = 1 (risen at k+1), LIGHT_N = 1, SLEEP = 1; before
    // the rise ahead of that, SLP = 0
    logic h_slp1, h_slp2, h_light_n1, h_sleep1, ds_last;
    always @(posedge clk) begin
        h_slp2 = h_slp1;
        h_slp1 = SLP;
        h_light_n1 = LIGHT_N;
        h_sleep1 = sleep;
    end
    always @(posedge DS or negedge DS) begin
        if (compare_on && DS === 1'b1 && ds_last === 1'b0)
            check(DS_ENTRY, h_slp1 === 1'b1 && h_slp2 === 1'b0 && h_light_n1 === 1'b1 && h_sleep1 === 1'b1
                  && clk === 1'b1, $sformatf("%s: DS rose at %0d ps, CLK %b; before that rise SLP %b LIGHT_N %b SLEEP %b, %s %b",
                                             case_what, $time, clk, h_slp1, h_light_n1, h_sleep1,
                                             "before the rise ahead of it SLP", h_slp2));
        ds_last = DS;
    end

    function automatic bit defined_state();
        if ((^{DS, ISO}) === 1'bx) return 1'b0;
        case ({RDY, SLP, PARK, LIGHT_N})
            4'b1001, 4'b0001, 4'b0110, 4'b0111: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    // no unknown on the pins, DS and ISO, nor on the controller's outputs once ISO = 0
    function automatic void deep_defined(input string where);
        check(DEEP_DEFINED, (^{RDY, SLP, PARK, LIGHT_N, DS, ISO}) !== 1'bx && (ISO !== 1'b0
              || (^{rdy, slp, park, light_n, ds}) !== 1'bx), $sformatf("%s, %s: at %0d ps %s, %s", case_what, where,
                                                                       $time, outputs(), inner()));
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

    int n_case = 0;

    task automatic orders_case(input int start, input bit deep0, input int a, input int b, input int c,
                               input int d);
        longint r0, w0, te, t_on, t_off;
        r0 = next_rise();
        // VDDP up 2 to 6 ns after the header turns on, an even number of ps (ISO never falls on a CLK edge); down
        // 1.5 ns after it turns off in every other case
        n_case++;
        t_on = 2000 + 2 * ((n_case * 367) % 2001);
        t_off = n_case % 2 == 1 ? 1500 : 1000000000;
        vddp_timing(t_on, t_off);
        case_what = $sformatf("orders: start %s, DEEP %0d, SLEEP edges at slots %0d %0d, DEEP at %0d, RST_N at %0d, %s",
                              start_name(start), deep0, a, b, c, d, vddp_text(t_on, t_off));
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
        deep_defined("at the end of the window");
        at(te + HALF / 2);
        rst_n = 1'b1;
        sleep = 1'b0;
        at(te + 6 * PERIOD - 2);
        check(ORDERS_WAKE, RDY === 1'b1, $sformatf("%s: 6 cycles after RST_N = 1, SLEEP = 0: %s", case_what,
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

    function automatic string vddp_text(input longint t_on, input longint t_off);
        return $sformatf("VDDP up %0d ps after the header turns on, %s", t_on,
                         pick(t_off < PERIOD, "down 1.5 ns after it turns off", "not down within the case"));
    endfunction

    // sleep entered at the rise k = r0 + 4 PERIOD after a reset released in the cycle of r0
    task automatic enter(input longint r0, input bit deep0, output longint k);
        reset_pulse(r0, 1'b0, deep0, 1'b1);
        k = r0 + 4 * PERIOD;
        at(k - HALF / 2);
        sleep = 1'b1;
    endtask

    // CLK rises since time 0
    int rises = 0;
    always @(posedge clk) rises++;

    // ISO's last fall, and the controller's reset's last rise with the rises counted by then
    longint t_iso_fell = 0, t_rst_rose = 0;
    int     rises_rst = 0;
    always @(posedge ISO or negedge ISO) if (ISO === 1'b0) t_iso_fell = $time;
    always @(posedge c_rst_n or negedge c_rst_n) begin
        if (c_rst_n === 1'b1) begin
            t_rst_rose = $time;
            rises_rst = rises;
        end
    end

    // the controller's reset high within 20 ns
    task automatic reset_risen(output bit risen);
        for (int i = 0; i < 200 && c_rst_n !== 1'b1; i++) #100;
        risen = c_rst_n === 1'b1;
    endtask

    // with SLEEP low and RST_N high from now on and CLK running: the controller's reset rises (ISO falls, or RST_N
    // rises, within 20 ns), RDY rises at the fall after the second rise after it and the access at the third rise
    // is the first; the edges from the release at t_rel to that access are returned
    task automatic expect_wake(input check_t c, input longint t_rel, input int rises_rel, output int edges);
        longint t_from;
        bit risen;
        reset_risen(risen);
        t_from = t_rst_rose;
        edges = -1;
        if (!risen || ISO !== 1'b0) begin
            check(c, 1'b0, $sformatf("%s: the controller's reset still low 20 ns after the release: %s", case_what,
                                     outputs()));
            return;
        end
        wait (rises >= rises_rst + 1);
        check(c, RDY === 1'b0, $sformatf("%s: the first rise after the reset rose at %0d ps: %s", case_what, t_from,
                                         outputs()));
        wait (rises >= rises_rst + 2);
        #(HALF - 2);
        check(c, RDY === 1'b0, $sformatf("%s: RDY before the fall after the second rise after %0d ps: %s", case_what,
                                         t_from, outputs()));
        #4;
        check(c, RDY === 1'b1 && SLP === 1'b0 && PARK === 1'b0, $sformatf(
              "%s: RDY after the fall after the second rise after %0d ps: %s", case_what, t_from, outputs()));
        wait (rises >= rises_rst + 3);
        edges = rises - rises_rel;
        check(c, RDY === 1'b1, $sformatf("%s: RDY at the third rise: %s", case_what, outputs()));
    endtask

    // with SLEEP high: the controller leaves reset into ACTIVE (RDY at the fall after the second rise after its
    // reset rose), sees SLEEP at the third rise k and DS rises at k+2, not before
    task automatic expect_again(input string what);
        longint t_from;
        bit risen;
        reset_risen(risen);
        t_from = t_rst_rose;
        if (!risen) begin
            check(DEEP_AGAIN, 1'b0, $sformatf("%s, %s: the controller's reset still low: %s", case_what, what,
                                              outputs()));
            return;
        end
        wait (rises >= rises_rst + 2);
        #(HALF + 2);
        check(DEEP_AGAIN, RDY === 1'b1 && DS === 1'b0, $sformatf("%s, %s: RDY after the second rise after %0d ps: %s",
                                                                 case_what, what, t_from, outputs()));
        // k, k+1, then 2 ps before k+2 and 2 ps after it
        wait (rises >= rises_rst + 4);
        #(PERIOD - 2);
        check(DEEP_AGAIN, DS === 1'b0 && SLP === 1'b1 && RDY === 1'b0, $sformatf("%s, %s: before k+2: %s", case_what,
                                                                              what, outputs()));
        #4;
        check(DEEP_AGAIN, DS === 1'b1 && ISO === 1'b1 && SLP === 1'b1 && PARK === 1'b1 && LIGHT_N === 1'b1,
              $sformatf("%s, %s: after k+2: %s", case_what, what, outputs()));
    endtask

    int edges_min = 1000, edges_max = 0;

    // deep sleep entered, woken by SLEEP at o ps after a rise
    task automatic deep_wake_case(input longint t_on, input longint t_off, input longint o);
        longint r0, k, t_rel;
        int r_rel, edges;
        r0 = next_rise();
        vddp_timing(t_on, t_off);
        case_what = $sformatf("deep: woken %0d ps after a rise, %s", o, vddp_text(t_on, t_off));
        seq_check = DS_SEQUENCE;
        enter(r0, 1'b1, k);
        at(k + 2 * PERIOD + 2);
        check(DEEP_WAKE, DS === 1'b1 && ISO === 1'b1 && RDY === 1'b0 && SLP === 1'b1 && PARK === 1'b1,
              $sformatf("%s: after k+2: %s", case_what, outputs()));
        t_rel = k + 6 * PERIOD + o;
        at(t_rel);
        r_rel = rises;
        sleep = 1'b0;
        expect_wake(DEEP_WAKE, t_rel, r_rel, edges);
        check(DEEP_WAKE, t_iso_fell > t_rel && t_iso_fell <= t_rel + t_on + T_GATE,
              $sformatf("%s: ISO fell %0d ps after the release", case_what, t_iso_fell - t_rel));
        if (edges >= 0) begin
            if (edges < edges_min) edges_min = edges;
            if (edges > edges_max) edges_max = edges;
        end
        at($time + PERIOD);
        deep_defined("after the wake");
    endtask

    // a 1 ns RST_N pulse: with SLEEP high, o ps after a rise in deep sleep; with SLEEP low, d ps after the release
    // (negative: begun before it)
    task automatic rst_pulse_case(input bit sleep_high, input longint t_on, input longint t_off, input longint o,
                                  input longint d);
        longint r0, k, t_rel;
        int r_rel, edges;
        r0 = next_rise();
        vddp_timing(t_on, t_off);
        case_what = $sformatf("deep: 1 ns RST_N pulse, SLEEP %s, %0d ps after a rise%s, %s", pick(sleep_high, "high",
                              "low"), o, sleep_high ? "" : $sformatf(", %0d ps after the release", d),
                              vddp_text(t_on, t_off));
        seq_check = DS_SEQUENCE;
        enter(r0, 1'b1, k);
        t_rel = k + 6 * PERIOD + o;
        if (sleep_high) begin
            at(t_rel);
            rst_n = 1'b0;
            #1000;
            rst_n = 1'b1;
            expect_again("after the pulse");
        end else begin
            if (d < 0) begin
                at(t_rel + d);
                rst_n = 1'b0;
                at(t_rel);
                r_rel = rises;
                sleep = 1'b0;
                at(t_rel + d + 1000);
                rst_n = 1'b1;
            end else begin
                at(t_rel);
                r_rel = rises;
                sleep = 1'b0;
                at(t_rel + d);
                rst_n = 1'b0;
                #1000;
                rst_n = 1'b1;
            end
            expect_wake(DEEP_WAKE, t_rel, r_rel, edges);
        end
        at($time + PERIOD);
        deep_defined("after the pulse");
    endtask

    // SLEEP low o ps after a rise in deep sleep and high again g ps later, before ISO falls
    task automatic again_case(input longint t_on, input longint t_off, input longint o, input longint g);
        longint r0, k, t_rel;
        r0 = next_rise();
        vddp_timing(t_on, t_off);
        case_what = $sformatf("deep: SLEEP low %0d ps after a rise, high again %0d ps later, %s", o, g,
                              vddp_text(t_on, t_off));
        seq_check = DS_SEQUENCE;
        enter(r0, 1'b1, k);
        t_rel = k + 6 * PERIOD + o;
        at(t_rel);
        sleep = 1'b0;
        at(t_rel + g);
        check(DEEP_AGAIN, ISO === 1'b1 && DS === 1'b0, $sformatf("%s: SLEEP raised with ISO %b DS %b", case_what, ISO,
                                                                 DS));
        sleep = 1'b1;
        expect_again("SLEEP raised before ISO fell");
        at($time + PERIOD);
        deep_defined("after the entry");
    endtask

    // the deep-sleep walk: ISO's fall placed at each reset offset about a rise, for VDDP up 2 to 6 ns after the
    // header (down by then) and for VDDP that never went down
    task automatic deep_walk();
        longint ons [5];
        ons = '{2000, 3000, 4000, 5000, 6000};
        for (int v = 0; v < 5; v++)
            for (int i = 0; i < N_OFFSETS; i++) begin
                // ISO falls t_on + T_GATE after the release when VDDP went down, T_GATE after it otherwise
                deep_wake_case(ons[v], 1500, ((offset(i) - ons[v] - T_GATE) % PERIOD + PERIOD) % PERIOD);
                if (v == 0) deep_wake_case(ons[v], 1000000000, ((offset(i) - T_GATE) % PERIOD + PERIOD) % PERIOD);
            end
        $display("deep wake: the first access at edge %0d to %0d after the release of SLEEP", edges_min, edges_max);
        for (int v = 0; v < 5; v += 2)
            for (int i = 0; i < N_OFFSETS; i += 2) begin
                rst_pulse_case(1'b1, ons[v], 1500, offset(i) < 0 ? offset(i) + PERIOD : offset(i), 0);
                rst_pulse_case(1'b1, ons[v], 1000000000, offset(i) < 0 ? offset(i) + PERIOD : offset(i), 0);
                rst_pulse_case(1'b0, ons[v], 1500, HALF / 2, offset(i) - HALF / 2);
                rst_pulse_case(1'b0, ons[v], 1500, HALF / 2, ons[v] + T_GATE + offset(i));
            end
        for (int v = 0; v < 5; v++) begin
            again_case(ons[v], 1500, HALF / 2, 500);
            again_case(ons[v], 1500, HALF / 2, ons[v] - 100);
            again_case(ons[v], 1500, PERIOD - 700, ons[v] / 2);
            again_case(ons[v], 1000000000, HALF / 2, T_GATE - 100);
        end
    endtask

    // CLK stopped high or low right after edge k+1 in light sleep, k+2 in deep
    task automatic sr1_case(input bit deep0, input bit high);
        longint r0, k, e;
        int r_rel, edges;
        r0 = next_rise();
        vddp_timing(4000, 1500);
        case_what = $sformatf("sr1: DEEP %0d, CLK stopped %s", deep0, pick(high, "high", "low"));
        seq_check = SR1_STOPPED;
        enter(r0, deep0, k);
        e = k + (deep0 ? 2 : 1) * PERIOD;
        at(e + (high ? 1 : HALF + 1));
        clk_run = 1'b0;
        for (int i = 1; i <= 10; i++) begin
            at(e + i * 100000);
            check(SR1_STOPPED, clk === high && SLP === 1'b1 && PARK === 1'b1 && RDY === 1'b0 && LIGHT_N === deep0
                  && DS === deep0 && ISO === deep0, $sformatf("%s: CLK stopped for %0d ns: CLK %b %s", case_what,
                                                              i * 100, clk, outputs()));
        end
        if (deep0) begin
            // woken with CLK stopped: VDDP back, the controller in reset until CLK runs
            sleep = 1'b0;
            at($time + 100000);
            check(SR1_STOPPED, {RDY, SLP, PARK, LIGHT_N} === IN_RESET && DS === 1'b0 && ISO === 1'b0,
                  $sformatf("%s: woken with CLK stopped: %s", case_what, outputs()));
            r_rel = rises;
            at(next_rise() - HALF / 2);
            clk_run = 1'b1;
            expect_wake(SR1_STOPPED, $time, r_rel, edges);
        end else begin
            clk_run = 1'b1;
            at(next_rise() + HALF / 2);
            sleep = 1'b0;
            at($time + 4 * PERIOD);
            check(SR1_STOPPED, RDY === 1'b1 && SLP === 1'b0, $sformatf("%s: 4 cycles after the wake: %s", case_what,
                                                                        outputs()));
        end
        deep_defined("after the wake");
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
        check(RESET_RELEASE, {RDY, SLP, PARK, LIGHT_N} === IN_RESET, $sformatf("%s: in reset %s", case_what,
                                                                              outputs()));
        r = r0 + 7 * PERIOD;
        at(r + o);
        rst_n = 1'b1;
        // the first rise that sees RST_N high, the second, and the fall after it
        ra = o < 0 ? r : r + PERIOD;
        rb = ra + PERIOD;
        f  = rb + HALF;
        at(f - 2);
        check(RESET_RELEASE, RDY === 1'b0, $sformatf("%s: RDY before the fall at %0d ps: %s", case_what, f,
                                                      outputs()));
        at(f + 2);
        check(RESET_RELEASE, RDY === 1'b1, $sformatf("%s: RDY after the fall at %0d ps: %s", case_what, f,
                                                      outputs()));
        if (sleep0) begin
            // SLEEP seen at rb + PERIOD: asleep from the rise after it
            at(rb + 2 * PERIOD + 2);
            check(RESET_RELEASE, SLP === 1'b1 && RDY === 1'b0, $sformatf("%s: entry: %s", case_what, outputs()));
        end else begin
            at(rb + 3 * PERIOD - 2);
            check(RESET_RELEASE, RDY === 1'b1 && SLP === 1'b0, $sformatf("%s: active: %s", case_what, outputs()));
        end
    endtask

    task automatic release_phases();
        for (int asleep = 0; asleep < 2; asleep++)
            for (int sleep0 = 0; sleep0 < 2; sleep0++)
                for (int deep0 = 0; deep0 < 2; deep0++)
                    for (int i = 0; i < N_OFFSETS; i++)
                        release_case(asleep[0], sleep0[0], deep0[0], offset(i));
    endtask

    initial require(ORDERS_SEQUENCE, ORDERS_DEFINED, ORDERS_WAKE, SR1_STOPPED, RDY_SLP, RESET_RELEASE, RESET_SEQUENCE,
                    DS_SEQUENCE);
    initial require(ISO_HOLD, DS_ENTRY, DEEP_DEFINED, DEEP_WAKE, DEEP_AGAIN);

    initial begin
        // the inputs unknown for the first ps
        {rst_n, sleep, deep} = 'x;
        #1;
        {rst_n, sleep, deep} = '0;
        compare_on = 1'b1;
        for (int deep0 = 0; deep0 < 2; deep0++) begin
            sr1_case(deep0[0], 1'b1);
            sr1_case(deep0[0], 1'b0);
        end
        deep_walk();
        release_phases();
        orders();
        done = 1'b1;
    end

endmodule
