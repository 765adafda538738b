// ==============================================================================
// offset_servo.sv  Bang-bang flop threshold servo
// ==============================================================================

`timescale 1ns / 1ps

module offset_servo #(
    parameter int FAST_WINDOW = 16,
    parameter int SLOW_WINDOW = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       slow,
    input  logic       early,
    input  logic       load,
    input  logic [5:0] load_value,
    output logic [5:0] trim,
    output logic       settled,
    output logic       pinned
);

    // A set trim bit loads the flop's clock, so a higher code samples later and
    // judges fb early more often. LATER is -1 for a trim that runs the other
    // way, and nothing else depends on the direction.
    localparam int LATER = 1;

    logic [8:0] decisions;
    logic [8:0] ones;
    logic [8:0] total;
    logic [8:0] window;
    logic       too_early;
    logic       too_late;
    logic       step_up;
    logic       last_up;
    logic       stepped;
    logic [1:0] reversals;

    assign window    = slow ? 9'(SLOW_WINDOW) : 9'(FAST_WINDOW);
    assign total     = ones + 9'(early);
    assign too_early = (total > ((window >> 1) + (window >> 3)));
    assign too_late  = (total < ((window >> 1) - (window >> 3)));
    assign step_up   = (LATER > 0) ? too_late : too_early;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= 6'd32;
            decisions <= '0;
            ones      <= '0;
            last_up   <= 1'b0;
            stepped   <= 1'b0;
            reversals <= '0;
            settled   <= 1'b0;
            pinned    <= 1'b0;
        end else if (load) begin
            trim      <= load_value;
            decisions <= '0;
            ones      <= '0;
            stepped   <= 1'b0;
            reversals <= '0;
            settled   <= 1'b0;
            pinned    <= 1'b0;
        end else if (!enable) begin
            decisions <= '0;
            ones      <= '0;
        end else if (decisions != window - 1'b1) begin
            decisions <= decisions + 1'b1;
            ones      <= total;
        end else begin
            decisions <= '0;
            ones      <= '0;

            // Balanced window
            if (!too_early && !too_late) begin
                settled <= 1'b1;

            // End stop
            end else if ((step_up && trim == 6'd63) || (!step_up && trim == 6'd0)) begin
                pinned <= 1'b1;

            // One step, settled once the steps have turned back twice
            end else begin
                trim    <= step_up ? trim + 1'b1 : trim - 1'b1;
                stepped <= 1'b1;
                last_up <= step_up;
                pinned  <= 1'b0;
                if (stepped && step_up != last_up) begin
                    if (reversals == 2'd1)
                        settled <= 1'b1;
                    else
                        reversals <= reversals + 1'b1;
                end
            end
        end
    end

endmodule
