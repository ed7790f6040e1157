// ============================================================================
//  tyrsleep_seq.sv    sleep and wake sequencer on VDDC
// ============================================================================

module tyrsleep_seq #(
    parameter int N_WAKE = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic slp_a,
    output logic slp_p,
    output logic iso,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(N_WAKE + 1);

    // WAKE is the all-zero code, so every flop resets to 0
    typedef enum logic [2:0] {
        WAKE    = 3'd0,
        ACTIVE  = 3'd1,
        DRAIN   = 3'd2,
        ISOLATE = 3'd3,
        SLEEP   = 3'd4
    } state_t;

    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic                  headers_off, outputs_open, ready_q;

    // ------------------------------------------------------------------------
    //  Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next = state;
        count_next = '0;
        case (state)
            ACTIVE:  if (sleep) state_next = DRAIN;
            DRAIN:   if (sleep) state_next = ISOLATE; else state_next = ACTIVE;
            ISOLATE: if (sleep) state_next = SLEEP;   else state_next = WAKE;
            SLEEP:   if (!sleep) state_next = WAKE;
            WAKE: begin
                count_next = count + 1'b1;
                if (count_next == COUNT_BITS'(N_WAKE)) begin
                    state_next = ACTIVE;
                    count_next = '0;
                end
            end
            default: state_next = WAKE;
        endcase
    end

    // ------------------------------------------------------------------------
    //  State and registered outputs
    // ------------------------------------------------------------------------

    // Outputs come straight from flops, so no decode glitch reaches a header
    // or the isolation. ISO is kept inverted to reset to 1 on a reset flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAKE;
            count        <= '0;
            headers_off  <= 1'b0;
            outputs_open <= 1'b0;
            ready_q      <= 1'b0;
        end else begin
            state        <= state_next;
            count        <= count_next;
            headers_off  <= state_next == SLEEP;
            outputs_open <= state_next == ACTIVE || state_next == DRAIN;
            ready_q      <= state_next == ACTIVE;
        end
    end

    assign slp_a = headers_off;
    assign slp_p = headers_off;
    assign iso   = !outputs_open;
    assign ready = ready_q;

endmodule
