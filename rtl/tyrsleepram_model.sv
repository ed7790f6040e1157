// ============================================================================
//  tyrsleepram_model.sv    real-number model of the retention SRAM macro
// ============================================================================
//
// The defaults are the typical corner's, rounded. A corner is picked by its
// parameter set from the generated tyrsleepram_corners.svh:
//
//     `include "tyrsleepram_corners.svh"
//     tyrsleepram_model #(`TYRSLEEPRAM_SS) ram (.clk, .rst_n, ...);

`timescale 1ns/1ps

module tyrsleepram_model #(
    parameter int  N_WAKE      = 2,
    // rails (V)
    parameter real VDD         = 1.2,
    parameter real V_RET       = 0.804,
    parameter real V_HOLD      = 0.419,
    parameter real V_SLEEP_P   = 0.0,
    // The wake count's sizing rule, not a fitted figure. A read on a rail
    // short of it returns unknown bits.
    parameter real RAIL_OK     = 0.95,
    // time constants and delays (ns)
    parameter real TAU_A       = 2.02,
    parameter real TAU_P       = 2.42,
    parameter real TAU_SLEEP_A = 60400.0,
    parameter real TAU_SLEEP_P = 37.2,
    parameter real T_ACCESS    = 2.50,
    // supply currents (uA), VDD and VDDC awake, VDD alone asleep
    parameter real I_SLEEP     = 0.0080,
    parameter real I_IDLE      = 0.128,
    parameter real I_ACTIVE    = 99.7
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

    // rails, brought up to date at every CLK edge and header change
    real vdda = 0.0, vddp = 0.0;
    real supply_ua;

    logic [15:0] memory [16];
    logic [15:0] q_core;

    // ------------------------------------------------------------------------
    //  Sequencer
    // ------------------------------------------------------------------------

    tyrsleep_seq #(.N_WAKE(N_WAKE)) seq (.clk, .rst_n, .sleep, .slp_a, .slp_p, .iso, .ready);

    // ------------------------------------------------------------------------
    //  Rails
    // ------------------------------------------------------------------------

    // Each rail follows one exponential from the level and time of the last
    // change of its header, towards VDD with the header on and towards its
    // sleep level with it off. A header left unknown (before reset) counts as on.
    logic array_off = 1'b0, periphery_off = 1'b0;
    real  vdda_from = 0.0, vddp_from = 0.0;
    real  vdda_since = 0.0, vddp_since = 0.0;

    function automatic real settle(real from, real target, real tau, real since);
        return target + (from - target) * $exp(-($realtime - since) / tau);
    endfunction

    function automatic real vdda_now();
        return array_off ? settle(vdda_from, V_RET, TAU_SLEEP_A, vdda_since)
                         : settle(vdda_from, VDD, TAU_A, vdda_since);
    endfunction

    function automatic real vddp_now();
        return periphery_off ? settle(vddp_from, V_SLEEP_P, TAU_SLEEP_P, vddp_since)
                             : settle(vddp_from, VDD, TAU_P, vddp_since);
    endfunction

    // VDDA falls through the whole sleep, so its lowest level is the one at
    // wake, and every word is lost when that is below V_HOLD.
    always @(slp_a) begin
        vdda_from  = vdda_now();
        vdda_since = $realtime;
        if (array_off && slp_a !== 1'b1 && vdda_from < V_HOLD)
            foreach (memory[word]) memory[word] = 'x;
        array_off  = slp_a === 1'b1;
        vdda       = vdda_from;
    end

    always @(slp_p) begin
        vddp_from     = vddp_now();
        vddp_since    = $realtime;
        periphery_off = slp_p === 1'b1;
        vddp          = vddp_from;
    end

    always @(clk) begin
        vdda = vdda_now();
        vddp = vddp_now();
    end

    // ------------------------------------------------------------------------
    //  Supply current
    // ------------------------------------------------------------------------

    logic accessing = 1'b0;

    always @(posedge clk) accessing <= cs && ready;

    assign supply_ua = array_off ? I_SLEEP : accessing === 1'b1 ? I_ACTIVE : I_IDLE;

    // ------------------------------------------------------------------------
    //  Access
    // ------------------------------------------------------------------------

    initial foreach (memory[word]) memory[word] = 'x;

    // READY is a registered output, so this edge still sees its old value.
    always @(posedge clk) begin
        if (cs && ready) begin
            if (we) begin
                memory[a] <= d;
            end else if (vdda_now() >= RAIL_OK * VDD && vddp_now() >= RAIL_OK * VDD) begin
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
