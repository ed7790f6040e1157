// ============================================================================
//  seq_reset.sv    unknown outputs after reset
// ============================================================================

`timescale 1ns/1ps

module seq_reset;

    localparam int  N_WAKE = 2;
    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n, sleep, cs, we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q;
    logic        ready;

    tyrsleepram_model #(.N_WAKE(N_WAKE)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    //  Output check
    // ------------------------------------------------------------------------

    localparam int OUTPUTS = 6;

    bit unknown [OUTPUTS];
    int samples         = 0;
    int unknown_outputs = 0;

    task automatic sample(input string when);
        logic [15:0] value [OUTPUTS];
        string       name  [OUTPUTS];
        value = '{16'(dut.seq.slp_a), 16'(dut.seq.slp_p), 16'(dut.seq.iso), 16'(dut.seq.ready),
                  16'(ready), q};
        name  = '{"seq.slp_a", "seq.slp_p", "seq.iso", "seq.ready", "READY", "Q"};
        samples++;

        // widened single bits carry X or Z into bit 0 alone
        for (int index = 0; index < OUTPUTS; index++) begin
            if ($isunknown(value[index]) && !unknown[index]) begin
                unknown[index] = 1;
                $display("UNKNOWN  %0.3f ns  %s = %b %s", $realtime, name[index], value[index], when);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    // SLEEP, CS, WE, A and D stay unknown throughout. The sequencer needs
    // SLEEP only from ACTIVE on, so the last sample is taken in ACTIVE before
    // the edge that would read it.
    // The first sample comes before any clock edge, so a register that
    // RST_N does not clear is still unknown there.
    initial begin
        rst_n = 1'b0;
        sleep = 1'bx;
        cs    = 1'bx;
        we    = 1'bx;
        a     = 'x;
        d     = 'x;

        #1;
        sample("with RST_N asserted, before any edge");

        repeat (2) @(posedge clk);
        #(PERIOD / 4);
        sample("with RST_N asserted, clock running");
        @(negedge clk);
        #1;
        rst_n = 1'b1;
        #1;
        sample("after RST_N released");

        for (int edge_count = 1; edge_count <= N_WAKE; edge_count++) begin
            @(posedge clk);
            #(PERIOD / 4);
            sample($sformatf("at wake edge %0d", edge_count));
        end

        if (dut.seq.state !== 3'd1)
            $display("note: state %b after the wake count, ACTIVE expected", dut.seq.state);

        unknown_outputs = 0;
        foreach (unknown[index])
            unknown_outputs += unknown[index];
        $display("checked_outputs = %0d", OUTPUTS * samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
