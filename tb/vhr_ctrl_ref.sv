// vhr_ctrl_ref: the controller's sequence as architecture section 3 gives it, cycle by cycle, for the benches to
// compare the controller's outputs with. Written from the sequence, not from the RTL.
//   Reset (RST_N low, at once): footers on (SLP = 0), PARK = 0, LIGHT_N = 1, RDY = 0. The release passes two CLK
//   rises with RST_N high; the first fall after the second sets RDY = 1, and the rise after it is the first that
//   the sequence steps on.
//   SLEEP seen at rise k: RDY falls at the fall after k; at k+1 SLP = 1, PARK = 1, LIGHT_N = DEEP.
//   SLEEP low seen at rise m while asleep: SLP = 0, PARK = 0, LIGHT_N = 1; RDY rises at the fall after m (light)
//   or after m+1 (deep).
//   Deep (LIGHT_N = 1) and SLEEP still high at k+2: DS = 1 from k+2, which sets the always-on block's latch; the
//   block then holds rst_n low (ISO), so the sequence restarts from reset.
`timescale 1ps/1ps

module vhr_ctrl_ref (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic deep,
    output logic rdy,
    output logic slp,
    output logic park,
    output logic light_n,
    output logic ds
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
        ds    = (^outputs) === 1'bx ? 1'bx : 1'b0;
    endtask

    // unknown until the first reset, which may stand from time 0 (ISO while VDDP comes up)
    initial begin
        restart('x);
        wait (rst_n === 1'b0);
        restart(IN_RESET);
    end

    always @(negedge rst_n) restart(IN_RESET);

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            restart(IN_RESET);
        end else if (rises < 2) begin
            rises++;
        end else begin
            // edge k+2 in deep sleep: asleep since the edge before
            ds = mode == ASLEEP && sleep === 1'b1 && light_n === 1'b1;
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
