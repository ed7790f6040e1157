// ============================================================================
//  tyrsleepram_model.sv    real-number model of the retention SRAM macro
// ============================================================================

`timescale 1ns/1ps

module tyrsleepram_model #(
    parameter int  N_WAKE      = 2,
    // rails (V)
    parameter real VDD         = 1.2,
    parameter real V_RET       = 0.805,
    parameter real V_HOLD      = 0.40,
    parameter real V_SLEEP_P   = 0.0,
    parameter real RAIL_OK     = 0.95,
    // time constants and delays (ns)
    parameter real TAU_A       = 2.0,
    parameter real TAU_P       = 2.0,
    parameter real TAU_SLEEP_A = 20000.0,
    parameter real TAU_SLEEP_P = 2000.0,
    parameter real T_ACCESS    = 3.6,
    parameter real T_STEP      = 0.1,
    // supply currents (uA)
    parameter real I_SLEEP     = 0.8,
    parameter real I_ACTIVE    = 92.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q,
    output logic        ready
);

    logic slp_a, slp_p, iso;

    real vdda, vddp;
    real supply_ua;

    logic [15:0] memory [16];
    logic [15:0] q_core;
    logic        data_lost;

    // ------------------------------------------------------------------------
    //  Sequencer
    // ------------------------------------------------------------------------

    tyrsleep_seq #(.N_WAKE(N_WAKE)) seq (.clk, .rst_n, .sleep, .slp_a, .slp_p, .iso, .ready);

    // ------------------------------------------------------------------------
    //  Rails
    // ------------------------------------------------------------------------

    // Each step moves a rail by the exact exponential towards its target, so
    // the result does not depend on T_STEP. A header left unknown (before
    // reset) counts as on.
    function automatic real settle(real voltage, real target, real tau);
        return target + (voltage - target) * $exp(-T_STEP / tau);
    endfunction

    initial begin
        vdda      = 0.0;
        vddp      = 0.0;
        supply_ua = I_ACTIVE;
        data_lost = 1'b0;
        foreach (memory[word]) memory[word] = 'x;
    end

    always begin
        #(T_STEP);
        vdda      = slp_a === 1'b1 ? settle(vdda, V_RET, TAU_SLEEP_A) : settle(vdda, VDD, TAU_A);
        vddp      = slp_p === 1'b1 ? settle(vddp, V_SLEEP_P, TAU_SLEEP_P) : settle(vddp, VDD, TAU_P);
        supply_ua = slp_a === 1'b1 ? I_SLEEP : I_ACTIVE;
        data_lost = vdda < V_HOLD;
    end

    // ------------------------------------------------------------------------
    //  Array
    // ------------------------------------------------------------------------

    // Below the hold voltage every word becomes unknown and stays so until
    // it is written again.
    always @(posedge data_lost)
        foreach (memory[word]) memory[word] = 'x;

    // ------------------------------------------------------------------------
    //  Access
    // ------------------------------------------------------------------------

    // READY is a registered output, so this edge still sees its old value.
    // A read on a rail short of RAIL_OK of VDD returns unknown bits.
    always @(posedge clk) begin
        if (cs && ready) begin
            if (we) begin
                memory[a] <= d;
            end else if (vdda >= RAIL_OK * VDD && vddp >= RAIL_OK * VDD) begin
                q_core <= #(T_ACCESS) memory[a];
            end else begin
                q_core <= #(T_ACCESS) 'x;
            end
        end
    end

    // output latches cleared while isolated
    always @(iso) begin
        if (iso) q_core = '0;
    end

    assign q = iso === 1'b0 ? q_core : '0;

endmodule
