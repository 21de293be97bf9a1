// Band-select FSM of the hopcoil VCO

module band_select #(
    parameter RATIO = 16,
    parameter BOTH_EDGES = 0,
    parameter WINDOW = 400,
    parameter SHORT = 160,
    parameter SHORT_STEPS = 4,
    parameter SETTLE = 16,
    parameter CLOSE = 16,
    parameter WIDTH = 12
) (
    input clk,
    input refclk,
    input rst_n,
    input start,
    input [WIDTH-1:0] target,
    output reg [3:0] band,
    output reg done,
    output reg out_of_range
);

    localparam IDLE = 2'd0, WAIT = 2'd1, COUNT = 2'd2, READ = 2'd3;
    localparam TIMER = 16;

    // Refuse a divider that cannot keep an even duty
    initial begin
        if (RATIO < 1 || (RATIO > 1 && RATIO % 2 != 0))
            $fatal(1, "band_select: RATIO must be 1 or even, not %0d", RATIO);
        if (SHORT < 1 || WINDOW < 1 || SETTLE < 1 || CLOSE < 1 || SHORT_STEPS < 0 || SHORT_STEPS > 4)
            $fatal(1, "band_select: windows and waits must be at least one reference cycle");
        if (SHORT >= 1 << TIMER || WINDOW >= 1 << TIMER || SETTLE >= 1 << TIMER || CLOSE >= 1 << TIMER)
            $fatal(1, "band_select: windows and waits must stay below %0d reference cycles", 1 << TIMER);
    end

    // Release the reset through two flops on refclk
    reg [1:0] release_sync;
    always @(posedge refclk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    wire reset_n = release_sync[1];

    // Bring start into the reference domain through two flops
    reg [1:0] start_sync;
    always @(posedge refclk or negedge rst_n)
        if (!rst_n)
            start_sync <= 2'b00;
        else
            start_sync <= {start_sync[0], start};

    // Divide clk
    wire dclk;
    generate
        if (RATIO == 1) begin : undivided
            assign dclk = clk;
        end else begin : divided
            localparam integer HALF = RATIO / 2 - 1;
            localparam [15:0] LAST = HALF[15:0];
            reg [15:0] phase;
            reg half;
            always @(posedge clk or negedge rst_n)
                if (!rst_n) begin
                    phase <= 0;
                    half <= 1'b0;
                end else if (phase == LAST) begin
                    phase <= 0;
                    half <= ~half;
                end else begin
                    phase <= phase + 1'b1;
                end
            assign dclk = half;
        end
    endgenerate

    // Bring the gate into the divided clock's domain on each edge
    //
    // Each counter has its own synchroniser, so that the rising and the
    // falling count each cover the gate's own span and both edges add
    // resolution.
    reg gate;
    reg [1:0] rise_sync;
    always @(posedge dclk or negedge rst_n)
        if (!rst_n)
            rise_sync <= 2'b00;
        else
            rise_sync <= {rise_sync[0], gate};

    reg [1:0] fall_sync;
    always @(negedge dclk or negedge rst_n)
        if (!rst_n)
            fall_sync <= 2'b00;
        else
            fall_sync <= {fall_sync[0], gate};

    // Clear both counters before every window
    //
    // The clear acts at once, not on an edge of the divided clock, so that
    // an oscillator that has stopped reads zero and not the last count. It
    // is released on the reference edge that opens the gate, and the gate
    // reaches the counters two edges of the divided clock later, so the
    // release never meets a counter that is about to change.
    reg clear;

    // Count rising edges while the gate is open
    reg [WIDTH-1:0] rises;
    always @(posedge dclk or posedge clear)
        if (clear)
            rises <= 0;
        else if (rise_sync[1] && rises != {WIDTH{1'b1}})
            rises <= rises + 1'b1;

    // Count falling edges while the gate is open
    reg [WIDTH-1:0] falls;
    always @(negedge dclk or posedge clear)
        if (clear)
            falls <= 0;
        else if (fall_sync[1] && falls != {WIDTH{1'b1}})
            falls <= falls + 1'b1;

    wire [WIDTH:0] count = BOTH_EDGES ? rises + falls : {1'b0, rises};
    wire [WIDTH:0] goal = {1'b0, target};

    // Scale the target to the window of each step
    reg [2:0] step;
    localparam [TIMER-1:0] FULL = WINDOW[TIMER-1:0];
    localparam [TIMER-1:0] FIRST = SHORT[TIMER-1:0];
    localparam [TIMER-1:0] WAITS = SETTLE[TIMER-1:0];
    localparam [TIMER-1:0] READS = CLOSE[TIMER-1:0];
    localparam [2:0] SHORTS = SHORT_STEPS[2:0];
    wire [TIMER-1:0] window = step < SHORTS ? FIRST : FULL;
    wire [WIDTH+TIMER:0] scaled_count = {{TIMER{1'b0}}, count} * {{WIDTH+1{1'b0}}, FULL};
    wire [WIDTH+TIMER:0] scaled_target = {{TIMER+1{1'b0}}, target} * {{WIDTH+1{1'b0}}, window};
    wire above = scaled_count > scaled_target;

    // Search, then compare the found code with its neighbour
    reg [1:0] state;
    reg [TIMER-1:0] timer;
    reg [3:0] code;
    reg [3:0] found;
    reg [WIDTH:0] found_count;
    reg starting;
    wire [3:0] kept = above ? band : code;
    wire [WIDTH:0] found_distance = found_count > goal ? found_count - goal : goal - found_count;
    wire [WIDTH:0] distance = count > goal ? count - goal : goal - count;

    // Settle on the nearer code, the lower one on a tie
    wire keep_found = distance > found_distance || (distance == found_distance && band > found);
    wire [3:0] settled = keep_found ? found : band;
    wire [WIDTH:0] settled_count = keep_found ? found_count : count;

    // Flag an end band that the target lies beyond
    wire beyond = (settled == 4'd0 && goal > settled_count) || (settled == 4'd15 && goal < settled_count);

    always @(posedge refclk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            band <= 4'd8;
            done <= 1'b0;
            out_of_range <= 1'b0;
            gate <= 1'b0;
            clear <= 1'b1;
            step <= 0;
            timer <= 0;
            code <= 0;
            found <= 0;
            found_count <= 0;
            starting <= 1'b0;
        end else begin
            starting <= start_sync[1];
            case (state)
                IDLE:
                    if (start_sync[1] && !starting) begin
                        done <= 1'b0;
                        out_of_range <= 1'b0;
                        step <= 0;
                        code <= 0;
                        band <= 4'd8;
                        timer <= WAITS;
                        state <= WAIT;
                    end
                WAIT:
                    if (timer == 1) begin
                        gate <= 1'b1;
                        clear <= 1'b0;
                        timer <= window;
                        state <= COUNT;
                    end else
                        timer <= timer - 1'b1;
                COUNT:
                    if (timer == 1) begin
                        gate <= 1'b0;
                        timer <= READS;
                        state <= READ;
                    end else
                        timer <= timer - 1'b1;
                READ:
                    if (timer != 1)
                        timer <= timer - 1'b1;
                    else begin
                        timer <= WAITS;
                        state <= WAIT;
                        clear <= 1'b1;
                        step <= step + 1'b1;
                        if (step < 3) begin
                            code <= kept;
                            band <= kept | (4'd4 >> step);
                        end else if (step == 3) begin
                            found <= kept;
                            band <= kept;
                        end else if (step == 4) begin
                            found_count <= count;
                            if (count > goal)
                                band <= found == 4'd15 ? 4'd14 : found + 1'b1;
                            else
                                band <= found == 4'd0 ? 4'd1 : found - 1'b1;
                        end else begin
                            band <= settled;
                            out_of_range <= beyond;
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end
            endcase
        end

endmodule
