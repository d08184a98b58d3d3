// vhr_tb_pkg: the named checks of the controller's benches and what the benches share. Each evaluation of a check
// is counted; a failed one prints "FAIL <check>: <what>" (the first few of each check, the rest counted only), and
// report() ends the log with "failures = N". A check that a bench requires but never evaluated counts as one
// failure. Shared: the clock's timing (the clock itself is vhr_tb_clock), waiting until a time, the reset release
// offsets, the comparison of the controller's outputs with its sequence, the RDY-SLP interlock check and the
// deep-sleep isolation check.
`timescale 1ps/1ps

package vhr_tb_pkg;

    typedef enum int {
        ORDERS_SEQUENCE,    // every order of SLEEP, DEEP and RST_N edges: outputs follow the sequence
        ORDERS_DEFINED,     // ... and end in a defined state of the sequence
        ORDERS_WAKE,        // ... from which RST_N = 1, SLEEP = 0 gives RDY = 1
        SR1_STOPPED,        // CLK stopped after edge k+1 (light) or k+2 (deep), high or low: asleep, DS = DEEP
        RDY_SLP,            // RDY = 1 never while SLP = 1
        RESET_RELEASE,      // RDY = 1 at the first fall after the synchronised release, for each release phase
        RESET_SEQUENCE,     // outputs follow the sequence around each release phase
        MACRO_SEQUENCE,     // the macro's RDY, SLP, PARK, LIGHT_N follow the sequence
        DEAD_ACCESS,        // an access latched while RDY = 0 fires no wordline, changes neither memory nor Q
        LIVE_ACCESS,        // an access latched while RDY = 1 fires its wordline and does its read or write
        FIRST_READ,         // the first read after wake is at edge m+1 (light) or m+2 (deep), the stored word
        WAKE_EARLY,         // the access one edge before the first read after wake fires nothing
        ROUND_TRIP,         // words written before sleep read back after wake
        RESET_VALUES,       // during reset: RDY = 0, SLP = 0, LIGHT_N = 1, PARK = 0
        RESET_READ,         // the first read after each reset release returns the written word
        GATE_FLOPS,         // the gate netlist has state flops to hold back, each with a reset pin
        GATE_SEQUENCE,      // gate level: outputs follow the sequence
        GATE_RDY_SLP,       // gate level, one flop's reset release an edge late: RDY = 1 never while SLP = 1
        GATE_LATE_SLEEP,    // ... SLEEP = 1 still puts it to sleep (SLP = 1)
        GATE_LATE_WAKE,     // ... SLEEP = 0 still wakes it (RDY = 1)
        DS_SEQUENCE,        // DS and ISO follow the sequence; so do the controller's outputs, ds among them, while ISO = 0
        ISO_HOLD,           // RDY = 0 while ISO = 1; SLP = 1 and PARK = 1 while DS = 1
        DS_ENTRY,           // DS rises only at edge k+2 of a deep entry: SLP rose at k+1, LIGHT_N = 1, SLEEP = 1
        DEEP_DEFINED,       // after each deep-sleep sequence no unknown on the pins, DS, ISO, nor (ISO = 0) the controller
        DEEP_WAKE,          // RDY rises at the fall after the second rise after ISO falls; the first access at the third
        DEEP_AGAIN,         // RST_N pulsed with SLEEP high, or SLEEP raised before ISO falls: deep again at k+2
        N_CHECKS
    } check_t;

    localparam int SHOWN = 10;  // failures printed per check

    localparam longint PERIOD = 10000;  // ps, CLK at 100 MHz
    localparam longint HALF = PERIOD / 2;
    localparam longint EARLY = 4;       // ps, outputs sampled this long before each CLK edge
    localparam longint SETTLE = 500;    // ps after a rise: the inputs move to the next access

    // {RDY, SLP, PARK, LIGHT_N} during reset
    localparam logic [3:0] IN_RESET = 4'b0001;

    int  evaluated [N_CHECKS];
    int  failed    [N_CHECKS];
    bit  required  [N_CHECKS];

    function automatic string check_name(check_t c);
        case (c)
            ORDERS_SEQUENCE: return "orders_sequence";
            ORDERS_DEFINED:  return "orders_defined";
            ORDERS_WAKE:     return "orders_wake";
            SR1_STOPPED:     return "sr1_stopped";
            RDY_SLP:         return "rdy_slp";
            RESET_RELEASE:   return "reset_release";
            RESET_SEQUENCE:  return "reset_sequence";
            MACRO_SEQUENCE:  return "macro_sequence";
            DEAD_ACCESS:     return "dead_access";
            LIVE_ACCESS:     return "live_access";
            FIRST_READ:      return "first_read";
            WAKE_EARLY:      return "wake_early";
            ROUND_TRIP:      return "round_trip";
            RESET_VALUES:    return "reset_values";
            RESET_READ:      return "reset_read";
            GATE_FLOPS:      return "gate_flops";
            GATE_SEQUENCE:   return "gate_sequence";
            GATE_RDY_SLP:    return "gate_rdy_slp";
            GATE_LATE_SLEEP: return "gate_late_sleep";
            GATE_LATE_WAKE:  return "gate_late_wake";
            DS_SEQUENCE:     return "ds_sequence";
            ISO_HOLD:        return "iso_hold";
            DS_ENTRY:        return "ds_entry";
            DEEP_DEFINED:    return "deep_defined";
            DEEP_WAKE:       return "deep_wake";
            DEEP_AGAIN:      return "deep_again";
            default:         return "unknown_check";
        endcase
    endfunction

    // one of two texts (a conditional between string literals would pad the shorter one)
    function automatic string pick(bit c, string if_true, string if_false);
        if (c) return if_true;
        return if_false;
    endfunction

    // the checks that a bench must evaluate, up to eight (N_CHECKS: none)
    function automatic void require(input check_t c0, input check_t c1 = N_CHECKS, input check_t c2 = N_CHECKS,
                                    input check_t c3 = N_CHECKS, input check_t c4 = N_CHECKS,
                                    input check_t c5 = N_CHECKS, input check_t c6 = N_CHECKS,
                                    input check_t c7 = N_CHECKS);
        check_t c [8];
        c = '{c0, c1, c2, c3, c4, c5, c6, c7};
        for (int i = 0; i < 8; i++) if (c[i] != N_CHECKS) required[c[i]] = 1'b1;
    endfunction

    function automatic void check(check_t c, bit ok, string what);
        evaluated[c]++;
        if (!ok) begin
            failed[c]++;
            if (failed[c] <= SHOWN) $display("FAIL %s: %s", check_name(c), what);
            if (failed[c] == SHOWN + 1) $display("FAIL %s: further failures of this check counted, not printed",
                                                 check_name(c));
        end
    endfunction

    // wait until the time t, if it is still ahead
    task automatic at(input longint t);
        // verilator lint_off ZERODLY
        if (t > $time) #(t - $time);
        // verilator lint_on ZERODLY
    endtask

    // the CLK rise after the next one
    function automatic longint next_rise();
        return ($time / PERIOD + 2) * PERIOD;
    endfunction

    // reset release offset i, in ps after a CLK rise (negative: before it): within 1 to 3 ps of each edge, and
    // between them
    localparam int N_OFFSETS = 15;
    function automatic longint offset(input int i);
        case (i)
            0: return -3;
            1: return -2;
            2: return -1;
            3: return 1;
            4: return 2;
            5: return 3;
            6: return HALF / 4;
            7: return HALF / 2;
            8: return HALF - 3;
            9: return HALF - 1;
            10: return HALF + 1;
            11: return HALF + 3;
            12: return HALF + HALF / 2;
            13: return PERIOD - HALF / 4;
            default: return PERIOD - 10;
        endcase
    endfunction

    // the outputs {RDY, SLP, PARK, LIGHT_N} and the sequence's
    function automatic string outputs_text(input logic [3:0] outs, input logic [3:0] expected);
        return $sformatf("RDY %b SLP %b PARK %b LIGHT_N %b (sequence: %b %b %b %b)", outs[3], outs[2], outs[1],
                         outs[0], expected[3], expected[2], expected[1], expected[0]);
    endfunction

    // the outputs {RDY, SLP, PARK, LIGHT_N} against the sequence's, now (the text written only for a failure, these
    // two being evaluated at every sample)
    function automatic void compare(input check_t c, input logic [3:0] outs, input logic [3:0] expected,
                                    input string what);
        if (outs === expected) check(c, 1'b1, "");
        else check(c, 1'b0, $sformatf("%s: at %0d ps %s", what, $time, outputs_text(outs, expected)));
    endfunction

    // RDY = 1 never while SLP = 1: sampled (every call evaluates the check) ...
    function automatic void rdy_slp_sample(input check_t c, input logic rdy, input logic slp, input string what);
        if (!(rdy === 1'b1 && slp === 1'b1)) check(c, 1'b1, "");
        else check(c, 1'b0, $sformatf("%s: at %0d ps", what, $time));
    endfunction

    // ... and on any change of RDY or SLP between the samples (only a failure is counted)
    function automatic void rdy_slp_change(input check_t c, input logic rdy, input logic slp, input string what);
        if (rdy === 1'b1 && slp === 1'b1) check(c, 1'b0, $sformatf("%s: RDY and SLP both 1 at %0d ps", what, $time));
    endfunction

    // RDY = 0 while ISO = 1, SLP = PARK = 1 while DS = 1: sampled (every call evaluates the check) ...
    function automatic bit isolated(input logic ds, input logic iso, input logic rdy, input logic slp,
                                    input logic park);
        return !(iso !== 1'b0 && rdy !== 1'b0) && !(ds !== 1'b0 && (slp !== 1'b1 || park !== 1'b1));
    endfunction

    function automatic void iso_sample(input check_t c, input logic ds, input logic iso, input logic rdy,
                                       input logic slp, input logic park, input string what);
        if (isolated(ds, iso, rdy, slp, park)) check(c, 1'b1, "");
        else check(c, 1'b0, $sformatf("%s: at %0d ps DS %b ISO %b RDY %b SLP %b PARK %b", what, $time, ds, iso, rdy,
                                      slp, park));
    endfunction

    // ... and on any change between the samples (only a failure is counted)
    function automatic void iso_change(input check_t c, input logic ds, input logic iso, input logic rdy,
                                       input logic slp, input logic park, input string what);
        if (!isolated(ds, iso, rdy, slp, park))
            check(c, 1'b0, $sformatf("%s: on a change at %0d ps DS %b ISO %b RDY %b SLP %b PARK %b", what, $time, ds,
                                     iso, rdy, slp, park));
    endfunction

    // one line per check, then the total
    function automatic void report();
        int total;
        total = 0;
        for (int i = 0; i < N_CHECKS; i++) begin
            if (required[i] && evaluated[i] == 0) begin
                failed[i] = 1;
                $display("FAIL %s: never evaluated", check_name(check_t'(i)));
            end
            if (required[i] || evaluated[i] > 0)
                $display("check %s: %0d evaluated, %0d failed", check_name(check_t'(i)), evaluated[i], failed[i]);
            total += failed[i];
        end
        $display("failures = %0d", total);
    endfunction

endpackage
