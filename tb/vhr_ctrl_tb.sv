// vhr_ctrl_tb: self-checking bench of the sleep controller, in Icarus (-g2012) and Verilator (--binary --timing).
// The controller alone against its sequence (vhr_ctrl_seq) and the macro's model around it (vhr_macro_seq) run
// side by side, each on its own clock; the log ends with one line per check and "failures = N".
`timescale 1ps/1ps

module vhr_ctrl_tb #(
    parameter int WINDOW = 2   // cycles of the window in which the orders of SLEEP, DEEP and RST_N are placed
);
    import vhr_tb_pkg::*;

    bit ctrl_done, macro_done;

    vhr_ctrl_seq #(.WINDOW(WINDOW)) u_ctrl_seq (.done(ctrl_done));
    vhr_macro_seq u_macro_seq (.done(macro_done));

    initial begin
        wait (ctrl_done && macro_done);
        report();
        $finish;
    end

endmodule
