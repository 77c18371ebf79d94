// ----------------------------------------------------------------------
// pll_ctrl_gray_sync.sv   Two-stage Gray synchroniser and decoder
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_gray_sync #(
    parameter int WIDTH   = 12,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    // Stages
    generate
        if (FALLING) begin : g_falling
            always_ff @(negedge clk or negedge rst_n)
                if (!rst_n) begin
                    first  <= '0;
                    second <= '0;
                end else begin
                    first  <= gray;
                    second <= first;
                end
        end else begin : g_rising
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) begin
                    first  <= '0;
                    second <= '0;
                end else begin
                    first  <= gray;
                    second <= first;
                end
        end
    endgenerate

    // Decode
    generate
        for (genvar i = 0; i < WIDTH; i++) begin : g_decode
            assign binary[i] = ^second[WIDTH-1:i];
        end
    endgenerate

endmodule
