// ==============================================================================
// dtc_lms.sv  Sign-sign LMS of the DTC gain
// ==============================================================================

`timescale 1ns / 1ps

module dtc_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        run,
    input  logic        check,
    input  logic        early,
    input  logic        residue_high,
    output logic [15:0] k,
    output logic [1:0]  gear,
    output logic        done,
    output logic        saturated,
    output logic        unbalanced
);

    // Sign chain. The divider edge closing a cycle is early by the residue times
    // the ckpre period, and the DTC delays it by k times the residue. A k that is
    // too small leaves fb early (early = 1) on large residues and late on small
    // ones, so k moves up when early agrees with the sign of the residue minus
    // its mean.
    //
    // residue_high comes out of frac_accum with the code it produced. That code is
    // applied on one refck edge and its fb edge is judged on the next. The flop
    // retimes its decision on the falling edge between, and desqo_ctrl takes it
    // in on the rising edge after, so the decision arrives two edges after its
    // code. PAIR_DELAY stages line the two up.
    localparam int PAIR_DELAY = 2;

    localparam int BALANCE_WINDOW = 1024;

    logic [PAIR_DELAY-1:0] delayed;
    logic        above;
    logic        raise;
    logic [15:0] step;
    logic [11:0] last_update;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic [11:0] updates;
    logic [9:0]  decisions;
    logic [10:0] ones;
    logic [10:0] total;

    // ------------------------------------------------------------------------
    // Residue paired with its decision
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            delayed <= '0;
        else
            delayed <= PAIR_DELAY'({delayed, residue_high});
    end

    // The accumulator wraps at 2^16, so a constant word visits the multiples of
    // 1/q for some power of two q >= 2, whose mean is 1/2 - 1/(2q). None sits on
    // the mean, and those at or above 1/2 are exactly those above it, so the
    // sign of the residue minus its mean is its top bit.
    assign above = delayed[PAIR_DELAY - 1];

    // ------------------------------------------------------------------------
    // Gain update
    // ------------------------------------------------------------------------

    // Gear steps in k words (1/64 LSB), and the last update of each gear
    always_comb begin
        case (gear)
            2'd0:    begin step = 16'd256; last_update = 12'd1023; end
            2'd1:    begin step = 16'd32;  last_update = 12'd2047; end
            2'd2:    begin step = 16'd8;   last_update = 12'd2047; end
            default: begin step = 16'd2;   last_update = 12'd4095; end
        endcase
    end

    assign raise   = (early == above);
    assign raised  = {1'b0, k} + {1'b0, step};
    assign lowered = {1'b0, k} - {1'b0, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k         <= 16'd40960;
            gear      <= '0;
            updates   <= '0;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else if (load) begin
            k <= load_value;
        end else if (restart) begin
            gear      <= '0;
            updates   <= '0;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else if (run && !saturated) begin
            // Saturation stops the updates and is reported
            if (raise && raised[16]) begin
                k         <= 16'hFFFF;
                saturated <= 1'b1;
            end else if (!raise && lowered[16]) begin
                k         <= '0;
                saturated <= 1'b1;
            end else begin
                k <= raise ? raised[15:0] : lowered[15:0];
            end

            // Gears by update count, the last one kept for tracking
            if (updates != last_update) begin
                updates <= updates + 1'b1;
            end else if (gear != 2'd3) begin
                updates <= '0;
                gear    <= gear + 1'b1;
            end else begin
                done <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sign balance
    // ------------------------------------------------------------------------

    // A flop stuck at either level leaves k untouched, so the balance of its
    // signs is watched once the servo has finished.
    assign total = ones + 11'(early);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions  <= '0;
            ones       <= '0;
            unbalanced <= 1'b0;
        end else if (restart || !check) begin
            decisions  <= '0;
            ones       <= '0;
            unbalanced <= restart ? 1'b0 : unbalanced;
        end else if (decisions != 10'(BALANCE_WINDOW - 1)) begin
            decisions <= decisions + 1'b1;
            ones      <= total;
        end else begin
            decisions <= '0;
            ones      <= '0;
            if (total < 11'(BALANCE_WINDOW / 4) || total > 11'(3 * BALANCE_WINDOW / 4))
                unbalanced <= 1'b1;
        end
    end

endmodule
