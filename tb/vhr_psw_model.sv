// vhr_psw_model: the header (cells/vhr_psw.sp) and VDDP's trip level as the controller's benches see them. VDDP_OK
// falls t_off after the header turns off (VDDP falls slowly; a header turned on again before that leaves it up)
// and rises t_on after the header turns on (2 to 6 ns: release to ISO fallen is at most 6 ns at ss_cold). Both
// are set by the bench; VDDP starts down.
`timescale 1ps/1ps

module vhr_psw_model (
    input  logic header_on,
    output logic vddp_ok
);

    longint t_on = 4000;     // ps
    longint t_off = 100000;  // ps
    longint t_turned;

    // VDDP starts down; the header's state at time 0 counts as a turn (Verilator's header may never change)
    initial begin
        vddp_ok = 1'b0;
        #0;
        t_turned = $time;
        settle(header_on === 1'b1, t_turned);
    end

    always @(posedge header_on or negedge header_on) begin
        t_turned = $time;
        fork
            settle(header_on === 1'b1, t_turned);
        join_none
    end

    task automatic settle(input bit on, input longint t0);
        #(on ? t_on : t_off);
        if (t_turned == t0) vddp_ok = on;
    endtask

endmodule
