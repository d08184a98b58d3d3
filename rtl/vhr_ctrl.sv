// vhr_ctrl: sleep sequencer of the retention macro
//
// RST_N asserts at once and is released through a two-flop synchroniser on CLK rise, so every flop leaves reset
// at the same edge. Every register is given its value in every state, from the next state alone, so that any
// combination of them (a flop that left reset an edge late, say) is a defined state again after one edge. SLP
// and PARK only rise while RDY is 0, and RDY only rises while SLP is 0: RDY = 1 with SLP = 1 cannot be reached.
// DS rises at the second rise of a deep sleep, to set the always-on block's deep-sleep latch, which turns this
// block's supply off and holds it in reset until the supply is back.

module vhr_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic deep,
    output logic rdy,
    output logic slp,
    output logic light_n,
    output logic park,
    output logic ds
);

    typedef enum logic [1:0] {
        ACTIVE   = 2'd0,
        ENTERING = 2'd1,
        ASLEEP   = 2'd2,
        WAKING   = 2'd3
    } state_t;

    state_t     next;
    logic [1:0] state;      // the register as a plain vector, which a bench can make unknown
    logic       accept;
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    // reset synchroniser: cleared at once by RST_N, released two rises after RST_N rises
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_pipe <= 2'b00;
        end else begin
            rst_pipe <= {rst_pipe[0], 1'b1};
        end
    end
    assign rst_sync_n = rst_pipe[1];

    // sleep entry at the rise that sees SLEEP; the access latched at that rise completes in ENTERING
    always_comb begin
        next = ACTIVE;
        case (state)
            ACTIVE:   if (sleep) next = ENTERING;
            ENTERING: next = ASLEEP;
            // LIGHT_N = 1 in ASLEEP is deep sleep, which waits one more cycle for VGND to discharge
            ASLEEP: begin
                if (sleep)        next = ASLEEP;
                else if (light_n) next = WAKING;
            end
            default:  next = ACTIVE;
        endcase
    end

    // state and array controls, all registered on the rising edge
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state   <= ACTIVE;
            accept  <= 1'b1;
            slp     <= 1'b0;
            park    <= 1'b0;
            light_n <= 1'b1;
            ds      <= 1'b0;
        end else begin
            state   <= next;
            accept  <= next == ACTIVE;
            // footers off and read bitlines parked only once RDY has fallen
            slp     <= next == ASLEEP && !rdy;
            park    <= next == ASLEEP && !rdy;
            // the mode is taken from DEEP at entry and held while asleep; light clamp off otherwise
            light_n <= next != ASLEEP ? 1'b1 : (state == ENTERING ? deep : light_n);
            // deep sleep one edge after SLP: the periphery goes off once the array is parked
            ds      <= next == ASLEEP && state == ASLEEP && light_n && slp;
        end
    end

    // ready is relaunched on the falling edge, half a cycle ahead of the input latches closing
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            rdy <= 1'b0;
        end else begin
            rdy <= accept && !slp;
        end
    end

endmodule
