// vhr_macro_seq: the macro's model (with the controller inside) driven through its pins.
// Every access is judged from the model's own wordlines (rwl, wwl) and array (mem):
//   latched at a rise that finds RDY = 0 (dead_access): no wordline, memory and Q unchanged;
//   latched at a rise that finds RDY = 1 (live_access): the addressed wordline alone, a write stores D there only,
//   a read gives the bench's copy of the word on Q before CLK fall; no access: nothing moves.
// Sleep and wake, light and deep: all 16 words written, the last at the edge that sees SLEEP; accesses through the
// entry and the sleep (CLK also stopped low for 1 us, DEEP turned over); a read at every edge from the one that
// sees SLEEP low: the first read must be at edge m+1 (light) or m+2 (deep) and give the stored word, the access
// one edge earlier (a read, or a write of other data) fires nothing; then all 16 words read back. Through a deep
// sleep Q is low (the always-on block's clamp), and the controller's flops are unknown while VDDP is down.
`timescale 1ps/1ps

module vhr_macro_seq (
    output bit done
);
    import vhr_tb_pkg::*;

    logic        clk, before_rise, before_fall;
    logic        rst_n, sleep, deep, re, we, rdy;
    logic [3:0]  a;
    logic [15:0] d, q;
    bit          clk_run = 1'b1;

    // the model's always-on block: VDDP up 4 ns after the header turns on, down 100 ns after it turns off
    localparam real T_VDDP_OK_NS = 4.0, T_VDDP_OFF_NS = 100.0, T_AON_NS = 0.3;

    vhr_tb_clock u_clock (.run(clk_run), .done(done), .clk(clk), .before_rise(before_rise),
                          .before_fall(before_fall));
    vhr_sram_model #(.T_VDDP_OK_NS(T_VDDP_OK_NS), .T_VDDP_OFF_NS(T_VDDP_OFF_NS), .T_AON_NS(T_AON_NS))
        u_mem (.CLK(clk), .RST_N(rst_n), .SLEEP(sleep), .DEEP(deep), .A(a), .RE(re), .WE(we), .D(d), .Q(q),
               .RDY(rdy));

    // the sequence in an always-on block of its own
    logic e_rdy, e_slp, e_park, e_light_n, e_ds, e_rst_n;
    logic e_DS, e_ISO, e_iso_in, e_header_on, e_vddp_ok, e_RDY, e_SLP, e_PARK, e_LIGHT_N;
    vhr_ctrl_ref u_ref (.clk(clk), .rst_n(e_rst_n), .sleep(sleep), .deep(deep), .rdy(e_rdy), .slp(e_slp),
                        .park(e_park), .light_n(e_light_n), .ds(e_ds));
    vhr_aon_model #(.T_GATE(longint'(T_AON_NS * 1000.0))) u_aon_ref (.SLEEP(sleep), .RST_N(rst_n), .DS_SET(e_ds),
        .VDDP_OK(e_vddp_ok), .rdy(e_rdy), .slp(e_slp), .park(e_park), .light_n(e_light_n), .DS(e_DS), .ISO(e_ISO),
        .iso_in(e_iso_in), .header_on(e_header_on), .rst_n(e_rst_n), .SLP(e_SLP), .PARK(e_PARK),
        .LIGHT_N(e_LIGHT_N), .RDY(e_RDY));
    vhr_psw_model u_psw_ref (.header_on(e_header_on), .vddp_ok(e_vddp_ok));
    initial begin
        u_psw_ref.t_on = longint'(T_VDDP_OK_NS * 1000.0);
        u_psw_ref.t_off = longint'(T_VDDP_OFF_NS * 1000.0);
    end

    // VDDP down: the model's controller unknown
`define VHR_CTRL u_mem.u_ctrl
`include "vhr_ctrl_power.svh"
`undef VHR_CTRL
    initial vddp_down();
    always @(posedge u_mem.iso_in or negedge u_mem.iso_in) begin
        if (u_mem.iso_in !== 1'b0) vddp_down();
        else vddp_up();
    end

    bit    compare_on = 1'b0;
    string case_what = "";

    // ---- access monitor ----

    logic [15:0] shadow [16];   // the bench's own copy of the words written
    logic [15:0] rwl_seen, wwl_seen;
    bit          latched, rose;
    longint      l_t;
    logic        l_rdy, l_re, l_we;
    logic [3:0]  l_a;
    logic [15:0] l_d, l_q, q_fall;
    logic [15:0] l_mem [16];

    // what each rise's access did, for the sequence to look back on (by rise number modulo 64)
    longint      r_t     [64];
    logic        r_rdy   [64];
    logic [15:0] r_rwl   [64];
    logic [15:0] r_wwl   [64];
    logic [15:0] r_q     [64];
    bit          r_still [64];  // memory and Q unchanged

    always @(u_mem.rwl or u_mem.wwl) begin
        rwl_seen = rwl_seen | u_mem.rwl;
        wwl_seen = wwl_seen | u_mem.wwl;
    end

    // ISO high during the access: Q may be clamped low
    bit iso_seen;
    always @(posedge u_mem.iso or negedge u_mem.iso) if (u_mem.iso !== 1'b0) iso_seen = 1'b1;

    always @(posedge clk) rose = 1'b1;

    function automatic string access_text();
        return $sformatf("%s: access at the rise of %0d ps (RDY %b RE %b WE %b A %0d D %h)", case_what, l_t, l_rdy,
                         l_re, l_we, l_a, l_d);
    endfunction

    // the access latched at the last rise, judged just before the next
    function automatic void judge();
        bit          mem_still, others_still, q_still;
        logic [15:0] one;
        int          slot;
        string       moved;
        mem_still = 1'b1;
        others_still = 1'b1;
        for (int i = 0; i < 16; i++) begin
            if (u_mem.mem[i] !== l_mem[i]) begin
                mem_still = 1'b0;
                if (i != int'(l_a)) others_still = 1'b0;
            end
        end
        one = 16'b1 << l_a;
        slot = int'((l_t / PERIOD) % 64);
        r_t[slot]     = l_t;
        r_rdy[slot]   = l_rdy;
        r_rwl[slot]   = rwl_seen;
        r_wwl[slot]   = wwl_seen;
        r_q[slot]     = q_fall;
        q_still = q === l_q || (iso_seen && q === 16'h0);
        r_still[slot] = mem_still && q_still;
        moved = $sformatf("RWL %h WWL %h, memory %s, Q %h before the fall, %h after", rwl_seen, wwl_seen,
                          pick(mem_still, "unchanged", pick(others_still, "changed at A", "changed elsewhere")),
                          q_fall, q);
        if (l_rdy !== 1'b1) begin
            if (l_re !== 1'b0 || l_we !== 1'b0)
                check(DEAD_ACCESS, rwl_seen === 16'h0 && wwl_seen === 16'h0 && mem_still && q_still,
                      $sformatf("%s: %s (Q was %h)", access_text(), moved, l_q));
        end else if (l_we === 1'b1) begin
            check(LIVE_ACCESS, wwl_seen === one && rwl_seen === 16'h0 && u_mem.mem[l_a] === l_d && others_still
                  && q === l_q, $sformatf("%s: write: %s, word %h (Q was %h)", access_text(), moved,
                                          u_mem.mem[l_a], l_q));
            shadow[l_a] = l_d;
        end else if (l_re === 1'b1) begin
            check(LIVE_ACCESS, rwl_seen === one && wwl_seen === 16'h0 && mem_still && q_fall === shadow[l_a]
                  && q === q_fall, $sformatf("%s: read: %s (word %h)", access_text(), moved, shadow[l_a]));
        end else begin
            check(LIVE_ACCESS, rwl_seen === 16'h0 && wwl_seen === 16'h0 && mem_still && q === l_q,
                  $sformatf("%s: no access: %s (Q was %h)", access_text(), moved, l_q));
        end
    endfunction

    // EARLY before each edge's time, whether or not the clock runs, the outputs are compared with the sequence;
    // before each rise the last access is judged and the next one's inputs, RDY, memory and Q are taken; before
    // each fall, Q. RDY-SLP between the samples as well.
    always @(posedge before_rise or posedge before_fall) begin
        if (compare_on) begin
            compare(MACRO_SEQUENCE, {rdy, u_mem.slp, u_mem.park, u_mem.light_n}, {e_RDY, e_SLP, e_PARK, e_LIGHT_N},
                    {"macro, ", case_what});
            check(MACRO_SEQUENCE, {u_mem.ds, u_mem.iso} === {e_DS, e_ISO}, $sformatf(
                  "macro, %s: at %0d ps DS %b ISO %b (sequence: %b %b)", case_what, $time, u_mem.ds, u_mem.iso, e_DS,
                  e_ISO));
            rdy_slp_sample(RDY_SLP, rdy, u_mem.slp, {"macro, ", case_what});
            iso_sample(ISO_HOLD, u_mem.ds, u_mem.iso, rdy, u_mem.slp, u_mem.park, {"macro, ", case_what});
        end
        if (before_rise) begin
            if (latched && rose) begin
                judge();
                latched = 1'b0;
            end
            if (clk_run && compare_on) begin
                latched = 1'b1;
                rose = 1'b0;
                l_t = $time + EARLY;
                l_rdy = rdy;
                l_re = re;
                l_we = we;
                l_a = a;
                l_d = d;
                l_q = q;
                for (int i = 0; i < 16; i++) l_mem[i] = u_mem.mem[i];
                rwl_seen = 16'h0;
                wwl_seen = 16'h0;
                iso_seen = u_mem.iso !== 1'b0;
            end
        end else begin
            q_fall = q;
        end
    end
    always @(rdy or u_mem.slp) rdy_slp_change(RDY_SLP, rdy, u_mem.slp, {"macro, ", case_what});

    // ---- sequence ----

    longint r;                  // the rise that latches the inputs set next
    logic   sleep_next = 1'b0;  // SLEEP for that rise

    // inputs for the rise r, set SETTLE after the rise before it
    task automatic access(input bit re_v, input bit we_v, input int a_v, input logic [15:0] d_v);
        at(r - PERIOD + SETTLE);
        sleep = sleep_next;
        re = re_v;
        we = we_v;
        a = a_v[3:0];
        d = d_v;
        r += PERIOD;
    endtask

    task automatic idle();
        access(1'b0, 1'b0, 0, 16'h0);
    endtask

    // the record of the rise at time t, once it has been judged (at the rise after it)
    function automatic int rec(input longint t);
        int slot;
        slot = int'((t / PERIOD) % 64);
        if (r_t[slot] != t) return -1;
        return slot;
    endfunction

    // a fixed sequence of words, the same in every simulator
    logic [31:0] lfsr = 32'h1d87_2b41;
    function automatic logic [15:0] word();
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        return lfsr[15:0] ^ lfsr[31:16];
    endfunction

    // x: the word read last before sleep; y = ~word x, the first read after wake; early_write: the access one edge
    // before the first read writes ~word y to y
    task automatic sleep_wake(input bit deep0, input int x, input int y, input bit early_write);
        logic [15:0] p [16];
        longint m, first, early;
        int z, s;
        logic [15:0] q_held;
        case_what = $sformatf("%s sleep, first read of word %0d, %s one edge before", pick(deep0, "deep", "light"), y,
                              pick(early_write, "a write", "a read"));
        for (int i = 0; i < 16; i++) p[i] = word();
        p[y] = ~p[x];
        z = (y + 5) % 16;
        deep = deep0;
        for (int i = 0; i < 16; i++) if (i != z) access(1'b0, 1'b1, i, p[i]);
        access(1'b1, 1'b0, x, 16'h0);
        // the last write shares its edge with SLEEP's rise
        sleep_next = 1'b1;
        access(1'b0, 1'b1, z, p[z]);
        // through the entry and the sleep: writes of other data and reads
        access(1'b0, 1'b1, x, ~p[x]);
        access(1'b1, 1'b0, y, 16'h0);
        access(1'b1, 1'b1, z, ~p[z]);
        // CLK stopped low for 1 us, DEEP turned over meanwhile
        at(r - HALF / 2);
        clk_run = 1'b0;
        deep = ~deep0;
        at($time + 1000000);
        q_held = q;
        r = ($time / PERIOD + 1) * PERIOD;
        at(r - HALF / 2);
        clk_run = 1'b1;
        access(1'b0, 1'b1, y, ~p[y]);
        access(1'b1, 1'b0, x, 16'h0);
        // SLEEP low seen at m; a read at every edge from m on
        m = r;
        sleep_next = 1'b0;
        access(1'b1, 1'b0, y, 16'h0);
        if (deep0) access(1'b1, 1'b0, y, 16'h0);
        first = r;
        early = r - PERIOD;
        if (early_write) begin
            // the access one edge before the first read becomes a write of other data
            at(early - PERIOD + SETTLE + 1);
            re = 1'b0;
            we = 1'b1;
            d = ~p[y];
        end
        for (int i = 0; i < 16; i++) access(1'b1, 1'b0, (y + i) % 16, 16'h0);
        idle();
        idle();
        at(r - PERIOD);
        // Q low through a deep sleep, held through a light one
        check(ROUND_TRIP, q_held === (deep0 ? 16'h0 : p[x]), $sformatf("%s: Q %h through the sleep, word %0d is %h",
                                                                      case_what, q_held, x, p[x]));
        // expected edges of the first read and the one before
        s = rec(first);
        check(FIRST_READ, s >= 0 && r_rdy[s] === 1'b1
              && r_rwl[s] === (16'b1 << y) && r_q[s] === p[y],
              $sformatf("%s: SLEEP low seen at %0d ps, the read at %0d ps: RDY %b RWL %h Q %h (word %h)", case_what,
                        m, first, s >= 0 ? r_rdy[s] : 1'bx, s >= 0 ? r_rwl[s] : 16'hx,
                        s >= 0 ? r_q[s] : 16'hx, p[y]));
        for (longint t = m; t < m + (deep0 ? 2 : 1) * PERIOD; t += PERIOD) begin
            s = rec(t);
            check(t == m + (deep0 ? 1 : 0) * PERIOD ? WAKE_EARLY : DEAD_ACCESS,
                  s >= 0 && r_rdy[s] === 1'b0 && r_rwl[s] === 16'h0 && r_wwl[s] === 16'h0 && r_still[s],
                  $sformatf("%s: SLEEP low seen at %0d ps, the access at %0d ps: RDY %b RWL %h WWL %h %s", case_what,
                            m, t, s >= 0 ? r_rdy[s] : 1'bx, s >= 0 ? r_rwl[s] : 16'hx, s >= 0 ? r_wwl[s] : 16'hx,
                            pick(s >= 0 && r_still[s], "", "memory or Q changed")));
        end
        for (int i = 0; i < 16; i++) begin
            s = rec(first + i * PERIOD);
            check(ROUND_TRIP, s >= 0 && r_q[s] === p[(y + i) % 16],
                  $sformatf("%s: word %0d read back %h, written %h", case_what, (y + i) % 16, s >= 0 ? r_q[s] : 16'hx,
                            p[(y + i) % 16]));
        end
    endtask

    initial require(MACRO_SEQUENCE, DEAD_ACCESS, LIVE_ACCESS, FIRST_READ, WAKE_EARLY, ROUND_TRIP, RDY_SLP);

    initial begin
        // the inputs unknown for the first ps
        {rst_n, sleep, deep, re, we, a, d} = 'x;
        #1;
        {rst_n, sleep, deep, re, we, a, d} = '0;
        compare_on = 1'b1;
        case_what = "reset";
        // released between the first and second rise; accesses at the rises before RDY rises fire nothing
        at(PERIOD + HALF + HALF / 2);
        rst_n = 1'b1;
        r = 2 * PERIOD;
        access(1'b0, 1'b1, 3, 16'h1234);
        access(1'b1, 1'b0, 3, 16'h0);
        for (int i = 0; i < 16; i++) access(1'b0, 1'b1, i, word());
        for (int i = 0; i < 16; i++) access(1'b1, 1'b0, 15 - i, 16'h0);
        sleep_wake(1'b1, 2, 9, 1'b0);
        sleep_wake(1'b0, 9, 2, 1'b0);
        sleep_wake(1'b1, 4, 7, 1'b1);
        sleep_wake(1'b0, 7, 4, 1'b1);
        idle();
        idle();
        at(r);
        done = 1'b1;
    end

endmodule
