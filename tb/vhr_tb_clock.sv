// vhr_tb_clock: the benches' CLK. It rises at multiples of PERIOD and falls half way while run = 1, and holds
// otherwise. For the EARLY ps before each edge's time, whether or not CLK runs, before_rise or before_fall is 1:
// the bench samples its outputs on their rise. The clock ends at the first edge's time that finds done = 1.
`timescale 1ps/1ps

module vhr_tb_clock (
    input  bit   run,
    input  bit   done,
    output logic clk = 1'b0,
    output bit   before_rise,
    output bit   before_fall
);
    import vhr_tb_pkg::*;

    initial begin : clock
        bit rise;   // the next edge is a rise
        rise = 1'b0;
        while (!done) begin
            #(HALF - EARLY);
            if (rise) before_rise = 1'b1;
            else before_fall = 1'b1;
            #EARLY;
            before_rise = 1'b0;
            before_fall = 1'b0;
            if (run) clk = rise;
            rise = !rise;
        end
    end

endmodule
