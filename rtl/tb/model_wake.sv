// ============================================================================
//  model_wake.sv    wake time of the macro model
// ============================================================================

`timescale 1ns/1ps

module model_wake #(
    parameter int  N_WAKE      = 2,
    // model parameters, as the model bench passes them
    parameter real VDD         = 1.2,
    parameter real V_RET       = 0.804,
    parameter real V_HOLD      = 0.43,
    parameter real V_SLEEP_P   = 0.0,
    parameter real TAU_A       = 2.0,
    parameter real TAU_P       = 2.0,
    parameter real TAU_SLEEP_A = 200.0,
    parameter real TAU_SLEEP_P = 100.0,
    parameter real T_ACCESS    = 3.6,
    parameter real I_SLEEP     = 0.005,
    parameter real I_IDLE      = 0.2,
    parameter real I_ACTIVE    = 98.0,
    // stimulus, in ns from the start of the transistor run
    parameter real PERIOD      = 20.0,
    parameter real FIRST_EDGE  = 30.0,
    parameter real REQUEST     = 50.3,
    parameter real STOP        = 170.0,
    parameter real SETTLE      = 0.3,
    parameter real STROBE      = 1.0,
    parameter real RECOVERED   = 0.95,
    parameter int  FIRST_READ  = 5,
    parameter int  READS       = 2,
    parameter int  WORD        = 5
);

    logic        clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, cs = 1'b0, we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] q;
    logic        ready;

    real start = 0.0, q_changed, wake, vdda_ready, vddp_ready, vdda_request;
    real vdda_recovery = 0.0, vddp_recovery = 0.0;
    real supply_idle, supply_asleep, supply_read;
    int  first_read = 0;

    tyrsleepram_model #(
        .N_WAKE(N_WAKE), .VDD(VDD), .V_RET(V_RET), .V_HOLD(V_HOLD), .V_SLEEP_P(V_SLEEP_P),
        .TAU_A(TAU_A), .TAU_P(TAU_P), .TAU_SLEEP_A(TAU_SLEEP_A), .TAU_SLEEP_P(TAU_SLEEP_P),
        .T_ACCESS(T_ACCESS), .I_SLEEP(I_SLEEP), .I_IDLE(I_IDLE), .I_ACTIVE(I_ACTIVE)
    ) dut (.*);

    function automatic logic [15:0] checkerboard(int word, bit inverse);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            checkerboard[bit_index] = ((word + bit_index) % 2 == 1) ^ inverse;
    endfunction

    task automatic cycle();
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    endtask

    always @(q) q_changed = $realtime;

    always @(posedge ready) begin
        vdda_ready = dut.vdda;
        vddp_ready = dut.vddp;
    end

    // rail recovery in the wake, from the header's gate falling to RECOVERED of VDD
    localparam real RECOVERY_STEP = 0.001;

    always @(negedge dut.slp_a) begin
        if (start > 0.0) begin
            real fall;
            fall = $realtime;
            while (dut.vdda_now() < RECOVERED * VDD) #(RECOVERY_STEP);
            vdda_recovery = $realtime - fall;
        end
    end

    always @(negedge dut.slp_p) begin
        if (start > 0.0) begin
            real fall;
            fall = $realtime;
            while (dut.vddp_now() < RECOVERED * VDD) #(RECOVERY_STEP);
            vddp_recovery = $realtime - fall;
        end
    end

    initial begin
        // ---------------------------------------------------------------------
        //  Power-up and the stored checkerboard
        // ---------------------------------------------------------------------
        #5 rst_n = 1'b1;
        while (!ready) cycle();
        for (int word = 0; word < 16; word++) begin
            {cs, we, a, d} = {1'b1, 1'b1, 4'(word), checkerboard(word, 1'b0)};
            cycle();
        end
        {cs, we} = 2'b00;
        cycle();
        supply_idle = dut.supply_ua;

        // ---------------------------------------------------------------------
        //  Sleep equilibrium
        // ---------------------------------------------------------------------
        // The transistor run starts from the DC solution in sleep, so CLK is
        // held here until both rails sit within a millionth of their swing
        // of their sleep levels.
        sleep = 1'b1;
        while (!dut.slp_a) cycle();
        #(14.0 * (TAU_SLEEP_A > TAU_SLEEP_P ? TAU_SLEEP_A : TAU_SLEEP_P));
        supply_asleep = dut.supply_ua;

        // ---------------------------------------------------------------------
        //  Wake, on the transistor run's timing
        // ---------------------------------------------------------------------
        start = $realtime;
        {cs, we, a, d} = {1'b1, 1'b1, 4'(WORD), checkerboard(WORD, 1'b1)};
        fork
            begin
                #(REQUEST) sleep = 1'b0;
                vdda_request = dut.vdda_now();
            end
            begin
                #(FIRST_EDGE - PERIOD / 2);
                for (int edge_index = 0; edge_index < FIRST_READ + READS; edge_index++) begin
                    #(PERIOD / 2) clk = 1'b1;
                    #(SETTLE);
                    if (edge_index == FIRST_READ) supply_read = dut.supply_ua;
                    if (edge_index + 1 >= FIRST_READ) {cs, we, a} = {1'b1, 1'b0, 4'(WORD)};
                    #(PERIOD / 2 - SETTLE) clk = 1'b0;
                end
            end
            begin
                // first read whose word is right at its strobe
                for (int read = 0; read < READS; read++) begin
                    real edge_time;
                    edge_time = FIRST_EDGE + (FIRST_READ + read) * PERIOD;
                    #(start + edge_time + PERIOD - STROBE - $realtime);
                    if (first_read == 0 && q === checkerboard(WORD, 1'b0)) begin
                        first_read = read + 1;
                        wake = (q_changed > start + edge_time ? q_changed - start : edge_time) - REQUEST;
                    end
                end
            end
        join
        if (first_read == 0) wake = STOP - REQUEST;

        $display("model_wake_ns = %0.4f", wake);
        $display("model_first_read = %0d", first_read);
        $display("model_request_vdda_v = %0.6f", vdda_request);
        $display("model_ready_vdda_v = %0.6f", vdda_ready);
        $display("model_ready_vddp_v = %0.6f", vddp_ready);
        $display("model_vdda_recovery_ns = %0.6f", vdda_recovery);
        $display("model_vddp_recovery_ns = %0.6f", vddp_recovery);
        $display("model_idle_ua = %0.6g", supply_idle);
        $display("model_asleep_ua = %0.6g", supply_asleep);
        $display("model_read_ua = %0.6g", supply_read);
        $finish;
    end

endmodule
