// snogmc sequencer testbench

`timescale 1ns / 1ps

module snogmc_seq_tb;

    // Sequencer rules
    localparam int WAKE_CYCLES  = 40;
    localparam int RANGE_CYCLES = 16;
    localparam int PRE_CYCLES   = 8;

    // The release of pd_req passes two synchroniser flops, so pd falls on the
    // second rising edge after it. rng_req passes two synchroniser flops and
    // then the register that applies it, so rng moves on the third edge.
    localparam int RELEASE_EDGES = 2;
    localparam int RANGE_EDGES   = 3;
    localparam int READY_LIMIT_CYCLES = 4;

    // Bench timing
    localparam real PERIOD = 62.5;
    localparam real SAMPLE_DELAY = 10.0;
    localparam real DRIVE_DELAY = 20.0;
    localparam real SETTLE_LIMIT = 5.0;
    localparam real WIDTH_TOLERANCE = 0.1;
    localparam real PULSE_WIDTH = 12.0;
    localparam int NEVER = 1 << 30;

    logic clk = 1'b0;
    logic rst_n;
    logic pd_req;
    logic rng_req;
    wire  pd;
    wire  pre;
    wire  rng;
    wire  ready;

    snogmc_seq dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd_req (pd_req),
        .rng_req(rng_req),
        .pd     (pd),
        .pre    (pre),
        .rng    (rng),
        .ready  (ready)
    );

    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    bit checking = 1'b0;

    // Stoppable clock
    bit clock_running = 1'b1;

    always begin
        #(PERIOD / 2);
        clk = clock_running ? ~clk : 1'b0;
    end

    // Edge counters
    // The flops see only the edges that the clock gate passes, so the
    // expectation below counts those.
    int edge_count = 0;
    int gated_edges = 0;
    bit gate_expected = 1'b0;
    realtime last_edge_time = -1000.0;

    always @(posedge clk) begin
        edge_count++;
        last_edge_time = $realtime;
        gate_expected = expect_gate_open();
        if (gate_expected)
            gated_edges++;
    end

    // Expected behaviour
    // Every value below is derived from the input history that the bench
    // itself drives, never from the design.
    bit power_down_asserted = 1'b1;
    realtime last_assert_time = 0.0;
    int wake_edge = NEVER;
    int apply_edges[$];
    bit apply_values[$];

    function automatic bit expect_pd();
        return power_down_asserted || gated_edges < wake_edge;
    endfunction

    function automatic bit expect_pre();
        return !expect_pd() && gated_edges < wake_edge + PRE_CYCLES;
    endfunction

    function automatic bit expect_rng();
        bit value = 1'b0;
        foreach (apply_edges[i])
            if (apply_edges[i] <= gated_edges)
                value = apply_values[i];
        return value;
    endfunction

    function automatic bit expect_ready();
        bit value;
        value = !expect_pd() && gated_edges >= wake_edge + WAKE_CYCLES;
        foreach (apply_edges[i])
            if (apply_edges[i] > wake_edge && apply_edges[i] <= gated_edges
                && gated_edges < apply_edges[i] + RANGE_CYCLES)
                value = 1'b0;
        return value;
    endfunction

    // The gate is open out of power-down, and in power-down while a range
    // request is still passing the synchroniser
    function automatic bit range_in_flight();
        foreach (apply_edges[i])
            if (apply_edges[i] > gated_edges)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit expect_gate_open();
        return !power_down_asserted || (rst_n && range_in_flight());
    endfunction

    // Compare outputs
    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("  FAIL %t edge %0d: %s", $realtime, edge_count, message);
    endtask

    task automatic check_outputs(input string where);
        checks++;
        // Reduce with XOR, because Icarus 13 gives $isunknown of a
        // concatenation as 1 even when every bit is known.
        if (^{pd, pre, rng, ready} === 1'bx) begin
            unknowns++;
            $display("  UNKNOWN %t edge %0d (%s): pd=%b pre=%b rng=%b ready=%b",
                     $realtime, edge_count, where, pd, pre, rng, ready);
        end
        if (pd !== expect_pd())
            fail($sformatf("%s pd=%b expected %b", where, pd, expect_pd()));
        if (pre !== expect_pre())
            fail($sformatf("%s pre=%b expected %b", where, pre, expect_pre()));
        if (rng !== expect_rng())
            fail($sformatf("%s rng=%b expected %b", where, rng, expect_rng()));
        if (ready !== expect_ready())
            fail($sformatf("%s ready=%b expected %b", where, ready, expect_ready()));
    endtask

    // Sample after every rising edge
    always @(posedge clk) begin
        #(SAMPLE_DELAY);
        if (checking)
            check_outputs("edge sample");
    end

    // Sample while the clock is stopped
    always begin
        #(PERIOD * 1.7);
        if (checking && !clock_running)
            check_outputs("clock stopped");
    end

    // Flag output moves away from a clock edge or a power-down assertion
    always @(pd or pre or rng or ready) begin
        if (checking && $realtime - last_edge_time > SETTLE_LIMIT
            && $realtime - last_assert_time > SETTLE_LIMIT)
            fail($sformatf("output moved between edges: pd=%b pre=%b rng=%b ready=%b",
                           pd, pre, rng, ready));
    end

    // Count the gated clock's pulses in each cycle
    wire gated_clock = dut.clock_gate.GCLK;
    int gated_rises = 0;
    int idle_edges = 0;

    always @(posedge gated_clock)
        gated_rises++;

    always @(posedge clk) begin
        #(SAMPLE_DELAY);
        if (checking) begin
            if (gated_rises != (gate_expected ? 1 : 0))
                fail($sformatf("%0d gated clock pulses in a cycle, expected %0d",
                               gated_rises, gate_expected ? 1 : 0));
            if (!gate_expected)
                idle_edges++;
        end
        gated_rises = 0;
    end

    // Measure high and low times of clk and of the gated clock
    // The gated clock's low time is measured only between pulses of adjacent
    // cycles, since a closed gate stretches it.
    realtime clock_rise_time = -1000.0;
    realtime clock_fall_time = -1000.0;
    realtime gated_rise_time = -1000.0;
    realtime gated_fall_time = -1000.0;
    realtime clock_high_min = 1.0e9, clock_high_max = 0.0, clock_low_min = 1.0e9;
    realtime gated_high_min = 1.0e9, gated_high_max = 0.0, gated_low_min = 1.0e9;

    always @(posedge clk) begin
        if (checking && clock_fall_time > clock_rise_time
            && $realtime - clock_fall_time < PERIOD)
            clock_low_min = $realtime - clock_fall_time < clock_low_min
                ? $realtime - clock_fall_time : clock_low_min;
        clock_rise_time = $realtime;
    end

    always @(negedge clk) begin
        if (checking) begin
            if ($realtime - clock_rise_time < clock_high_min)
                clock_high_min = $realtime - clock_rise_time;
            if ($realtime - clock_rise_time > clock_high_max)
                clock_high_max = $realtime - clock_rise_time;
        end
        clock_fall_time = $realtime;
    end

    always @(posedge gated_clock) begin
        if (checking && gated_fall_time > gated_rise_time
            && $realtime - gated_fall_time < PERIOD)
            gated_low_min = $realtime - gated_fall_time < gated_low_min
                ? $realtime - gated_fall_time : gated_low_min;
        gated_rise_time = $realtime;
    end

    always @(negedge gated_clock) begin
        if (checking) begin
            if ($realtime - gated_rise_time < gated_high_min)
                gated_high_min = $realtime - gated_rise_time;
            if ($realtime - gated_rise_time > gated_high_max)
                gated_high_max = $realtime - gated_rise_time;
        end
        gated_fall_time = $realtime;
    end

    task automatic check_pulse_widths();
        $display("  clk high %0.3f to %0.3f ns, low at least %0.3f ns",
                 clock_high_min, clock_high_max, clock_low_min);
        $display("  gated clock high %0.3f to %0.3f ns, low at least %0.3f ns",
                 gated_high_min, gated_high_max, gated_low_min);
        if (gated_high_min < clock_high_min - WIDTH_TOLERANCE
            || gated_high_max > clock_high_max + WIDTH_TOLERANCE)
            fail("gated clock high time differs from clk's");
        if (gated_low_min < clock_low_min - WIDTH_TOLERANCE)
            fail("gated clock low time shorter than clk's");
    endtask

    // Drive inputs and update the expectation
    task automatic update_power_down();
        bit asserted;
        asserted = pd_req || !rst_n;
        if (asserted && !power_down_asserted) begin
            last_assert_time = $realtime;
            wake_edge = NEVER;
        end
        if (!asserted && power_down_asserted)
            wake_edge = gated_edges + RELEASE_EDGES;
        power_down_asserted = asserted;
    endtask

    task automatic request_range(input bit value);
        apply_edges.push_back(gated_edges + RANGE_EDGES);
        apply_values.push_back(value);
    endtask

    task automatic set_rst_n(input bit value);
        rst_n = value;
        if (!value) begin
            last_assert_time = $realtime;
            apply_edges.delete();
            apply_values.delete();
        end else if (rng_req) begin
            request_range(1'b1);
        end
        update_power_down();
    endtask

    task automatic set_pd_req(input bit value);
        pd_req = value;
        update_power_down();
    endtask

    task automatic set_rng_req(input bit value);
        if (value != rng_req && rst_n)
            request_range(value);
        rng_req = value;
    endtask

    // Wait for a number of rising edges, then move to mid-cycle
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    // Check an asynchronous power-down
    task automatic check_power_down_now(input string where);
        #(SETTLE_LIMIT);
        if (pd !== 1'b1 || pre !== 1'b0 || ready !== 1'b0)
            fail($sformatf("%s: pd=%b pre=%b ready=%b %0.1f ns after the request",
                           where, pd, pre, ready, SETTLE_LIMIT));
        else
            $display("  pd=1 pre=0 ready=0 within %0.1f ns (%s)", SETTLE_LIMIT, where);
    endtask

    // Record output edges
    realtime pd_fall_time;
    realtime pre_fall_time;

    always @(negedge pd) pd_fall_time = $realtime;
    always @(negedge pre) pre_fall_time = $realtime;

    // Measure a wake-up in cycles from pd falling
    task automatic measure_wake(output int pre_cycles, output int ready_cycles);
        wait (ready === 1'b1);
        pre_cycles = $rtoi((pre_fall_time - pd_fall_time) / PERIOD + 0.5);
        ready_cycles = $rtoi(($realtime - pd_fall_time) / PERIOD + 0.5);
    endtask

    task automatic wait_ready(input int limit);
        int waited = 0;
        while (ready !== 1'b1 && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #(DRIVE_DELAY);
        if (ready !== 1'b1)
            fail($sformatf("ready still low after %0d cycles", limit));
    endtask

    int pre_cycles;
    int ready_cycles;
    int edge_mark;
    realtime time_mark;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("snogmc_seq_tb: start");
        rst_n = 1'b0;
        pd_req = 1'b0;
        rng_req = 1'b0;

        // Reset
        $display("case reset");
        #(SETTLE_LIMIT);
        checking = 1'b1;
        check_outputs("reset at time zero");
        cycles(3);
        set_rng_req(1'b1);
        cycles(5);
        set_rng_req(1'b0);
        set_pd_req(1'b1);
        cycles(2);
        set_rst_n(1'b1);
        cycles(6);

        // Wake-up
        $display("case wake-up");
        set_pd_req(1'b0);
        edge_mark = gated_edges;
        measure_wake(pre_cycles, ready_cycles);
        $display("  pd fell at edge %0d after the release, pre high %0d cycles, ready %0d cycles after pd",
                 wake_edge - edge_mark, pre_cycles, ready_cycles);
        if (pre_cycles != PRE_CYCLES)
            fail($sformatf("pre high %0d cycles", pre_cycles));
        if (ready_cycles != WAKE_CYCLES)
            fail($sformatf("ready %0d cycles after pd", ready_cycles));
        cycles(4);

        // Reset is power-down, and its release wakes
        $display("case reset while awake");
        set_rst_n(1'b0);
        check_power_down_now("rst_n low");
        cycles(3);
        set_rst_n(1'b1);
        measure_wake(pre_cycles, ready_cycles);
        $display("  after reset: pre high %0d cycles, ready %0d cycles after pd",
                 pre_cycles, ready_cycles);
        cycles(3);

        // Power-down with the clock stopped in the same cycle
        $display("case pd_req with the clock stopped in the same cycle");
        @(posedge clk);
        #(DRIVE_DELAY);
        clock_running = 1'b0;
        set_pd_req(1'b1);
        check_power_down_now("pd_req, clock stopping");
        #(PERIOD * 30);
        $display("  clock stopped for %0.0f ns, pd=%b", PERIOD * 30, pd);
        clock_running = 1'b1;
        cycles(5);
        set_pd_req(1'b0);
        measure_wake(pre_cycles, ready_cycles);
        $display("  after the stopped clock: pre %0d cycles, ready %0d cycles", pre_cycles, ready_cycles);
        cycles(2);

        // Power-down in the middle of the precharge and of the settle count
        $display("case pd_req during pre and during the settle count");
        set_pd_req(1'b1);
        cycles(4);
        set_pd_req(1'b0);
        cycles(RELEASE_EDGES + 3);
        set_pd_req(1'b1);
        check_power_down_now("pd_req during pre");
        cycles(4);
        set_pd_req(1'b0);
        cycles(RELEASE_EDGES + 20);
        set_pd_req(1'b1);
        check_power_down_now("pd_req during the count");
        cycles(4);
        set_pd_req(1'b0);
        wait_ready(WAKE_CYCLES + 10);
        cycles(3);

        // Range change while awake
        $display("case range change while awake");
        set_rng_req(1'b1);
        time_mark = $realtime;
        edge_mark = edge_count;
        wait (ready === 1'b0 || $realtime > time_mark + READY_LIMIT_CYCLES * PERIOD);
        if (ready !== 1'b0)
            fail("ready not low within 4 cycles of rng_req");
        else
            $display("  ready low %0.1f ns after rng_req (limit %0.1f ns)",
                     $realtime - time_mark, READY_LIMIT_CYCLES * PERIOD);
        wait (ready === 1'b1);
        $display("  rng=%b, ready high again %0d edges after rng_req",
                 rng, edge_count - edge_mark);
        cycles(5);
        set_rng_req(1'b0);
        wait_ready(RANGE_CYCLES + 10);
        cycles(2);

        // Range change just after wake-up
        $display("case range change just after wake-up");
        set_pd_req(1'b1);
        cycles(4);
        set_pd_req(1'b0);
        cycles(RELEASE_EDGES + 1);
        set_rng_req(1'b1);
        measure_wake(pre_cycles, ready_cycles);
        $display("  range at wake + 1: ready %0d cycles after pd", ready_cycles);
        cycles(2);
        set_pd_req(1'b1);
        cycles(4);
        set_pd_req(1'b0);
        cycles(RELEASE_EDGES + WAKE_CYCLES - RANGE_CYCLES + 6);
        set_rng_req(1'b0);
        wait_ready(RANGE_CYCLES + 10);
        $display("  range late in the wake count lengthens it to edge %0d after wake",
                 gated_edges - wake_edge);
        cycles(2);

        // pd_req and rng_req in the same cycle
        $display("case pd_req and rng_req in the same cycle");
        set_pd_req(1'b1);
        set_rng_req(1'b1);
        check_power_down_now("pd_req with rng_req");
        cycles(6);
        set_pd_req(1'b0);
        set_rng_req(1'b0);
        measure_wake(pre_cycles, ready_cycles);
        $display("  release with rng_req: pre %0d cycles, ready %0d cycles, rng=%b",
                 pre_cycles, ready_cycles, rng);
        cycles(2);

        // pd_req and rng_req in adjacent cycles
        $display("case pd_req and rng_req in adjacent cycles");
        for (int offset = -2; offset <= 2; offset++) begin
            set_pd_req(1'b1);
            cycles(5);
            if (offset < 0) begin
                set_rng_req(!rng_req);
                cycles(-offset);
                set_pd_req(1'b0);
            end else begin
                set_pd_req(1'b0);
                if (offset > 0)
                    cycles(offset);
                set_rng_req(!rng_req);
            end
            measure_wake(pre_cycles, ready_cycles);
            $display("  rng_req %0d cycles from the release: pre %0d cycles, ready %0d cycles, rng=%b",
                     offset, pre_cycles, ready_cycles, rng);
            cycles(2);
        end
        for (int offset = 0; offset <= 2; offset++) begin
            set_rng_req(!rng_req);
            if (offset > 0)
                cycles(offset);
            set_pd_req(1'b1);
            check_power_down_now($sformatf("pd_req %0d cycles after rng_req", offset));
            cycles(6);
            set_pd_req(1'b0);
            wait_ready(WAKE_CYCLES + 10);
            cycles(2);
        end

        // Range requested during power-down
        $display("case range requested during power-down");
        set_pd_req(1'b1);
        cycles(3);
        set_rng_req(!rng_req);
        cycles(10);
        set_pd_req(1'b0);
        measure_wake(pre_cycles, ready_cycles);
        $display("  clock running: rng=%b at wake, ready %0d cycles after pd", rng, ready_cycles);
        cycles(2);
        clock_running = 1'b0;
        set_pd_req(1'b1);
        #(PERIOD * 4);
        set_rng_req(!rng_req);
        #(PERIOD * 4);
        clock_running = 1'b1;
        cycles(1);
        set_pd_req(1'b0);
        measure_wake(pre_cycles, ready_cycles);
        $display("  clock stopped: rng=%b at wake, ready %0d cycles after pd", rng, ready_cycles);
        cycles(4);

        // Power-down with the clock running
        $display("case power-down with the clock running");
        edge_mark = idle_edges;
        set_pd_req(1'b1);
        check_power_down_now("pd_req, clock running");
        cycles(30);
        $display("  %0d gated cycles in power-down", idle_edges - edge_mark);
        if (idle_edges - edge_mark < 29)
            fail("gate not closed through power-down");
        set_pd_req(1'b0);
        measure_wake(pre_cycles, ready_cycles);
        $display("  release, clock running: pre %0d cycles, ready %0d cycles", pre_cycles, ready_cycles);
        cycles(2);

        // Release with the clock stopped
        $display("case release with the clock stopped");
        set_pd_req(1'b1);
        cycles(4);
        clock_running = 1'b0;
        #(PERIOD * 6);
        set_pd_req(1'b0);
        #(PERIOD * 6);
        clock_running = 1'b1;
        measure_wake(pre_cycles, ready_cycles);
        $display("  release, clock stopped: pre %0d cycles, ready %0d cycles", pre_cycles, ready_cycles);
        cycles(2);

        // pd_req pulses shorter than a clock period
        $display("case pd_req pulses shorter than a clock period");
        for (int phase = 0; phase < 3; phase++) begin
            @(posedge clk);
            #(DRIVE_DELAY + phase * PERIOD / 3);
            set_pd_req(1'b1);
            check_power_down_now($sformatf("pulse %0.1f ns after an edge",
                                           DRIVE_DELAY + phase * PERIOD / 3));
            #(PULSE_WIDTH - SETTLE_LIMIT);
            set_pd_req(1'b0);
            measure_wake(pre_cycles, ready_cycles);
            $display("  %0.1f ns pulse: pre %0d cycles, ready %0d cycles",
                     PULSE_WIDTH, pre_cycles, ready_cycles);
            cycles(2);
        end

        // Reset during power-down
        $display("case rst_n during power-down");
        set_rng_req(1'b1);
        wait_ready(RANGE_CYCLES + 10);
        set_pd_req(1'b1);
        cycles(4);
        set_rst_n(1'b0);
        #(SETTLE_LIMIT);
        if (rng !== 1'b0)
            fail("rng not cleared by rst_n in power-down");
        cycles(6);
        set_rst_n(1'b1);
        cycles(8);
        $display("  rng=%b before the release, rng_req=%b", rng, rng_req);
        set_pd_req(1'b0);
        measure_wake(pre_cycles, ready_cycles);
        $display("  after reset in power-down: pre %0d cycles, ready %0d cycles", pre_cycles, ready_cycles);
        cycles(2);
        set_rng_req(1'b0);
        wait_ready(RANGE_CYCLES + 10);
        cycles(2);

        // Gated clock pulse widths
        $display("case gated clock pulse widths");
        check_pulse_widths();

        // Report
        checking = 1'b0;
        $display("gated_high_min_ns = %0.3f", gated_high_min);
        $display("gated_low_min_ns = %0.3f", gated_low_min);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 5000);
        fail("timeout");
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
