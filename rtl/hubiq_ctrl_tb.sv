// Self-checking testbench for hubiq_ctrl against a cycle model

`timescale 1ns / 1ps
`default_nettype none

module hubiq_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam integer RANDOM_CYCLES = 20000;
    localparam integer REPORT_LIMIT = 20;

    reg        clk = 1'b0;
    reg        rst_n;
    reg  [4:0] trim_in = 5'bx;
    reg        mode_in = 1'bx;
    reg        test_en_in = 1'bx;
    wire       s1, s2, s3, s4;
    wire [4:0] trim;

    hubiq_ctrl dut (
        .clk(clk), .rst_n(rst_n), .trim_in(trim_in), .mode_in(mode_in), .test_en_in(test_en_in),
        .s1(s1), .s2(s2), .s3(s3), .s4(s4), .trim(trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer seed = 20261224;

    task automatic fail(input [8*64-1:0] what);
        begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("FAIL at %0t: %0s (s1 s2 s3 s4 %b%b%b%b, trim %b)", $time, what, s1, s2, s3, s4, trim);
        end
    endtask

    // cycle model
    localparam integer NORMAL = 0, GAP = 1, TEST = 2;
    integer    route;
    reg  [4:0] model_trim;
    reg        model_mode, model_sync_first, model_sync_second;
    reg        want_s1, want_s2, want_s3, want_s4;

    task automatic model_reset;
        begin
            route = NORMAL;
            model_trim = 5'd11;
            model_mode = 1'b0;
            model_sync_first = 1'b0;
            model_sync_second = 1'b0;
        end
    endtask

    task automatic model_outputs(input mode);
        begin
            want_s1 = (route == NORMAL) && !mode;
            want_s2 = (route == NORMAL) && mode;
            want_s3 = (route == NORMAL);
            want_s4 = (route == TEST);
        end
    endtask

    initial begin
        model_reset;
        model_outputs(1'b0);
    end

    // s1 and s2 take the mode register as it stood before the edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_reset;
            model_outputs(1'b0);
        end else begin
            case (route)
                GAP:     route = model_sync_second ? TEST : NORMAL;
                NORMAL:  route = model_sync_second ? GAP : NORMAL;
                default: route = model_sync_second ? TEST : GAP;
            endcase
            model_outputs(model_mode);
            model_trim = trim_in;
            model_mode = mode_in;
            model_sync_second = model_sync_first;
            model_sync_first = test_en_in;
        end
    end

    // compare at mid-cycle, away from every input change
    task automatic compare;
        begin
            if ((^{s1, s2, s3, s4, trim}) === 1'bx)
                fail("unknown output");
            else if ({s1, s2, s3, s4} !== {want_s1, want_s2, want_s3, want_s4})
                fail("switches differ from the model");
            else if (trim !== model_trim)
                fail("trim differs from the model");
        end
    endtask

    always @(negedge clk)
        compare;

    // break-before-make, watched on the outputs alone
    reg     last_s3 = 1'b1, last_s4 = 1'b0;
    integer gap_cycles = 0;

    always @(negedge clk) begin
        if (!rst_n) begin
            last_s3 = 1'b1;
            last_s4 = 1'b0;
            gap_cycles = 0;
        end else begin
            if (s3 === 1'b1 && s4 === 1'b1)
                fail("S3 and S4 closed together");
            if (s4 === 1'b1 && last_s3 === 1'b1)
                fail("S4 closed with no gap after S3");
            if (s3 === 1'b1 && last_s4 === 1'b1)
                fail("S3 closed with no gap after S4");
            if ((s1 === 1'b1 || s2 === 1'b1) && s3 !== 1'b1)
                fail("S1 or S2 closed outside normal routing");
            if (s3 === 1'b0 && s4 === 1'b0) begin
                gap_cycles = gap_cycles + 1;
                if (gap_cycles == 2)
                    fail("S3 and S4 open for more than one clock");
            end else begin
                gap_cycles = 0;
            end
            last_s3 = s3;
            last_s4 = s4;
        end
    end

    // stimulus helpers: inputs change a quarter period after the rising edge
    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic drive(input [4:0] code, input mode, input test);
        begin
            @(posedge clk);
            #(PERIOD / 4);
            trim_in = code;
            mode_in = mode;
            test_en_in = test;
        end
    endtask

    task automatic expect_routing(input [3:0] switches, input [8*64-1:0] what);
        begin
            @(negedge clk);
            if ({s1, s2, s3, s4} !== switches)
                fail(what);
        end
    endtask

    // reset values with every input unknown, then an asynchronous reset in mid-cycle
    task automatic reset_test;
        begin
            rst_n = 1'b0;
            #1;
            if ((^{s1, s2, s3, s4, trim}) === 1'bx)
                fail("unknown output in reset");
            cycles(3);
            @(negedge clk);
            if ({s1, s2, s3, s4} !== 4'b1010 || trim !== 5'd11)
                fail("wrong reset values");
            #(PERIOD / 4);
            trim_in = 5'd11;
            mode_in = 1'b0;
            test_en_in = 1'b0;
            rst_n = 1'b1;
            cycles(3);

            drive(5'd30, 1'b1, 1'b1);
            cycles(6);
            #(PERIOD / 3);
            rst_n = 1'b0;
            #1;
            if ({s1, s2, s3, s4} !== 4'b1010 || trim !== 5'd11)
                fail("asynchronous reset did not take effect at once");
            #(PERIOD);
            trim_in = 5'd11;
            mode_in = 1'b0;
            test_en_in = 1'b0;
            #(PERIOD / 2);
            rst_n = 1'b1;
            cycles(2);
        end
    endtask

    // test-mode entry and exit with the latency of the synchroniser
    task automatic entry_exit(input mode);
        begin
            drive(5'd11, mode, 1'b0);
            cycles(3);
            drive(5'd11, mode, 1'b1);
            expect_routing(mode ? 4'b0110 : 4'b1010, "entry: routing changed before the next edge");
            expect_routing(mode ? 4'b0110 : 4'b1010, "entry: routing changed after one synchroniser stage");
            expect_routing(mode ? 4'b0110 : 4'b1010, "entry: routing changed after two synchroniser stages");
            expect_routing(4'b0000, "entry: no gap");
            expect_routing(4'b0001, "entry: S4 not closed after the gap");
            cycles(5);
            drive(5'd11, mode, 1'b0);
            expect_routing(4'b0001, "exit: routing changed before the next edge");
            expect_routing(4'b0001, "exit: routing changed after one synchroniser stage");
            expect_routing(4'b0001, "exit: routing changed after two synchroniser stages");
            expect_routing(4'b0000, "exit: no gap");
            expect_routing(mode ? 4'b0110 : 4'b1010, "exit: normal routing not restored");
            cycles(3);
        end
    endtask

    task automatic directed;
        integer code, length;
        begin
            // codes in normal routing, one clock each
            for (code = 0; code < 32; code = code + 1)
                drive(code[4:0], 1'b0, 1'b0);
            drive(5'b10000, 1'b0, 1'b0);
            drive(5'b01111, 1'b0, 1'b0);
            drive(5'b11111, 1'b0, 1'b0);
            drive(5'b00000, 1'b0, 1'b0);

            // modes
            drive(5'd11, 1'b1, 1'b0);
            cycles(4);
            drive(5'd11, 1'b0, 1'b0);
            cycles(4);

            entry_exit(1'b0);
            entry_exit(1'b1);

            // mode and code changes while in test, exit into the last mode
            drive(5'd11, 1'b0, 1'b1);
            cycles(6);
            drive(5'd3, 1'b1, 1'b1);
            drive(5'd28, 1'b0, 1'b1);
            drive(5'd17, 1'b1, 1'b1);
            cycles(4);
            drive(5'd31, 1'b1, 1'b0);
            cycles(6);

            // mode change on the exit edge
            drive(5'd11, 1'b1, 1'b1);
            cycles(6);
            drive(5'd11, 1'b0, 1'b0);
            cycles(6);

            // short enable pulses, including ones that end inside the gap
            for (length = 1; length <= 4; length = length + 1) begin
                drive(5'd11, 1'b0, 1'b1);
                cycles(length - 1);
                drive(5'd11, 1'b0, 1'b0);
                cycles(6);
            end

            // short drops of the enable while in test
            drive(5'd11, 1'b1, 1'b1);
            cycles(6);
            for (length = 1; length <= 3; length = length + 1) begin
                drive(5'd11, 1'b1, 1'b0);
                cycles(length - 1);
                drive(5'd11, 1'b1, 1'b1);
                cycles(6);
            end
            drive(5'd11, 1'b0, 1'b0);
            cycles(6);
        end
    endtask

    // seeded random sequence, the enable changing at odd times within the cycle
    task automatic random_run;
        integer cycle;
        reg [4:0] code;
        reg mode, test;
        begin
            code = 5'd11;
            mode = 1'b0;
            test = 1'b0;
            for (cycle = 0; cycle < RANDOM_CYCLES; cycle = cycle + 1) begin
                @(posedge clk);
                #(1 + ($unsigned($random(seed)) % 17));
                if ($unsigned($random(seed)) % 4 == 0)
                    code = $random(seed);
                if ($unsigned($random(seed)) % 8 == 0)
                    mode = ~mode;
                if ($unsigned($random(seed)) % 12 == 0)
                    test = ~test;
                trim_in = code;
                mode_in = mode;
                test_en_in = test;
                if ($unsigned($random(seed)) % 2500 == 0) begin
                    rst_n = 1'b0;
                    #1;
                    if ({s1, s2, s3, s4} !== 4'b1010 || trim !== 5'd11)
                        fail("asynchronous reset did not take effect at once");
                    @(negedge clk);
                    #(PERIOD / 4);
                    rst_n = 1'b1;
                end
            end
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        reset_test;
        directed;
        random_run;
        cycles(4);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
