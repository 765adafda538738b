// ==============================================================================
// lock_detect_tb.sv  Self-checking testbench for lock_detect
// ==============================================================================

`timescale 1ns / 1ps

module lock_detect_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       watch = 1'b0;
    logic       settled = 1'b0;
    logic       early = 1'b0;
    logic       served = 1'b1;
    logic [5:0] trim = 6'd32;
    logic       race_busy = 1'b0;
    logic       race_done = 1'b0;
    logic       race_timeout = 1'b0;
    logic [9:0] race_count = '0;
    logic       race_start;
    logic       near;
    logic       lock;
    logic       slip;
    logic       slip_fast;

    int unsigned errors = 0;
    int unsigned checks = 0;

    // Sign pattern: a run of `first` ones, then `second` zeros, repeated
    int unsigned first = 4;
    int unsigned second = 4;
    int unsigned phase = 0;
    int unsigned count_error = 0;

    lock_detect dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .watch        (watch),
        .settled      (settled),
        .early        (early),
        .served       (served),
        .trim         (trim),
        .race_busy    (race_busy),
        .race_done    (race_done),
        .race_timeout (race_timeout),
        .race_count   (race_count),
        .race_start   (race_start),
        .near         (near),
        .lock         (lock),
        .slip         (slip),
        .slip_fast    (slip_fast)
    );

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Race counter and flop stand-ins
    // ------------------------------------------------------------------------

    // A window takes 262 cycles with its handshake and counts 256 plus count_error
    int unsigned window_cycles = 0;

    always @(posedge clk) begin
        race_done <= 1'b0;
        if (race_start && !race_busy) begin
            race_busy     <= 1'b1;
            window_cycles = 0;
        end else if (race_busy) begin
            window_cycles++;
            if (window_cycles == 262) begin
                race_busy  <= 1'b0;
                race_done  <= 1'b1;
                race_count <= 10'(256 + count_error);
            end
        end

        early <= (phase < first);
        phase = (phase + 1 == first + second) ? 0 : phase + 1;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_lock(string what, logic expected);
        checks++;
        if (lock !== expected) begin
            errors++;
            $display("FAIL %s at %0t: lock=%b, expected %b", what, $time, lock, expected);
        end
    endtask

    // Cycles until lock rises, or the limit
    task automatic cycles_to_lock(input int unsigned limit, output int unsigned cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic restart(int unsigned ones, int unsigned zeros, logic word_served);
        enable  = 1'b0;
        settled = 1'b0;
        repeat (4) @(negedge clk);
        first   = ones;
        second  = zeros;
        phase   = 0;
        served  = word_served;
        enable  = 1'b1;
        settled = 1'b1;
    endtask

    int unsigned cycles;

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        watch = 1'b1;

        // Short runs lock after the quiet span and two exact windows
        restart(4, 4, 1'b1);
        cycles_to_lock(3000, cycles);
        expect_lock("short runs", 1'b1);
        checks++;
        if (cycles < 384 || cycles > 800) begin
            errors++;
            $display("FAIL short runs locked after %0d cycles, expected 384 to 800", cycles);
        end

        // Once locked, one-sided signs keep lock, and a count off by one loses it
        first  = 1;
        second = 0;
        phase  = 0;
        repeat (1000) @(negedge clk);
        expect_lock("one-sided signs after lock", 1'b1);
        count_error = 1;
        repeat (300) @(negedge clk);
        expect_lock("count off by one", 1'b0);
        count_error = 0;

        // Runs of 64 equal signs never lock a served word
        restart(64, 64, 1'b1);
        cycles_to_lock(5000, cycles);
        expect_lock("runs of 64, served word", 1'b0);

        // Runs of 63 lock
        restart(63, 63, 1'b1);
        cycles_to_lock(3000, cycles);
        expect_lock("runs of 63, served word", 1'b1);

        // A word outside the served range allows runs up to 127
        restart(100, 100, 1'b0);
        cycles_to_lock(3000, cycles);
        expect_lock("runs of 100, word outside", 1'b1);
        restart(128, 128, 1'b0);
        cycles_to_lock(5000, cycles);
        expect_lock("runs of 128, word outside", 1'b0);

        // A servo that walks its trim a step every 24 decisions, as it does following a
        // moving error, holds lock back on a served word but not on a word outside
        restart(4, 4, 1'b1);
        for (int i = 0; i < 50; i++) begin
            trim = 6'(8 + i);
            repeat (24) @(negedge clk);
            if (lock)
                break;
        end
        expect_lock("trim walking, served word", 1'b0);
        restart(4, 4, 1'b0);
        cycles_to_lock(3000, cycles);
        expect_lock("trim still, word outside", 1'b1);

        // Without the servo settled, or with a count off, there is no lock
        restart(4, 4, 1'b1);
        settled = 1'b0;
        cycles_to_lock(3000, cycles);
        expect_lock("servo not settled", 1'b0);
        restart(4, 4, 1'b1);
        count_error = 1;
        cycles_to_lock(3000, cycles);
        expect_lock("every count off", 1'b0);
        count_error = 0;

        // near follows an exact window and 64 decisions with no long run
        restart(1, 0, 1'b1);
        repeat (1500) @(negedge clk);
        checks++;
        if (near) begin
            errors++;
            $display("FAIL near asserted with one sign held");
        end
        restart(4, 4, 1'b1);
        settled = 1'b0;
        repeat (600) @(negedge clk);
        checks++;
        if (!near) begin
            errors++;
            $display("FAIL near not asserted with short runs");
        end

        // Reset asserted between clock edges
        rst_n = 1'b0;
        #1 checks++;
        if (lock !== 1'b0 || near !== 1'b0 || slip !== 1'b0) begin
            errors++;
            $display("FAIL asynchronous reset");
        end

        if (errors == 0) begin
            $display("PASS lock_detect: %0d checks", checks);
            $finish;
        end
        $display("FAIL lock_detect: %0d of %0d checks", errors, checks);
        $fatal(1);
    end

endmodule
