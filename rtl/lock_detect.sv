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
    input  logic       settled,
    input  logic       race_busy,
    input  logic       race_done,
    input  logic       race_timeout,
    input  logic [9:0] race_count,
    output logic       race_start,
    output logic       lock
);

    logic [2:0] good_windows;
    logic       match;

    assign match = race_done && (race_count == 10'(TARGET));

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
            end else if (match) begin
                if (good_windows != 3'(WINDOWS))
                    good_windows <= good_windows + 1'b1;
                if (good_windows >= 3'(WINDOWS - 1) && settled)
                    lock <= 1'b1;
            end else if (race_done || race_timeout) begin
                good_windows <= '0;
                lock         <= 1'b0;
            end
        end
    end

endmodule
