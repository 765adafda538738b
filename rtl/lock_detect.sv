// ==============================================================================
// lock_detect.sv  Lock from exact counts and short flop runs
// ==============================================================================

`timescale 1ns / 1ps

module lock_detect #(
    parameter int TARGET    = 256,
    parameter int WINDOWS   = 2,
    parameter int RUN_LIMIT = 128,
    parameter int SHORT_RUN = 64,
    parameter int NEAR      = 64,
    parameter int QUIET     = 384,
    parameter int TRIM_SPAN = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       watch,
    input  logic       settled,
    input  logic       early,
    input  logic       served,
    input  logic [5:0] trim,
    input  logic       race_busy,
    input  logic       race_done,
    input  logic       race_timeout,
    input  logic [9:0] race_count,
    output logic       race_start,
    output logic       near,
    output logic       lock,
    output logic       slip,
    output logic       slip_fast
);

    logic        [1:0] good_windows;
    logic        [7:0] run;
    logic              last_early;
    logic              held;
    logic        [7:0] calm;
    logic        [9:0] quiet;
    logic        [6:0] slot;
    logic        [5:0] anchor;
    logic              wandered;
    logic              exact;
    logic              fast_window;
    logic signed [2:0] drift;

    assign exact       = race_done && (race_count == 10'(TARGET));
    assign fast_window = (race_count > 10'(TARGET));

    // ------------------------------------------------------------------------
    // Phase error bound
    // ------------------------------------------------------------------------

    // In a settled loop the flop's signs follow the residue's misscancellation
    // and noise about the threshold, so neither sign lasts long. A phase error
    // held beyond that swing holds one sign, whether the loop is still settling
    // or vtune has railed just short of the target. Words that LMS serves
    // repeat their residue within 37 cycles and take the shorter limit.
    //
    // The fast servo can follow a moving error with its threshold and so hide
    // it from the runs. On served words a trim that moves more than TRIM_SPAN
    // codes within a slot of 128 decisions restarts the quiet count. Nearer an
    // integer the servo follows the residue's slow sawtooth that far, so there
    // the trim is not judged.
    assign held     = (run == (served ? 8'(SHORT_RUN - 1) : 8'(RUN_LIMIT - 1)));
    assign wandered = served && (({1'b0, trim} > {1'b0, anchor} + 7'(TRIM_SPAN))
                                 || ({1'b0, anchor} > {1'b0, trim} + 7'(TRIM_SPAN)));

    // Loop within the swing of the untrimmed threshold, after an exact window
    assign near = (calm == 8'(NEAR)) && (good_windows != '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= '0;
            last_early <= 1'b0;
            calm       <= '0;
            quiet      <= '0;
            slot       <= '0;
            anchor     <= '0;
        end else begin
            last_early <= early;
            if (!enable || early != last_early)
                run <= '0;
            else if (!held)
                run <= run + 1'b1;

            if (!enable || held || (race_done && !exact) || race_timeout)
                calm <= '0;
            else if (!near)
                calm <= calm + 1'b1;

            slot <= slot + 1'b1;
            if (slot == '1 || wandered)
                anchor <= trim;

            if (!enable || !settled || held || wandered || (race_done && !exact) || race_timeout)
                quiet <= '0;
            else if (quiet != 10'(QUIET))
                quiet <= quiet + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Lock
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_windows <= '0;
            lock         <= 1'b0;
            race_start   <= 1'b0;
        end else begin
            race_start <= enable && !race_busy && !race_start;

            if (!enable) begin
                good_windows <= '0;
                lock         <= 1'b0;
            end else if (race_done || race_timeout) begin
                if (exact && good_windows != 2'(WINDOWS))
                    good_windows <= good_windows + 1'b1;
                else if (!exact)
                    good_windows <= '0;
            end

            // The tracking state's slow servo can leave a window one-sided, so
            // once asserted lock is lost on a count alone
            if (enable && (race_timeout || (race_done && !exact)))
                lock <= 1'b0;
            else if (enable && good_windows == 2'(WINDOWS) && quiet == 10'(QUIET))
                lock <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Slip
    // ------------------------------------------------------------------------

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
