// ==============================================================================
// frac_accum.sv  First-order accumulator, modulus and DTC code
// ==============================================================================

`timescale 1ns / 1ps

module frac_accum (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] frac,
    input  logic [15:0] k,
    input  logic        integer_mode,
    input  logic [9:0]  hold_code,
    output logic        mc,
    output logic [9:0]  code,
    output logic [7:0]  residue
);

    // The code is computed over two more refck edges, because a 16 by 16 multiply
    // behind the accumulator's adder takes about 20 ns at the slow corner. mc is
    // delayed with it, which keeps mc and code from the same accumulator update.

    logic [15:0]      acc;
    logic             acc_carry;
    logic             acc_held;
    logic [7:0][17:0] partial;
    logic             partial_carry;
    logic             partial_held;
    logic [7:0]       partial_residue;

    logic [8:0]       low;
    logic [8:0]       high;
    logic [8:0]       high_carried;
    logic [16:0]      sum;
    logic [32:0]      product;
    logic [10:0]      product_top;
    logic [9:0]       code_next;

    // Accumulator sum, carry-select on the upper byte to halve the ripple
    // through the loop at the slow corner
    assign low          = {1'b0, acc[7:0]} + {1'b0, frac[7:0]};
    assign high         = {1'b0, acc[15:8]} + {1'b0, frac[15:8]};
    assign high_carried = {1'b0, acc[15:8]} + {1'b0, frac[15:8]} + 9'd1;
    assign sum          = {low[8] ? high_carried : high, low[7:0]};

    // Product rounded half up
    // k holds 6 fraction bits and acc 16, so the code is the product over 2^22.
    always_comb begin
        product = 33'd2097152;
        for (int i = 0; i < 8; i++)
            product = product + (33'(partial[i]) << (2 * i));
    end

    assign product_top = 11'(product >> 22);
    assign code_next   = product_top[10] ? 10'd1023 : product_top[9:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc             <= '0;
            acc_carry       <= 1'b1;
            acc_held        <= 1'b0;
            partial         <= '0;
            partial_carry   <= 1'b1;
            partial_held    <= 1'b0;
            partial_residue <= '0;
            mc              <= 1'b1;
            code            <= '0;
            residue         <= '0;
        end else begin
            // Accumulator
            acc       <= integer_mode ? 16'd0 : sum[15:0];
            acc_carry <= integer_mode | sum[16];
            acc_held  <= integer_mode;

            // Partial products, one per residue bit pair, which leaves the
            // multiply's adder tree mostly to the next edge at the slow corner
            for (int i = 0; i < 8; i++)
                partial[i] <= (acc[2*i] ? 18'(k) : 18'd0) + (acc[2*i+1] ? 18'(k) << 1 : 18'd0);
            partial_carry   <= acc_carry;
            partial_held    <= acc_held;
            partial_residue <= acc[15:8];

            // Outputs
            mc           <= partial_carry;
            code         <= partial_held ? hold_code : code_next;
            residue      <= partial_residue;
        end
    end

endmodule
