// ----------------------------------------------------------------------
// pll_ctrl_reset_sync.sv   Asynchronous assert, synchronous release
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_reset_sync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) stages <= 2'b00;
        else         stages <= {stages[0], 1'b1};

    assign rst_n = stages[1];

endmodule
