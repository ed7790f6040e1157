// ============================================================================
//  seq_bench.sv    self-checking sequencer bench around the macro model
// ============================================================================

`timescale 1ns/1ps

module seq_bench;

    localparam int  N_WAKE      = 2;
    localparam real PERIOD      = 20.0;
    localparam real WAKE_LIMIT  = 100.0;
    localparam int  WAIT_CYCLES = 12;
    localparam int  MAX_CYCLES  = 2000;

    localparam logic [2:0] WAKE    = 3'd0;
    localparam logic [2:0] ACTIVE  = 3'd1;
    localparam logic [2:0] DRAIN   = 3'd2;
    localparam logic [2:0] ISOLATE = 3'd3;
    localparam logic [2:0] SLEEP   = 3'd4;

    logic        clk = 1'b0;
    logic        rst_n, sleep, cs, we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q;
    logic        ready;

    int checks   = 0;
    int failures = 0;
    int cycles   = 0;

    tyrsleepram_model #(.N_WAKE(N_WAKE)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    //  Bookkeeping
    // ------------------------------------------------------------------------

    function automatic string state_name(logic [2:0] code);
        case (code)
            WAKE:    return "WAKE";
            ACTIVE:  return "ACTIVE";
            DRAIN:   return "DRAIN";
            ISOLATE: return "ISOLATE";
            SLEEP:   return "SLEEP";
            default: return $sformatf("%b", code);
        endcase
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL  %0.3f ns  %s", $realtime, what);
        end
    endtask

    task automatic finish_bench;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            check(0, $sformatf("bench ran past %0d cycles", MAX_CYCLES));
            finish_bench;
        end
    end

    // ------------------------------------------------------------------------
    //  Reference state table
    // ------------------------------------------------------------------------

    logic [2:0] expected_state = WAKE;
    int         expected_count = 0;
    bit         checking       = 0;
    bit         arc_seen [5][2];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected_state <= WAKE;
            expected_count <= 0;
        end else if (checking) begin
            if (sleep !== 1'b0 && sleep !== 1'b1)
                check(0, "SLEEP unknown at a sampling edge");
            else if (expected_state <= SLEEP)
                arc_seen[expected_state][sleep] = 1;

            case (expected_state)
                ACTIVE:  if (sleep) expected_state <= DRAIN;
                DRAIN:   expected_state <= sleep ? ISOLATE : ACTIVE;
                ISOLATE: expected_state <= sleep ? SLEEP : WAKE;
                SLEEP:   if (!sleep) expected_state <= WAKE;
                WAKE: begin
                    if (expected_count + 1 == N_WAKE) begin
                        expected_state <= ACTIVE;
                        expected_count <= 0;
                    end else begin
                        expected_count <= expected_count + 1;
                    end
                end
                default: ;
            endcase
        end
    end

    // SLP_A, SLP_P, ISO, READY of each state
    function automatic logic [3:0] outputs_of(logic [2:0] code);
        case (code)
            ACTIVE:  return 4'b0001;
            DRAIN:   return 4'b0000;
            ISOLATE: return 4'b0010;
            SLEEP:   return 4'b1110;
            default: return 4'b0010;
        endcase
    endfunction

    task automatic check_outputs(input string when);
        logic [3:0] expected, seen;
        expected = outputs_of(expected_state);
        seen     = {dut.seq.slp_a, dut.seq.slp_p, dut.seq.iso, dut.seq.ready};
        check(!$isunknown(seen) && !$isunknown(dut.seq.state) && ready !== 1'bx && ready !== 1'bz,
              $sformatf("%s: unknown output, SLP_A SLP_P ISO READY = %b, state %b", when, seen,
                        dut.seq.state));
        check(dut.seq.state === expected_state,
              $sformatf("%s: state %s, expected %s", when, state_name(dut.seq.state),
                        state_name(expected_state)));
        check(seen === expected,
              $sformatf("%s: SLP_A SLP_P ISO READY = %b in %s, expected %b", when, seen,
                        state_name(expected_state), expected));
        check(ready === dut.seq.ready, "macro READY differs from the sequencer's");
        if (dut.seq.iso === 1'b1)
            check(q === '0, $sformatf("%s: Q = %h while isolated", when, q));
    endtask

    // every edge is checked halfway through the high phase
    always @(posedge clk) begin
        if (checking) begin
            #(PERIOD / 4);
            check_outputs($sformatf("edge in %s", state_name(expected_state)));
        end
    end

    // ------------------------------------------------------------------------
    //  Continuous checks
    // ------------------------------------------------------------------------

    // Sampled 1 ps after each change, so flops that switch on one edge are
    // seen together.
    always @(dut.seq.slp_a or dut.seq.slp_p or dut.seq.iso) begin
        if (checking) begin
            #0.001;
            check(!((dut.seq.slp_a !== 1'b0 || dut.seq.slp_p !== 1'b0) && dut.seq.iso !== 1'b1),
                  $sformatf("header off while ISO is %b (SLP_A %b, SLP_P %b)",
                            dut.seq.iso, dut.seq.slp_a, dut.seq.slp_p));
        end
    end

    // READY must stay low from ISOLATE, or from RST_N, until exactly N_WAKE
    // edges have been taken in WAKE.
    bit  window      = 0;
    int  wake_edges  = 0;
    int  windows     = 0;
    real ready_rise  = 0.0;

    always @(posedge ready) ready_rise = $realtime;

    always @(negedge rst_n) begin
        window     = 1;
        wake_edges = 0;
    end

    always @(posedge clk) begin
        if (checking) begin
            if (window && rst_n === 1'b1 && dut.seq.state === WAKE)
                wake_edges++;
            #0.001;
            if (dut.seq.state === ISOLATE) begin
                window     = 1;
                wake_edges = 0;
            end else if (window && dut.seq.ready !== 1'b0) begin
                check(dut.seq.ready === 1'b1 && wake_edges == N_WAKE,
                      $sformatf("READY %b after %0d edges in WAKE, expected 1 after %0d",
                                dut.seq.ready, wake_edges, N_WAKE));
                window = 0;
                windows++;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Stimulus
    // ------------------------------------------------------------------------

    // Inputs change 1 ns after the falling edge, away from the sampling edge
    task automatic cycle(input logic sleep_level);
        sleep = sleep_level;
        @(posedge clk);
        @(negedge clk);
        #1;
        cs = 1'b0;
    endtask

    task automatic cycles_of(input logic sleep_level, input int count);
        repeat (count) cycle(sleep_level);
    endtask

    // Runs with SLEEP low until READY is high; false on a timeout
    task automatic wait_ready(input string what, output bit reached);
        reached = 0;
        for (int edge_count = 0; edge_count < WAIT_CYCLES && !reached; edge_count++) begin
            cycle(1'b0);
            reached = ready === 1'b1;
        end
        check(reached, $sformatf("%s: READY not high within %0d cycles", what, WAIT_CYCLES));
    endtask

    task automatic go_active(input string what);
        bit reached;
        wait_ready(what, reached);
    endtask

    // Brings the sequencer from ACTIVE into a state, with SLEEP held high
    task automatic enter(input logic [2:0] target);
        case (target)
            ACTIVE:  ;
            DRAIN:   cycle(1'b1);
            ISOLATE: cycles_of(1'b1, 2);
            SLEEP:   cycles_of(1'b1, 3);
            default: ;
        endcase
        check(dut.seq.state === target,
              $sformatf("could not reach %s, in %s", state_name(target), state_name(dut.seq.state)));
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data,
                              input logic sleep_level);
        cs = 1'b1;
        we = 1'b1;
        a  = address;
        d  = data;
        cycle(sleep_level);
    endtask

    task automatic read_word(input logic [3:0] address, input logic sleep_level);
        cs = 1'b1;
        we = 1'b0;
        a  = address;
        d  = '0;
        cycle(sleep_level);
    endtask

    // Wake time from the SLEEP change at `start` to READY high, or a failure
    task automatic check_wake_time(input real start, input string what);
        bit reached;
        real ready_time;
        wait_ready(what, reached);
        if (reached) begin
            ready_time = ready_rise;
            check(ready_time - start <= WAKE_LIMIT,
                  $sformatf("%s: READY %0.1f ns after the request, limit %0.1f ns",
                            what, ready_time - start, WAKE_LIMIT));
            $display("wake  %-34s %6.1f ns", what, ready_time - start);
        end
    endtask

    // ------------------------------------------------------------------------
    //  Test sequence
    // ------------------------------------------------------------------------

    logic [15:0] word_a = 16'hA5C3;
    logic [15:0] word_b = 16'h3C69;
    real         request;

    initial begin
        rst_n = 1'b0;
        sleep = 1'b1;
        cs    = 1'b0;
        we    = 1'b0;
        a     = '0;
        d     = '0;

        // SLEEP held through reset
        #1;
        check_outputs("reset at start");
        checking = 1;
        @(negedge clk);
        #1;
        cycles_of(1'b1, 3);
        rst_n = 1'b1;

        // WAKE, ACTIVE for one edge, then the held request runs into SLEEP
        cycles_of(1'b1, N_WAKE);
        check(dut.seq.state === ACTIVE, "held SLEEP: ACTIVE not reached after reset");
        cycles_of(1'b1, 4);
        check(dut.seq.state === SLEEP, "held SLEEP: sequencer not in SLEEP");

        // full wake from SLEEP
        request = $realtime;
        check_wake_time(request, "from SLEEP");
        cycles_of(1'b0, 2);

        // One-cycle high pulse sampled in ACTIVE
        request = $realtime;
        cycle(1'b1);
        check(dut.seq.state === DRAIN, "pulse in ACTIVE: DRAIN not entered");
        check_wake_time(request, "one-cycle pulse in ACTIVE");
        check(dut.seq.state === ACTIVE, "pulse in ACTIVE: ACTIVE not regained");

        // One-cycle high pulse sampled in ACTIVE, request dropped in DRAIN
        cycle(1'b1);
        request = $realtime;
        cycle(1'b1);
        check(dut.seq.state === ISOLATE, "two-cycle pulse: ISOLATE not entered");
        check_wake_time(request, "request dropped in ISOLATE");
        cycles_of(1'b0, 1);

        // SLEEP low for one cycle in DRAIN, ISOLATE and SLEEP
        enter(DRAIN);
        cycle(1'b0);
        check(dut.seq.state === ACTIVE, "low pulse in DRAIN: ACTIVE not regained");
        enter(ISOLATE);
        cycle(1'b0);
        check(dut.seq.state === WAKE, "low pulse in ISOLATE: WAKE not entered");
        go_active("low pulse in ISOLATE");
        enter(SLEEP);
        cycle(1'b0);
        check(dut.seq.state === WAKE, "low pulse in SLEEP: WAKE not entered");
        cycles_of(1'b1, N_WAKE);
        check(dut.seq.state === ACTIVE, "low pulse in SLEEP: ACTIVE not reached with SLEEP high");
        cycles_of(1'b1, 3);
        check(dut.seq.state === SLEEP, "low pulse in SLEEP: SLEEP not re-entered");
        go_active("low pulse in SLEEP");

        // One-cycle high pulse at each edge of WAKE
        for (int pulse_edge = 0; pulse_edge < N_WAKE; pulse_edge++) begin
            enter(ISOLATE);
            cycle(1'b0);
            request = $realtime;
            cycles_of(1'b0, pulse_edge);
            cycle(1'b1);
            check_wake_time(request, $sformatf("pulse at WAKE edge %0d", pulse_edge));
        end

        // RST_N asserted in every state, away from the clock edges
        for (int target = 0; target <= 5; target++) begin
            logic [2:0] code;
            code = target == 5 ? WAKE : target[2:0];
            go_active("before reset");
            if (code == WAKE) begin
                enter(ISOLATE);
                cycle(1'b0);
                cycles_of(1'b0, target == 5 ? N_WAKE - 1 : 0);
            end else begin
                enter(code);
            end
            #3;
            rst_n = 1'b0;
            #0.001;
            check_outputs($sformatf("RST_N in %s", state_name(code)));
            check(dut.seq.count === '0 && dut.seq.headers_off === 1'b0 && dut.seq.outputs_open === 1'b0
                  && dut.seq.ready_q === 1'b0,
                  $sformatf("RST_N in %s: a register is not 0", state_name(code)));
            @(negedge clk);
            #1;
            cycles_of(1'b1, 2);
            rst_n = 1'b1;
            cycles_of(1'b0, N_WAKE - 1);
            check(dut.seq.state === WAKE, $sformatf("RST_N in %s: left WAKE early", state_name(code)));
            cycle(1'b0);
            check(dut.seq.state === ACTIVE,
                  $sformatf("RST_N in %s: ACTIVE not reached after %0d edges", state_name(code), N_WAKE));
        end

        // Write on the SLEEP edge, then a refused write in DRAIN
        go_active("before the access test");
        write_word(4'd9, word_a, 1'b0);
        write_word(4'd5, word_b, 1'b1);
        check(dut.seq.state === DRAIN, "write on the SLEEP edge: DRAIN not entered");
        write_word(4'd5, ~word_b, 1'b1);
        cycles_of(1'b1, 3);
        check(dut.seq.state === SLEEP, "access test: SLEEP not reached");
        go_active("access test wake");
        check(q === '0, $sformatf("Q = %h after wake before the first read", q));
        read_word(4'd5, 1'b0);
        check(q === word_b, $sformatf("word written on the SLEEP edge reads %h, expected %h", q, word_b));

        // Read on the SLEEP edge, data out before ISO rises
        read_word(4'd9, 1'b1);
        check(dut.seq.state === DRAIN && dut.seq.iso === 1'b0,
              "read on the SLEEP edge: ISO not low in DRAIN");
        check(q === word_a, $sformatf("read on the SLEEP edge gives %h before ISO, expected %h", q, word_a));
        cycle(1'b1);
        check(dut.seq.iso === 1'b1 && q === '0, "read on the SLEEP edge: Q not cleared once ISO rose");
        go_active("read on the SLEEP edge");

        // Table coverage
        cycles_of(1'b0, 2);
        checking = 0;
        check(windows > 0, "READY never rose after ISOLATE or RST_N");
        for (int code = 0; code < 5; code++)
            for (int level = 0; level < 2; level++)
                check(arc_seen[code][level],
                      $sformatf("transition from %s with SLEEP %0d never taken", state_name(code), level));

        finish_bench;
    end

endmodule
