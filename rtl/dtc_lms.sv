// ==============================================================================
// dtc_lms.sv  Sign-sign LMS of the DTC gain and bow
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
    input  logic        bow_high,
    output logic [15:0] k,
    output logic [9:0]  bow,
    output logic [1:0]  gear,
    output logic        done,
    output logic        saturated,
    output logic        unbalanced
);

    // Sign chain. The divider edge closing a cycle is early by the residue times
    // the ckpre period, and the DTC delays it by k times the residue. A k that is
    // too small leaves fb early (early = 1) on large residues and late on small
    // ones, so k moves up when early agrees with the sign of the residue minus
    // its mean. bow lowers the code in the middle of the residue range against
    // its ends, in steps that follow r(1 - r), and is trimmed the same way.
    //
    // residue_high comes out of frac_accum with the code it produced. That code is
    // applied on one refck edge and its fb edge is judged on the next. The flop
    // retimes its decision on the falling edge between, and desqo_ctrl takes it
    // in on the rising edge after, so the decision arrives two edges after its
    // code. PAIR_DELAY stages line the two up.
    localparam int PAIR_DELAY = 2;

    localparam int BALANCE_WINDOW = 1024;

    logic [PAIR_DELAY-1:0] delayed;
    logic [PAIR_DELAY-1:0] delayed_bow;
    logic        above;
    logic        bow_above;
    logic        raise;
    logic        bow_raise;
    logic [15:0] step;
    logic [11:0] last_update;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic [11:0] updates;
    logic        k_done;
    logic        k_saturated;

    logic [1:0]  bow_gear;
    logic [11:0] bow_fine;
    logic [11:0] bow_step;
    logic [11:0] bow_last_update;
    logic [12:0] bow_raised;
    logic [12:0] bow_lowered;
    logic [11:0] bow_updates;
    logic        bow_done;
    logic        bow_saturated;

    logic [9:0]  decisions;
    logic [10:0] ones;
    logic [10:0] total;

    assign done      = k_done && bow_done;
    assign saturated = k_saturated || bow_saturated;

    // ------------------------------------------------------------------------
    // Residue paired with its decision
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delayed     <= '0;
            delayed_bow <= '0;
        end else begin
            delayed     <= PAIR_DELAY'({delayed, residue_high});
            delayed_bow <= PAIR_DELAY'({delayed_bow, bow_high});
        end
    end

    // The accumulator wraps at 2^16, so a constant word visits the multiples of
    // 1/q for some power of two q >= 2, whose mean is 1/2 - 1/(2q). None sits on
    // the mean, and those at or above 1/2 are exactly those above it, so the
    // sign of the residue minus its mean is its top bit.
    //
    // The bow's sign is taken against the median of r(1 - r), not its mean:
    // bow_high is set for r in [1/4, 3/4), which holds exactly half of every such
    // pattern. Against the mean, 5 of 8 residues at q = 8 lie above, and the bow
    // then integrates the flop's offset until the servo has centred it.
    assign above     = delayed[PAIR_DELAY - 1];
    assign bow_above = delayed_bow[PAIR_DELAY - 1];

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
            k           <= 16'd40960;
            gear        <= '0;
            updates     <= '0;
            k_done      <= 1'b0;
            k_saturated <= 1'b0;
        end else if (load) begin
            k <= load_value;
        end else if (restart) begin
            gear        <= '0;
            updates     <= '0;
            k_done      <= 1'b0;
            k_saturated <= 1'b0;
        end else if (run && !saturated) begin
            // Saturation stops the updates and is reported
            if (raise && raised[16]) begin
                k           <= 16'hFFFF;
                k_saturated <= 1'b1;
            end else if (!raise && lowered[16]) begin
                k           <= '0;
                k_saturated <= 1'b1;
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
                k_done <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Bow update
    // ------------------------------------------------------------------------

    // Gear steps in quarters of a bow word (1/256 LSB), and the last update of
    // each gear. The last step is a quarter word, because the bow's pull on the
    // flop's sign is weak and its wander grows with the step. The
    // bow waits for the gain's first two gears to end. While k is far off, the
    // sign of its ramp error correlates with the bow's sign as well, and a bow
    // that moved with it saturated within 70 cycles from a k 30% low.
    always_comb begin
        case (bow_gear)
            2'd0:    begin bow_step = 12'd16; bow_last_update = 12'd511;  end
            2'd1:    begin bow_step = 12'd8;  bow_last_update = 12'd1023; end
            2'd2:    begin bow_step = 12'd4;  bow_last_update = 12'd1023; end
            default: begin bow_step = 12'd1;  bow_last_update = 12'd4095; end
        endcase
    end

    // The bow raises the codes at both ends of the residue range, so it moves
    // up when fb is early outside the middle half or late inside it.
    assign bow_raise   = (early != bow_above);
    assign bow_raised  = {1'b0, bow_fine} + {1'b0, bow_step};
    assign bow_lowered = {1'b0, bow_fine} - {1'b0, bow_step};
    assign bow         = bow_fine[11:2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bow_fine      <= '0;
            bow_gear      <= '0;
            bow_updates   <= '0;
            bow_done      <= 1'b0;
            bow_saturated <= 1'b0;
        end else if (restart) begin
            bow_gear      <= '0;
            bow_updates   <= '0;
            bow_done      <= 1'b0;
            bow_saturated <= 1'b0;
        end else if (run && !saturated && !load && gear[1]) begin
            // A bow past 16 LSB saturates and is reported. At zero it is held,
            // which leaves a DTC bowed the other way as it would be without it.
            if (bow_raise && bow_raised[12]) begin
                bow_fine      <= 12'hFFF;
                bow_saturated <= 1'b1;
            end else if (!bow_raise && bow_lowered[12]) begin
                bow_fine <= '0;
            end else begin
                bow_fine <= bow_raise ? bow_raised[11:0] : bow_lowered[11:0];
            end

            if (bow_updates != bow_last_update) begin
                bow_updates <= bow_updates + 1'b1;
            end else if (bow_gear != 2'd3) begin
                bow_updates <= '0;
                bow_gear    <= bow_gear + 1'b1;
            end else begin
                bow_done <= 1'b1;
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
