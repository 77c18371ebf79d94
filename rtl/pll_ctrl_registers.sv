// ----------------------------------------------------------------------
// pll_ctrl_registers.sv   Register block on REFCLK
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    output logic [1:0]  nsel,
    output logic        half,
    output logic        band_override,
    output logic [5:0]  band_value,
    output logic        icp_override,
    output logic [4:0]  icp_value,
    output logic        restart,
    output logic        lol,
    input  logic        sequencer_in_reset,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        cal_err,
    input  logic [5:0]  band,
    input  logic [4:0]  icp,
    input  logic [11:0] gain_count,
    input  logic [4:0]  state_code
);

    // ------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------
    localparam logic [3:0] A_CONTROL   = 4'h0;
    localparam logic [3:0] A_BAND_OVR  = 4'h1;
    localparam logic [3:0] A_ICP_OVR   = 4'h2;
    localparam logic [3:0] A_STATUS    = 4'h3;
    localparam logic [3:0] A_BAND      = 4'h4;
    localparam logic [3:0] A_ICP       = 4'h5;
    localparam logic [3:0] A_GAIN_LOW  = 4'h6;
    localparam logic [3:0] A_GAIN_HIGH = 4'h7;
    localparam logic [3:0] A_STATE     = 4'h8;

    localparam logic [1:0] NSEL_RESET = 2'd2;

    logic       locked_previous;
    logic [7:0] gain_low;
    logic [3:0] gain_high;

    assign gain_low  = gain_count[7:0];
    assign gain_high = gain_count[11:8];

    // ------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            nsel            <= NSEL_RESET;
            half            <= 1'b0;
            band_override   <= 1'b0;
            band_value      <= '0;
            icp_override    <= 1'b0;
            icp_value       <= '0;
            restart         <= 1'b0;
            lol             <= 1'b0;
            locked_previous <= 1'b0;
        end else begin
            restart         <= 1'b0;
            locked_previous <= locked;

            if (we) begin
                case (addr)
                    A_CONTROL: begin
                        nsel    <= wdata[1:0];
                        half    <= wdata[2];
                        restart <= 1'b1;
                    end
                    A_BAND_OVR: begin
                        band_override <= wdata[7];
                        band_value    <= wdata[5:0];
                        restart       <= 1'b1;
                    end
                    A_ICP_OVR: begin
                        icp_override <= wdata[7];
                        icp_value    <= wdata[4:0];
                        restart      <= 1'b1;
                    end
                    default: ;
                endcase
            end

            // lol is sticky; a loss of REFCLK resets the sequencer, so a
            // lock seen on the cycle before that reset counts as lost too.
            if (lock_lost || (locked_previous && sequencer_in_reset))
                lol <= 1'b1;
            else if (we && addr == A_STATUS && wdata[1])
                lol <= 1'b0;
        end

    // ------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------
    always_comb begin
        case (addr)
            A_CONTROL:   rdata = {5'd0, half, nsel};
            A_BAND_OVR:  rdata = {band_override, 1'b0, band_value};
            A_ICP_OVR:   rdata = {icp_override, 2'd0, icp_value};
            A_STATUS:    rdata = {5'd0, cal_err, lol, locked};
            A_BAND:      rdata = {2'd0, band};
            A_ICP:       rdata = {3'd0, icp};
            A_GAIN_LOW:  rdata = gain_low;
            A_GAIN_HIGH: rdata = {4'd0, gain_high};
            A_STATE:     rdata = {3'd0, state_code};
            default:     rdata = 8'd0;
        endcase
    end

endmodule
