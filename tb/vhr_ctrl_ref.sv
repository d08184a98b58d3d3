// vhr_ctrl_ref: the controller's sequence as architecture section 3 gives it, cycle by cycle, for the benches to
// compare the controller's outputs with. Written from the sequence, not from the RTL.
//   Reset (RST_N low, at once): footers on (SLP = 0), PARK = 0, LIGHT_N = 1, RDY = 0. The release passes two CLK
//   rises with RST_N high; the first fall after the second sets RDY = 1, and the rise after it is the first that
//   the sequence steps on.
//   SLEEP seen at rise k: RDY falls at the fall after k; at k+1 SLP = 1, PARK = 1, LIGHT_N = DEEP.
//   SLEEP low seen at rise m while asleep: SLP = 0, PARK = 0, LIGHT_N = 1; RDY rises at the fall after m (light)
//   or after m+1 (deep).
`timescale 1ps/1ps

module vhr_ctrl_ref (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic deep,
    output logic rdy,
    output logic slp,
    output logic park,
    output logic light_n
);

    import vhr_tb_pkg::IN_RESET;

    typedef enum int {ACTIVE, ENTERING, ASLEEP, WAKING} mode_t;

    mode_t mode;
    int    rises;   // CLK rises seen with RST_N high since the last reset, counted up to 2

    // the start of the sequence with the outputs {RDY, SLP, PARK, LIGHT_N} given: unknown before the first reset
    task automatic restart(input logic [3:0] outputs);
        mode  = ACTIVE;
        rises = 0;
        {rdy, slp, park, light_n} = outputs;
    endtask

    initial restart('x);

    always @(negedge rst_n) restart(IN_RESET);

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            restart(IN_RESET);
        end else if (rises < 2) begin
            rises++;
        end else begin
            case (mode)
                ACTIVE: if (sleep) mode = ENTERING;
                ENTERING: begin
                    mode    = ASLEEP;
                    slp     = 1'b1;
                    park    = 1'b1;
                    light_n = deep;
                end
                ASLEEP: if (!sleep) begin
                    // LIGHT_N = 1 while asleep is deep sleep, which waits one more cycle
                    if (light_n) mode = WAKING;
                    else mode = ACTIVE;
                    slp     = 1'b0;
                    park    = 1'b0;
                    light_n = 1'b1;
                end
                WAKING: mode = ACTIVE;
            endcase
        end
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1 && rises == 2) rdy = mode == ACTIVE;
    end

endmodule
