// snogmc sequencer

module snogmc_seq #(
    parameter int WAKE_CYCLES  = 40,
    parameter int RANGE_CYCLES = 16,
    parameter int PRE_CYCLES   = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd_req,
    input  logic rng_req,
    output logic pd,
    output logic pre,
    output logic rng,
    output logic ready
);

    localparam int LONGEST = WAKE_CYCLES > RANGE_CYCLES ? WAKE_CYCLES : RANGE_CYCLES;
    localparam int SETTLE_WIDTH = $clog2(LONGEST + 1);
    localparam int PRE_WIDTH = PRE_CYCLES > 2 ? $clog2(PRE_CYCLES) : 1;

    localparam logic [SETTLE_WIDTH-1:0] WAKE_LOAD = SETTLE_WIDTH'(WAKE_CYCLES);
    localparam logic [SETTLE_WIDTH-1:0] RANGE_LOAD = SETTLE_WIDTH'(RANGE_CYCLES);
    localparam logic [PRE_WIDTH-1:0] PRE_LAST = PRE_WIDTH'(PRE_CYCLES - 1);

    // Asynchronous power-down
    logic power_down;
    assign power_down = pd_req | ~rst_n;

    // Gate the clock in power-down
    // In power-down the gate stays open until a range request has reached
    // rng, so rng moves on the same edges as with a free clock. The enable
    // moves between clock edges only while every flop already holds its next
    // value or is held by power-down, apart from the synchronisers' first
    // stages and pre_done, which pd masks, so a short pulse from the gate's
    // latch changes no state that the outputs show.
    logic range_meta;
    logic range_sync;
    logic range_pending;
    logic clock_enable;
    logic gated_clock;

    assign range_pending = rng_req != rng || range_meta != rng || range_sync != rng;
    assign clock_enable = !power_down || (rst_n && range_pending);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(clock_enable),
        .GCLK(gated_clock)
    );

    // Synchronise the release of pd_req
    // The preset does the capture, so the first stage only shifts in zeros
    // and a pd_req pulse between clock edges is never lost.
    logic pd_meta;

    always_ff @(posedge gated_clock or posedge power_down)
        if (power_down) begin
            pd_meta <= 1'b1;
            pd      <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd      <= pd_meta;
        end

    // Synchronise and apply the range
    logic range_change;

    always_ff @(posedge gated_clock or negedge rst_n)
        if (!rst_n) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            rng        <= 1'b0;
        end else begin
            range_meta <= rng_req;
            range_sync <= range_meta;
            rng        <= range_sync;
        end

    assign range_change = range_sync != rng;

    // Count the precharge after wake-up
    logic [PRE_WIDTH-1:0] pre_count;
    logic pre_done;

    always_ff @(posedge gated_clock or posedge power_down)
        if (power_down) begin
            pre_count <= '0;
            pre_done  <= 1'b1;
        end else if (pd) begin
            pre_count <= '0;
            pre_done  <= 1'b0;
        end else if (!pre_done) begin
            if (pre_count == PRE_LAST)
                pre_done <= 1'b1;
            else
                pre_count <= pre_count + 1'b1;
        end

    // Decode pre from pd and pre_done
    // Both flops move pre towards 0 when power-down is asserted, so pre
    // cannot pulse high while the section turns off.
    assign pre = ~(pd | pre_done);

    // Settle counter
    // The count is held at the wake load through power-down and a range
    // change replaces it only when that lengthens what remains.
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [SETTLE_WIDTH-1:0] settle_remaining;
    logic [SETTLE_WIDTH-1:0] settle_next;

    assign settle_remaining = settle_count == '0 ? '0 : settle_count - 1'b1;

    always_comb
        if (pd)
            settle_next = WAKE_LOAD;
        else if (range_change && settle_remaining < RANGE_LOAD)
            settle_next = RANGE_LOAD;
        else
            settle_next = settle_remaining;

    // Register ready so that counter loads cannot glitch it
    always_ff @(posedge gated_clock or posedge power_down)
        if (power_down) begin
            settle_count <= WAKE_LOAD;
            ready        <= 1'b0;
        end else begin
            settle_count <= settle_next;
            ready        <= !pd && settle_next == '0;
        end

endmodule
