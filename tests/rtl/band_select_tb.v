// Testbench of the band-select FSM
`timescale 1ns/1fs

module band_select_tb #(
    parameter RATIO = 16,
    parameter BOTH_EDGES = 0,
    parameter WINDOW = 400,
    parameter SHORT = 160,
    parameter SHORT_STEPS = 4,
    parameter SETTLE = 16,
    parameter CLOSE = 16,
    parameter WIDTH = 12
);

    // Allow about twice the 1634 reference cycles of a silicon search
    localparam LIMIT = 4000;
    localparam READ = 2'd3;

    reg clk = 1'b0;
    reg refclk = 1'b0;
    reg rst_n = 1'b1;
    reg start = 1'b0;
    reg [WIDTH-1:0] target;
    wire [3:0] band;
    wire done;
    wire out_of_range;

    band_select #(
        .RATIO(RATIO), .BOTH_EDGES(BOTH_EDGES), .WINDOW(WINDOW), .SHORT(SHORT),
        .SHORT_STEPS(SHORT_STEPS), .SETTLE(SETTLE), .CLOSE(CLOSE), .WIDTH(WIDTH)
    ) dut (
        .clk(clk), .refclk(refclk), .rst_n(rst_n), .start(start),
        .target(target), .band(band), .done(done), .out_of_range(out_of_range)
    );

    // Print an error line and stop with a non-zero exit status
    task automatic stop(input string message);
        $display("error: %0s", message);
        $fatal(1);
    endtask

    // Read the settings and the band file
    //
    // Every timed process waits for ready, so that nothing runs with a
    // period of 0 when a $fatal of the FSM stops the first time step.
    reg [8*1024-1:0] path;
    real period;
    real phase = 0.0;
    real reset_at = -1.0;
    real restart_at = -1.0;
    real start_at = -1.0;
    real dead_at = -1.0;
    real next_at = -1.0;
    reg [WIDTH-1:0] next_target;
    real frequency [0:15];
    reg ready = 1'b0;
    initial begin : settings
        reg [31:0] number;
        integer file, count, words, fields;
        reg [8*256-1:0] line;
        string word, rest;
        real value;

        // Take the plusargs
        if (!$value$plusargs("bands=%s", path))
            stop("no +bands=FILE given");
        if (!$value$plusargs("ref_ns=%f", period) || !(period > 0.0))
            stop("no reference period +ref_ns=NS above 0 given");
        if ($value$plusargs("target=%d", number)) begin
            if ($isunknown(number) || number >= (1 << WIDTH))
                stop($sformatf("target is not a whole number of at most %0d bits", WIDTH));
            target = number[WIDTH-1:0];
        end else if (!$value$plusargs("target_bits=%b", target))
            stop("no +target=COUNT or +target_bits=BITS given");
        void'($value$plusargs("phase_ns=%f", phase));
        if (phase < 0.0)
            stop("the oscillator's start phase is negative");
        start_at = 4.0 * period;
        if ($value$plusargs("start_ns=%f", start_at) && !(start_at > 0.0))
            stop("the first start must come after time 0");
        if ($value$plusargs("dead_ns=%f", dead_at) && !(dead_at > 0.0))
            stop("the oscillator must stop after time 0");
        if ($value$plusargs("reset_ns=%f", reset_at) != $value$plusargs("restart_ns=%f", restart_at))
            stop("+reset_ns and +restart_ns go together");
        if (reset_at >= 0.0 && (reset_at < start_at + 3.0 * period || restart_at < reset_at + 3.0 * period))
            stop("the reset must come after the first start and the restart a period after its release");
        if ($value$plusargs("next_ns=%f", next_at) != $value$plusargs("next_target=%d", number))
            stop("+next_ns and +next_target go together");
        if (next_at >= 0.0) begin
            if ($isunknown(number) || number >= (1 << WIDTH))
                stop($sformatf("the next target is not a whole number of at most %0d bits", WIDTH));
            next_target = number[WIDTH-1:0];
        end
        $display("settings ratio=%0d both_edges=%0d window=%0d short=%0d short_steps=%0d settle=%0d close=%0d width=%0d ref_ns=%0.6f target=%b",
            RATIO, BOTH_EDGES, WINDOW, SHORT, SHORT_STEPS, SETTLE, CLOSE, WIDTH, period, target);

        // Read one frequency in GHz a line, band 0 first
        file = $fopen(path, "r");
        if (file == 0)
            stop($sformatf("cannot open band file %0s", path));
        count = 0;
        while ($fgets(line, file) != 0) begin
            words = $sscanf(line, "%s", word);
            if (words < 1 || word.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%f %s", value, rest);
            if (fields != 1)
                stop($sformatf("band file %0s: line of band %0d is not one number", path, count));
            if (count > 15)
                stop($sformatf("band file %0s: holds more than 16 bands", path));
            if (!(value > 0.0))
                stop($sformatf("band file %0s: band %0d is not above 0 GHz", path, count));
            if (count > 0 && !(value < frequency[count-1]))
                stop($sformatf("band file %0s: band %0d does not fall below band %0d", path, count, count - 1));
            frequency[count] = value;
            count = count + 1;
        end
        $fclose(file);
        if (count != 16)
            stop($sformatf("band file %0s: holds %0d bands, not 16", path, count));
        ready = 1'b1;
    end

    // Run the reference clock
    initial begin
        wait (ready);
        forever begin
            #(period / 2.0) refclk = 1'b1;
            #(period / 2.0) refclk = 1'b0;
        end
    end

    // Run the oscillator at the frequency of the present band
    //
    // Its first edge comes phase_ns after the first reference edge, when
    // the reset has set band. Each edge time is kept as a real and the
    // delay taken from it, so that rounding to the femtosecond does not
    // pile up over a window. It stops for good at dead_ns when given.
    real edge_at;
    initial begin
        wait (ready);
        edge_at = period / 2.0 + phase;
        while (dead_at < 0.0 || edge_at < dead_at) begin
            #(edge_at - $realtime);
            if ($isunknown(band))
                stop($sformatf("band has an unknown bit (%b) at %0.3f ns", band, $realtime));
            clk = ~clk;
            edge_at = edge_at + 0.5 / frequency[band];
        end
        #(dead_at - $realtime);
        $display("oscillator stopped time=%0.3f", $realtime);
    end

    // Reset, then release it two periods later
    //
    // The reset falls a quarter period in, not at time 0, so that the
    // FSM sees its edge whatever order the processes start in.
    initial begin
        wait (ready);
        #(period / 4.0) rst_n = 1'b0;
        #(2.0 * period - period / 4.0) rst_n = 1'b1;
    end

    // Pulse start for two periods at start_ns, four periods in unless given
    initial begin
        wait (ready);
        #(start_at) start = 1'b1;
        $display("start time=%0.3f", $realtime);
        #(2.0 * period) start = 1'b0;
    end

    // Start a second search with the next target
    initial begin
        wait (ready);
        if (next_at >= 0.0) begin
            #(next_at);
            if (done !== 1'b1)
                stop($sformatf("the next start at %0.3f ns comes before the first done", next_at));
            target = next_target;
            start = 1'b1;
            $display("start time=%0.3f", $realtime);
            #(2.0 * period) start = 1'b0;
        end
    end

    // Reset at reset_ns, then start again
    initial begin
        wait (ready);
        if (reset_at >= 0.0) begin
            #(reset_at);
            $display("reset time=%0.3f step=%0d band=%0d done=%0d out_of_range=%0d", $realtime, dut.step, band, done,
                out_of_range);
            rst_n = 1'b0;
            #0.001;
            $display("reset held time=%0.3f band=%0d done=%0d out_of_range=%0d", $realtime, band, done, out_of_range);
            #(2.0 * period - 0.001) rst_n = 1'b1;
            #(restart_at - $realtime) start = 1'b1;
            $display("start time=%0.3f", $realtime);
            #(2.0 * period) start = 1'b0;
        end
    end

    // Stop when an edge of the divided clock meets an edge of the gate
    //
    // Such an edge could fall on either side of the window in silicon,
    // so the count would no longer be exact. The check holds them 10 fs
    // apart, which rounding of the edge times cannot bridge.
    real dclk_at = -1.0;
    real gate_at = -1.0;
    always @(dut.dclk)
        if (rst_n) begin
            dclk_at = $realtime;
            if (gate_at >= 0.0 && dclk_at - gate_at < 0.00001)
                stop($sformatf("an edge of the divided clock meets a gate edge at %0.6f ns; move +phase_ns", dclk_at));
        end
    always @(dut.gate)
        if (rst_n && !$isunknown(dut.gate)) begin
            gate_at = $realtime;
            if (dclk_at >= 0.0 && gate_at - dclk_at < 0.00001)
                stop($sformatf("an edge of the divided clock meets a gate edge at %0.6f ns; move +phase_ns", gate_at));
        end

    // Print every change of band and of out_of_range
    always @(band)
        if (!$isunknown(band))
            $display("band time=%0.3f band=%0d", $realtime, band);
    always @(out_of_range)
        if (!$isunknown(out_of_range))
            $display("out_of_range time=%0.3f value=%0d", $realtime, out_of_range);

    // Print every window as the FSM reads it, with the decision it takes
    always @(posedge refclk)
        if (rst_n && dut.state == READ && dut.timer == 1) begin : window
            integer step, counted, cycles, count, found;
            real read_at;
            string decision;
            step = dut.step;
            counted = band;
            cycles = dut.window;
            count = dut.count;
            found = dut.found;
            read_at = $realtime;
            #(period / 4.0);
            if (step < 3)
                decision = band & (4'd8 >> step) ? "keep" : "drop";
            else if (step == 3)
                decision = band == counted ? "keep" : "drop";
            else if (step == 4)
                decision = band > counted ? "up" : "down";
            else
                decision = band == found ? "found" : "neighbour";
            $display("window time=%0.3f step=%0d band=%0d cycles=%0d count=%0d decision=%0s next=%0d",
                read_at, step, counted, cycles, count, decision, band);
        end

    // Stop when no done comes within LIMIT reference cycles of a start
    integer cycles_since_start = 0;
    real started_at = 0.0;
    always @(posedge start)
        started_at = $realtime;
    always @(posedge refclk)
        if (start)
            cycles_since_start <= 0;
        else if (cycles_since_start >= LIMIT)
            stop($sformatf("no done within %0d reference cycles of the start at %0.3f ns", LIMIT, started_at));
        else
            cycles_since_start <= cycles_since_start + 1;

    // Print every search's code once done rises, and the result after the last start
    always @(posedge done) begin : result
        real done_at;
        done_at = $realtime;
        #(period / 2.0);
        $display("done time=%0.3f code=%0d out_of_range=%0d", done_at, band, out_of_range);
        if (done_at > restart_at && done_at > next_at) begin
            $display("result code=%0d out_of_range=%0d done_at_ns=%0.3f", band, out_of_range, done_at);
            $finish(0);
        end
    end

endmodule
