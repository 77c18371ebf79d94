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

    localparam int LOW_WIDTH  = WIDTH / 2;
    localparam int HIGH_WIDTH = WIDTH - LOW_WIDTH;

    logic [LOW_WIDTH-1:0]  low;
    logic [HIGH_WIDTH-1:0] high;
    logic                  low_full;
    logic [LOW_WIDTH-1:0]  low_next;
    logic [HIGH_WIDTH-1:0] high_next;
    logic [WIDTH-1:0]      binary_next;

    // ------------------------------------------------------------------
    // Split binary count
    // ------------------------------------------------------------------
    // low_full is a register that holds (low == all ones), set one
    // increment ahead, so the upper half adds a registered carry and no
    // carry ripples across the whole width. The count itself is the
    // plain binary count, on the same edges as a full-width adder.
    assign low_next    = low + 1'b1;
    assign high_next   = high + HIGH_WIDTH'(low_full);
    assign binary_next = {high_next, low_next};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            low      <= '0;
            high     <= '0;
            low_full <= 1'b0;
        end else if (enable) begin
            low      <= low_next;
            high     <= high_next;
            low_full <= low == {{(LOW_WIDTH-1){1'b1}}, 1'b0};
        end

    // Gray register is its own flop so that only one bit moves an increment
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)      gray <= '0;
        else if (enable) gray <= binary_next ^ (binary_next >> 1);

endmodule
