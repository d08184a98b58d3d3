`timescale 1ns/1ps

// sweep_tb: the model's sleep currents over -40..85 C and 1.08..1.32 V and its wake and access times over supply,
// from the model's own equations at the parameters that model/sweep.py includes. Prints CSV rows.

module sweep_tb;
    logic        CLK = 1'b0, RST_N = 1'b0, SLEEP = 1'b0, DEEP = 1'b1, RE = 1'b0, WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [15:0] Q;
    logic        RDY;

    vhr_sram_model u (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .DEEP(DEEP), .A(A), .RE(RE), .WE(WE), .D(D), .Q(Q),
                      .RDY(RDY));

`ifdef MODEL_PARAMS
    `include "model_params.svh"
`endif

    initial begin
        real t, v;
        $display("temp_c,vdd_v,i_deep_bit_pa,i_light_bit_pa,i_periph_sleep_pa,i_deep_macro_pa,t_access_ns,t_clk_q_ns,t_wake_deep_ns,t_wake_light_ns");
        for (int it = 0; it <= 25; it++) begin
            t = -40.0 + 5.0 * it;
            for (int iv = 0; iv <= 8; iv++) begin
                v = 1.08 + 0.03 * iv;
                $display("%.1f,%.3f,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g", t, v, u.i_deep_bit_pa(t, v),
                         u.i_light_bit_pa(t, v), u.i_periph_sleep_pa(t, v),
                         256.0 * u.i_deep_bit_pa(t, v) + u.i_periph_sleep_pa(t, v), u.t_access_ns(v),
                         u.t_clk_q_ns(v), u.t_wake_deep_ns(v, u.T_CLK_NS), u.t_wake_light_ns(v, u.T_CLK_NS));
            end
        end
        $finish;
    end
endmodule
