// vhr_aon_model: the always-on block (cells/vhr_aon.sp) as the controller's benches see it, on VDD (architecture
// section 8). DS is a latch: cleared at once while SLEEP = 0 or RST_N = 0 (by level, over its set input), set by
// the controller's ds only while ISO = 0, held otherwise. The header is off while DS = 1.
//   ISO = DS | !VDDP_OK          its fall passes the block's gate (T_GATE), so VDDP is back (iso_in falls) and the
//                                controller has powered up under its reset before ISO lets the reset go
//   rst_n = RST_N & !ISO         the controller's reset input, formed on VDD
//   SLP = DS | (slp & !ISO), PARK = DS | (park & !ISO), LIGHT_N = ISO | light_n, RDY = rdy & !ISO
`timescale 1ps/1ps

module vhr_aon_model #(
    parameter longint T_GATE = 300   // ps, the block's gate delay
) (
    input  logic SLEEP,
    input  logic RST_N,
    input  logic DS_SET,
    input  logic VDDP_OK,
    input  logic rdy,
    input  logic slp,
    input  logic park,
    input  logic light_n,
    output logic DS,
    output logic ISO,
    output logic iso_in,     // ISO ahead of the gate: 0 once VDDP is back
    output logic header_on,
    output logic rst_n,
    output logic SLP,
    output logic PARK,
    output logic LIGHT_N,
    output logic RDY
);

    logic   clear;
    longint t_in_fell;

    assign clear = !SLEEP || !RST_N;

    // the latch, unknown until first cleared; an unknown clear leaves it unknown unless it would stay 0
    initial DS = 1'bx;
    always @(posedge clear or negedge clear or posedge DS_SET or negedge DS_SET or posedge ISO or negedge ISO) begin
        if (clear === 1'b1) DS = 1'b0;
        else if (clear === 1'b0) DS = DS | (DS_SET & !ISO);
        else if ((DS | (DS_SET & !ISO)) !== 1'b0) DS = 1'bx;
    end

    assign iso_in    = DS | !VDDP_OK;
    assign header_on = !DS;

    // ISO rises with iso_in and falls T_GATE after it
    initial ISO = 1'b1;
    always @(posedge iso_in or negedge iso_in) begin
        if (iso_in !== 1'b0) begin
            ISO = iso_in;
        end else begin
            t_in_fell = $time;
            fork
                fall(t_in_fell);
            join_none
        end
    end

    task automatic fall(input longint t0);
        #(T_GATE);
        if (iso_in === 1'b0 && t_in_fell == t0) ISO = 1'b0;
    endtask

    assign rst_n   = RST_N & !ISO;
    assign SLP     = DS | (slp & !ISO);
    assign PARK    = DS | (park & !ISO);
    assign LIGHT_N = ISO | light_n;
    assign RDY     = rdy & !ISO;

endmodule
