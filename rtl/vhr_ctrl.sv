// vhr_ctrl: sleep sequencer of the retention macro

module vhr_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic deep,
    output logic rdy,
    output logic slp,
    output logic light_n,
    output logic park
);

    typedef enum logic [1:0] {
        ACTIVE   = 2'd0,
        ENTERING = 2'd1,
        ASLEEP   = 2'd2,
        WAKING   = 2'd3
    } state_t;

    state_t state;
    logic   accept;

    // state and array controls, all registered on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= ACTIVE;
            accept  <= 1'b1;
            slp     <= 1'b0;
            park    <= 1'b0;
            light_n <= 1'b1;
        end else begin
            case (state)
                ACTIVE: begin
                    if (sleep) begin
                        state  <= ENTERING;
                        accept <= 1'b0;
                    end
                end

                // the access latched at the entry edge completes first
                ENTERING: begin
                    state   <= ASLEEP;
                    slp     <= 1'b1;
                    park    <= 1'b1;
                    light_n <= deep;
                end

                // light_n still holds the mode taken at entry
                ASLEEP: begin
                    if (!sleep) begin
                        slp     <= 1'b0;
                        park    <= 1'b0;
                        light_n <= 1'b1;
                        if (light_n) begin
                            state <= WAKING;
                        end else begin
                            state  <= ACTIVE;
                            accept <= 1'b1;
                        end
                    end
                end

                // deep sleep waits one more cycle for VGND to discharge
                WAKING: begin
                    state  <= ACTIVE;
                    accept <= 1'b1;
                end

                default: begin
                    state  <= ACTIVE;
                    accept <= 1'b0;
                end
            endcase
        end
    end

    // ready is relaunched on the falling edge, half a cycle ahead of the input latches closing
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdy <= 1'b0;
        end else begin
            rdy <= accept;
        end
    end

endmodule
