// ==============================================================================
// lock_detect.sv  Lock and loss of lock from window counts
// ==============================================================================

`timescale 1ns / 1ps

module lock_detect #(
    parameter int TARGET  = 256,
    parameter int WINDOWS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       watch,
    input  logic       settled,
    input  logic       early,
    input  logic       race_busy,
    input  logic       race_done,
    input  logic       race_timeout,
    input  logic [9:0] race_count,
    output logic       race_start,
    output logic       lock,
    output logic       slip,
    output logic       slip_fast
);

    logic        [2:0] good_windows;
    logic        [8:0] decisions;
    logic        [8:0] ones;
    logic              balanced;
    logic              was_balanced;
    logic              exact;
    logic              fast_window;
    logic signed [2:0] drift;

    // A vtune railed a few MHz short of the target slips so slowly that four
    // windows can count true. Its phase then runs past the flop, whose signs
    // stay on one side for most of a window, so lock is declared only when the
    // last two windows also hold 25 to 75% of each sign. The slow servo of the
    // tracking state may leave a window one-sided, so lock is lost on a count
    // alone.
    assign balanced    = (ones >= (decisions >> 2)) && (ones <= decisions - (decisions >> 2));
    assign exact       = race_done && (race_count == 10'(TARGET));
    assign fast_window = (race_count > 10'(TARGET));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= '0;
            ones      <= '0;
        end else if (race_start) begin
            decisions <= '0;
            ones      <= '0;
        end else if (race_busy && decisions != '1) begin
            decisions <= decisions + 1'b1;
            ones      <= ones + 9'(early);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_windows <= '0;
            was_balanced <= 1'b0;
            lock         <= 1'b0;
            race_start   <= 1'b0;
        end else begin
            race_start <= enable && !race_busy && !race_start;

            if (!enable) begin
                good_windows <= '0;
                was_balanced <= 1'b0;
                lock         <= 1'b0;
            end else if (exact) begin
                if (good_windows != 3'(WINDOWS))
                    good_windows <= good_windows + 1'b1;
                was_balanced <= balanced;
                if (good_windows >= 3'(WINDOWS - 1) && settled && balanced && was_balanced)
                    lock <= 1'b1;
            end else if (race_done || race_timeout) begin
                good_windows <= '0;
                was_balanced <= 1'b0;
                lock         <= 1'b0;
            end
        end
    end

    // A loop that has settled counts exactly, so two more windows off on one
    // side than on the other mean that vtune has railed and the band is out of
    // reach. The direction says which way the band must step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drift     <= '0;
            slip      <= 1'b0;
            slip_fast <= 1'b0;
        end else begin
            slip <= 1'b0;
            if (!enable || !watch) begin
                drift <= '0;
            end else if (race_done && !exact) begin
                if (fast_window && drift == 3'sd1) begin
                    drift     <= '0;
                    slip      <= 1'b1;
                    slip_fast <= 1'b1;
                end else if (!fast_window && drift == -3'sd1) begin
                    drift     <= '0;
                    slip      <= 1'b1;
                    slip_fast <= 1'b0;
                end else begin
                    drift <= fast_window ? drift + 3'sd1 : drift - 3'sd1;
                end
            end
        end
    end

endmodule
