// hubiq_ctrl: the filter's control logic
//
// The code and mode pins are registered on the chip clock, and the asynchronous test enable goes
// through a two-flop synchroniser. The code reaches trim[4:0] from one register, so all five bits
// change on the same edge. The switch enables s1 to s4 are decoded from the mode and the
// synchronised test enable, and every change between normal and test routing passes through one
// clock with all four switches open, so S3 and S4 are never closed together.

`timescale 1ns / 1ps
`default_nettype none

module hubiq_ctrl (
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

    reg       mode;
    reg [1:0] test_sync;
    wire      test = test_sync[1];

    // pin registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= TRIM_RESET;
            mode      <= 1'b0;
            test_sync <= 2'b00;
        end else begin
            trim      <= trim_in;
            mode      <= mode_in;
            test_sync <= {test_sync[0], test_en_in};
        end
    end

    // router state lives in s3 and s4: normal (10), test (01), gap (00)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {s1, s2, s3, s4} <= 4'b1010;
        end else begin
            case ({s3, s4})
                2'b10: begin
                    if (test)
                        {s1, s2, s3, s4} <= 4'b0000;
                    else
                        {s1, s2, s3, s4} <= {~mode, mode, 2'b10};
                end
                2'b01: begin
                    if (test)
                        {s1, s2, s3, s4} <= 4'b0001;
                    else
                        {s1, s2, s3, s4} <= 4'b0000;
                end
                // The gap lasts exactly one clock and then takes whichever routing the
                // synchronised enable asks for, so a one-clock enable pulse just opens S3 once.
                2'b00: begin
                    if (test)
                        {s1, s2, s3, s4} <= 4'b0001;
                    else
                        {s1, s2, s3, s4} <= {~mode, mode, 2'b10};
                end
                default: {s1, s2, s3, s4} <= 4'b0000;
            endcase
        end
    end

endmodule

`default_nettype wire
