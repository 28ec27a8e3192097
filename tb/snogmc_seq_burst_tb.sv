// snogmc sequencer burst testbench

`timescale 1ns / 1ps

module snogmc_seq_burst_tb;

    localparam real PERIOD = 62.5;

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

    // Stoppable clock, held low while stopped
    bit clock_running = 1'b1;

    always begin
        #(PERIOD / 2);
        clk = clock_running ? ~clk : 1'b0;
    end

    // Open the stimulus and the log
    string stimulus_name;
    string log_name;
    int stimulus;
    int log;
    bit logging = 1'b0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name)
            || !$value$plusargs("log=%s", log_name)) begin
            $display("snogmc_seq_burst_tb: error: give +stimulus=FILE and +log=FILE");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0) begin
            $display("snogmc_seq_burst_tb: error: cannot read %s", stimulus_name);
            $fatal(1);
        end
        log = $fopen(log_name, "w");
        if (log == 0) begin
            $display("snogmc_seq_burst_tb: error: cannot write %s", log_name);
            $fatal(1);
        end
        $fdisplay(log, "# time_ns signal value");
        logging = 1'b1;
    end

    // Log every edge of the pins and of the clock enable
    task automatic record(input string name, input logic value);
        if (logging)
            $fdisplay(log, "%0.3f %s %b", $realtime, name, value);
    endtask

    always @(rst_n) record("rst_n", rst_n);
    always @(pd_req) record("pd_req", pd_req);
    always @(rng_req) record("rng_req", rng_req);
    always @(clock_running) record("clock", clock_running);
    always @(pd) record("pd", pd);
    always @(pre) record("pre", pre);
    always @(rng) record("rng", rng);
    always @(ready) record("ready", ready);

    // Apply the stimulus in time order
    // Icarus compares a string variable wrongly in a case, so the name is a vector
    real when;
    logic [8*8-1:0] name;
    int value;
    int fields;
    int line_number = 0;
    int changes = 0;

    initial begin
        // Reset and power down from a known time, so that the preset sees an edge
        wait (logging);
        #1;
        $display("snogmc_seq_burst_tb: reading %s", stimulus_name);
        record("clock", clock_running);
        rst_n = 1'b0;
        pd_req = 1'b1;
        rng_req = 1'b0;

        forever begin
            fields = $fscanf(stimulus, "%f %s %d\n", when, name, value);
            line_number++;
            if (fields != 3) begin
                $display("snogmc_seq_burst_tb: error: stimulus line %0d unreadable", line_number);
                $fatal(1);
            end
            if (when < $realtime) begin
                $display("snogmc_seq_burst_tb: error: stimulus line %0d goes back in time", line_number);
                $fatal(1);
            end
            #(when - $realtime);

            case (name)
                "rst_n":   rst_n = value[0];
                "pd_req":  pd_req = value[0];
                "rng_req": rng_req = value[0];
                "clock":   clock_running = value[0];
                "end": begin
                    $fdisplay(log, "%0.3f end %0d", $realtime, changes);
                    $fclose(log);
                    $display("snogmc_seq_burst_tb: %0d changes applied, log in %s", changes, log_name);
                    $finish(0);
                end
                default: begin
                    $display("snogmc_seq_burst_tb: error: stimulus line %0d names %s", line_number, name);
                    $fatal(1);
                end
            endcase
            changes++;
            if (changes % 2000 == 0)
                $display("snogmc_seq_burst_tb: %0d changes at %0.1f us", changes, $realtime / 1000.0);
        end
    end

endmodule
