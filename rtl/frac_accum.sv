// ==============================================================================
// frac_accum.sv  First-order accumulator, modulus and DTC code
// ==============================================================================

`timescale 1ns / 1ps

module frac_accum (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [15:0]       frac,
    input  logic [15:0]       k,
    input  logic signed [9:0] bow,
    input  logic              integer_mode,
    input  logic [9:0]        hold_code,
    output logic              mc,
    output logic [9:0]        code,
    output logic              residue_high,
    output logic              bow_high
);

    // The code is computed over two more refck edges, because a 16 by 16 multiply
    // behind the accumulator's adder takes about 20 ns at the slow corner. mc is
    // delayed with it, which keeps mc and code from the same accumulator update.

    logic [15:0]              acc;
    logic                     acc_carry;
    logic                     acc_held;
    logic [7:0][17:0]         partial;
    logic signed [17:0]       rounding;
    logic                     partial_carry;
    logic                     partial_held;
    logic                     partial_high;
    logic                     partial_bow_high;

    logic [8:0]               low;
    logic [8:0]               high;
    logic [8:0]               high_carried;
    logic [16:0]              sum;
    logic [4:0]               distance;
    logic [5:0]               bump;
    logic signed [11:0]       bow_triple;
    logic signed [11:0]       bow_digit [3];
    logic signed [17:0]       bow_term;
    logic signed [34:0]       product;
    logic [9:0]               code_next;

    // Accumulator sum, carry-select on the upper byte to halve the ripple
    // through the loop at the slow corner
    assign low          = {1'b0, acc[7:0]} + {1'b0, frac[7:0]};
    assign high         = {1'b0, acc[15:8]} + {1'b0, frac[15:8]};
    assign high_carried = {1'b0, acc[15:8]} + {1'b0, frac[15:8]} + 9'd1;
    assign sum          = {low[8] ? high_carried : high, low[7:0]};

    // ------------------------------------------------------------------------
    // Bow term
    // ------------------------------------------------------------------------

    // bump is 256 r(1 - r) less about one, from the top six residue bits, as
    // 63 - floor(d(d + 1) / 16) with d the bin's distance from the middle. A table
    // keeps the multiply out of the stage.
    assign distance = acc[15] ? acc[14:10] : ~acc[14:10];

    always_comb begin
        case (distance)
            5'd0, 5'd1, 5'd2, 5'd3: bump = 6'd63;
            5'd4, 5'd5:             bump = 6'd62;
            5'd6:                   bump = 6'd61;
            5'd7:                   bump = 6'd60;
            5'd8:                   bump = 6'd59;
            5'd9:                   bump = 6'd58;
            5'd10:                  bump = 6'd57;
            5'd11:                  bump = 6'd55;
            5'd12:                  bump = 6'd54;
            5'd13:                  bump = 6'd52;
            5'd14:                  bump = 6'd50;
            5'd15:                  bump = 6'd48;
            5'd16:                  bump = 6'd46;
            5'd17:                  bump = 6'd44;
            5'd18:                  bump = 6'd42;
            5'd19:                  bump = 6'd40;
            5'd20:                  bump = 6'd37;
            5'd21:                  bump = 6'd35;
            5'd22:                  bump = 6'd32;
            5'd23:                  bump = 6'd29;
            5'd24:                  bump = 6'd26;
            5'd25:                  bump = 6'd23;
            5'd26:                  bump = 6'd20;
            5'd27:                  bump = 6'd16;
            5'd28:                  bump = 6'd13;
            5'd29:                  bump = 6'd9;
            5'd30:                  bump = 6'd5;
            default:                bump = 6'd1;
        endcase
    end

    // bow times bump, one digit of bump per term
    assign bow_triple = 12'(bow) + (12'(bow) <<< 1);

    always_comb begin
        for (int i = 0; i < 3; i++) begin
            case (bump[2*i +: 2])
                2'd0:    bow_digit[i] = '0;
                2'd1:    bow_digit[i] = 12'(bow);
                2'd2:    bow_digit[i] = 12'(bow) <<< 1;
                default: bow_digit[i] = bow_triple;
            endcase
        end
    end

    assign bow_term = 18'(bow_digit[0]) + (18'(bow_digit[1]) <<< 2) + (18'(bow_digit[2]) <<< 4);

    // ------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------

    // k holds 6 fraction bits and acc 16, so the code is the product over 2^22.
    // bow holds 6 fraction bits and bump 8, so its term enters at 2^8, in the
    // same register as the half that rounds the code.
    always_comb begin
        product = 35'(rounding) <<< 8;
        for (int i = 0; i < 8; i++)
            product = product + (35'(partial[i]) << (2 * i));
    end

    assign code_next = product[34]               ? 10'd0
                     : (product[33:32] != 2'd0) ? 10'd1023
                     : product[31:22];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc              <= '0;
            acc_carry        <= 1'b1;
            acc_held         <= 1'b0;
            partial          <= '0;
            rounding         <= 18'sd8192;
            partial_carry    <= 1'b1;
            partial_held     <= 1'b0;
            partial_high     <= 1'b0;
            partial_bow_high <= 1'b0;
            mc               <= 1'b1;
            code             <= '0;
            residue_high     <= 1'b0;
            bow_high         <= 1'b0;
        end else begin
            // Accumulator
            acc       <= integer_mode ? 16'd0 : sum[15:0];
            acc_carry <= integer_mode | sum[16];
            acc_held  <= integer_mode;

            // Partial products, one per residue bit pair, which leaves the
            // multiply's adder tree mostly to the next edge at the slow corner
            for (int i = 0; i < 8; i++)
                partial[i] <= (acc[2*i] ? 18'(k) : 18'd0) + (acc[2*i+1] ? 18'(k) << 1 : 18'd0);
            rounding         <= 18'sd8192 + bow_term;
            partial_carry    <= acc_carry;
            partial_held     <= acc_held;
            partial_high     <= acc[15];
            partial_bow_high <= acc[15] ^ acc[14];

            // Outputs
            mc           <= partial_carry;
            code         <= partial_held ? hold_code : code_next;
            residue_high <= partial_high;
            bow_high     <= partial_bow_high;
        end
    end

endmodule
