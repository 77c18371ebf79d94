// ----------------------------------------------------------------------
// pll_ctrl_divider.sv   Six-step restoring divider for the pump trim
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [19:0] numerator,
    input  logic [19:0] denominator,
    output logic        busy,
    output logic        done,
    output logic [5:0]  quotient
);

    logic [25:0] remainder;
    logic [2:0]  step;
    logic [25:0] trial;

    // The caller guarantees a quotient below 64
    assign trial = 26'(denominator) << step;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            step      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= 26'(numerator);
                quotient  <= '0;
                step      <= 3'd5;
                busy      <= 1'b1;
            end else if (busy) begin
                if (remainder >= trial) begin
                    remainder      <= remainder - trial;
                    quotient[step] <= 1'b1;
                end
                if (step == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    step <= step - 1'b1;
                end
            end
        end

endmodule
