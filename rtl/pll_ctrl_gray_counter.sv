// ----------------------------------------------------------------------
// pll_ctrl_gray_counter.sv   Free-running counter with Gray output
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;

    // Gray register is its own flop so that only one bit moves an increment
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else if (enable) begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end

endmodule
