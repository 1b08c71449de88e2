// hubiq_ctrl: the filter's control logic
//
// rst_n is asserted at once and released through a two-flop synchroniser, and the asynchronous
// test enable passes a two-flop synchroniser of its own. The code and mode pins are synchronous to
// clk and registered, so all five trim bits change on the same edge. The switch enables s1 to s4
// are decoded from the mode and the synchronised enable, and every change between normal and test
// routing, and every reset, passes through a gap of GAP_CLOCKS clocks with all four switches open.

`timescale 1ns / 1ps
`default_nettype none

module hubiq_ctrl #(
    // 50 ns at the highest clock of 50 MHz is 2.5 clocks. We round up and add one clock, which
    // covers the switches' own turn-off and a clock that runs a little fast.
    parameter int GAP_CLOCKS = 4
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [4:0] trim_in,
    input  wire       mode_in,
    input  wire       test_en_in,
    output reg        s1,
    output reg        s2,
    output reg        s3,
    output reg        s4,
    output reg  [4:0] trim
);

    localparam logic [4:0] TRIM_RESET = 5'd11;
    localparam int GAP_WIDTH = $clog2(GAP_CLOCKS);
    localparam logic [GAP_WIDTH-1:0] GAP_LOAD = GAP_WIDTH'(GAP_CLOCKS - 1);

    // reset synchroniser
    reg [1:0] reset_sync;
    wire      reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // pin registers
    reg       mode;
    reg [1:0] test_sync;
    wire      test = test_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim      <= TRIM_RESET;
            mode      <= 1'b0;
            test_sync <= 2'b00;
        end else begin
            trim      <= trim_in;
            mode      <= mode_in;
            test_sync <= {test_sync[0], test_en_in};
        end
    end

    // Router state lives in s3 and s4: normal (10), test (01), gap (00). Reset opens every switch
    // and starts a whole gap, so a reset from test routing cannot close S3 while S4 is still closed.
    reg [GAP_WIDTH-1:0] gap_left;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            {s1, s2, s3, s4} <= 4'b0000;
            gap_left         <= GAP_LOAD;
        end else begin
            case ({s3, s4})
                2'b10: begin
                    if (test) begin
                        {s1, s2, s3, s4} <= 4'b0000;
                        gap_left         <= GAP_LOAD;
                    end else begin
                        {s1, s2, s3, s4} <= {~mode, mode, 2'b10};
                    end
                end
                2'b01: begin
                    if (!test) begin
                        {s1, s2, s3, s4} <= 4'b0000;
                        gap_left         <= GAP_LOAD;
                    end
                end
                // At the end of the gap we take whichever routing the enable asks for then, so an
                // enable pulse shorter than the gap just opens S3 for one gap.
                2'b00: begin
                    if (gap_left != 0)
                        gap_left <= gap_left - 1'b1;
                    else if (test)
                        {s1, s2, s3, s4} <= 4'b0001;
                    else
                        {s1, s2, s3, s4} <= {~mode, mode, 2'b10};
                end
                default: begin
                    {s1, s2, s3, s4} <= 4'b0000;
                    gap_left         <= GAP_LOAD;
                end
            endcase
        end
    end

endmodule

`default_nettype wire
