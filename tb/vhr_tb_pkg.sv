// vhr_tb_pkg: the named checks of the controller's benches. Each evaluation of a check is counted; a failed one
// prints "FAIL <check>: <what>" (the first few of each check, the rest counted only), and report() ends the log
// with "failures = N". A check that a bench requires but never evaluated counts as one failure.
`timescale 1ps/1ps

package vhr_tb_pkg;

    typedef enum int {
        ORDERS_SEQUENCE,    // every order of SLEEP, DEEP and RST_N edges: outputs follow the sequence
        ORDERS_DEFINED,     // ... and end in a defined state of the sequence
        ORDERS_WAKE,        // ... from which RST_N = 1, SLEEP = 0 gives RDY = 1
        SR1_STOPPED,        // CLK stopped right after the edge that follows RDY's fall: SLP = 1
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
        N_CHECKS
    } check_t;

    localparam int SHOWN = 10;  // failures printed per check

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
            default:         return "unknown_check";
        endcase
    endfunction

    // one of two texts (a conditional between string literals would pad the shorter one)
    function automatic string pick(bit c, string if_true, string if_false);
        if (c) return if_true;
        return if_false;
    endfunction

    function automatic void require(check_t c);
        required[c] = 1'b1;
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
