// ==============================================================================
// frac_accum.sv  First-order accumulator, modulus and DTC code
// ==============================================================================

`timescale 1ns / 1ps

module frac_accum (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] frac,
    input  logic [15:0] k,
    input  logic [9:0]  bow,
    input  logic        integer_mode,
    input  logic [9:0]  hold_code,
    output logic        mc,
    output logic [9:0]  code,
    output logic        residue_high,
    output logic        bow_high
);

    // The code is computed over two more refck edges, because a 16 by 16 multiply
    // behind the accumulator's adder takes about 20 ns at the slow corner. mc is
    // delayed with it, which keeps mc and code from the same accumulator update.

    logic [15:0]      acc;
    logic             acc_carry;
    logic             acc_held;
    logic [11:0]      bow_term;
    logic [7:0][17:0] partial;
    logic             partial_carry;
    logic             partial_held;
    logic             partial_high;
    logic             partial_bow_high;

    logic [8:0]       low;
    logic [8:0]       high;
    logic [8:0]       high_carried;
    logic [16:0]      sum;
    logic [3:0]       bin_plain;
    logic [3:0]       bin_carried;
    logic             nibble_carry;
    logic [11:0]      bow_triple;
    logic [17:0]      bow_single;
    logic [17:0]      bow_double;
    logic [17:0]      bow_sum;
    logic [17:0]      bow_carry;
    logic [17:0]      bow_pair;
    logic [32:0]      product;
    logic [10:0]      product_top;
    logic [9:0]       code_next;

    // Accumulator sum, carry-select on the upper byte to halve the ripple
    // through the loop at the slow corner
    assign low          = {1'b0, acc[7:0]} + {1'b0, frac[7:0]};
    assign high         = {1'b0, acc[15:8]} + {1'b0, frac[15:8]};
    assign high_carried = {1'b0, acc[15:8]} + {1'b0, frac[15:8]} + 9'd1;
    assign sum          = {low[8] ? high_carried : high, low[7:0]};

    // ------------------------------------------------------------------------
    // Bow term
    // ------------------------------------------------------------------------

    // The bow term is bow times a dip, 3 less a level that follows 12 r(1 - r),
    // in sixteenths of the residue. Raising both ends of the range is lowering
    // its middle, and the term then never takes the code's sum below zero. It
    // is formed with the accumulator update, for both top nibbles that the sum
    // can reach, because the carry into the nibble arrives too late for a table
    // and a multiply. The carry then picks one.
    function automatic logic [1:0] dip(logic [3:0] bin);
        case (bin)
            4'd0, 4'd15:                           dip = 2'd3;
            4'd1, 4'd14:                           dip = 2'd2;
            4'd2, 4'd3, 4'd4, 4'd11, 4'd12, 4'd13: dip = 2'd1;
            default:                               dip = 2'd0;
        endcase
    endfunction

    function automatic logic [11:0] bow_times(logic [1:0] factor, logic [9:0] single, logic [11:0] triple);
        case (factor)
            2'd0:    return '0;
            2'd1:    return 12'(single);
            2'd2:    return 12'(single) << 1;
            default: return triple;
        endcase
    endfunction

    assign bin_plain    = acc[15:12] + frac[15:12];
    assign bin_carried  = acc[15:12] + frac[15:12] + 4'd1;
    assign bow_triple   = 12'(bow) + (12'(bow) << 1);
    assign nibble_carry = sum[12] ^ acc[12] ^ frac[12];

    // The pair at 2^12 takes the bow term through one carry-save row, so that it
    // keeps a single carry chain like the other pairs
    assign bow_single = acc[12] ? 18'(k) : 18'd0;
    assign bow_double = acc[13] ? 18'(k) << 1 : 18'd0;
    assign bow_sum    = bow_single ^ bow_double ^ 18'(bow_term);
    assign bow_carry  = (bow_single & bow_double) | (bow_single & 18'(bow_term)) | (bow_double & 18'(bow_term));
    assign bow_pair   = bow_sum + (bow_carry << 1);

    // ------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------

    // Product rounded half up
    // k and bow hold 6 fraction bits, acc 16 and the dip 4, so the code is the
    // product over 2^22, and the bow term enters at 2^12.
    always_comb begin
        product = 33'd2097152;
        for (int i = 0; i < 8; i++)
            product = product + (33'(partial[i]) << (2 * i));
    end

    assign product_top = 11'(product >> 22);
    assign code_next   = product_top[10] ? 10'd1023 : product_top[9:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc              <= '0;
            acc_carry        <= 1'b1;
            acc_held         <= 1'b0;
            bow_term         <= '0;
            partial          <= '0;
            partial_carry    <= 1'b1;
            partial_held     <= 1'b0;
            partial_high     <= 1'b0;
            partial_bow_high <= 1'b0;
            mc               <= 1'b1;
            code             <= '0;
            residue_high     <= 1'b0;
            bow_high         <= 1'b0;
        end else begin
            // Accumulator, and the bow term of the nibble it reaches
            acc       <= integer_mode ? 16'd0 : sum[15:0];
            acc_carry <= integer_mode | sum[16];
            acc_held  <= integer_mode;
            bow_term  <= nibble_carry ? bow_times(dip(bin_carried), bow, bow_triple)
                                      : bow_times(dip(bin_plain), bow, bow_triple);

            // Partial products, one per residue bit pair, which leaves the
            // multiply's adder tree mostly to the next edge at the slow corner.
            // The bow term rides on the pair at 2^12, whose sum stays below
            // 3 x 65535 + 4095, inside 18 bits.
            for (int i = 0; i < 8; i++)
                partial[i] <= (i == 6) ? bow_pair
                                       : (acc[2*i] ? 18'(k) : 18'd0) + (acc[2*i+1] ? 18'(k) << 1 : 18'd0);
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
