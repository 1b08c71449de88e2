// Self-checking testbench for hubiq_ctrl against a cycle model

`timescale 1ns / 1ps
`default_nettype none

module hubiq_ctrl_tb;

    // 50 MHz, the highest clock that the datasheet allows
    localparam real PERIOD = 20.0;
    localparam integer GAP_CLOCKS = 4;
    localparam real GAP_NS = GAP_CLOCKS * PERIOD;
    localparam integer SETTLE = 3 + GAP_CLOCKS + 3;
    localparam integer RANDOM_CYCLES = 20000;
    localparam integer REPORT_LIMIT = 20;
    localparam integer LEAST_SWITCH_EVENTS = 200;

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
    integer    route, gap_left;
    reg  [1:0] model_reset_sync;
    reg  [4:0] model_trim;
    reg        model_mode;
    reg        model_sync_first, model_sync_second;
    reg        want_s1, want_s2, want_s3, want_s4;

    task automatic model_reset;
        begin
            route = GAP;
            gap_left = GAP_CLOCKS - 1;
            model_reset_sync = 2'b00;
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

    always @(negedge rst_n) begin
        if (!rst_n) begin
            model_reset;
            model_outputs(1'b0);
        end
    end

    // Everything reads the state from before the edge. An unknown enable is taken as the if
    // statements of the RTL take it, and the checks on the outputs alone do not lean on that.
    always @(posedge clk) begin
        if (!rst_n) begin
        end else begin
            if (model_reset_sync[1]) begin
                case (route)
                    NORMAL: begin
                        if (model_sync_second) begin
                            route = GAP;
                            gap_left = GAP_CLOCKS - 1;
                        end
                    end
                    TEST: begin
                        if (!model_sync_second) begin
                            route = GAP;
                            gap_left = GAP_CLOCKS - 1;
                        end
                    end
                    default: begin
                        if (gap_left != 0)
                            gap_left = gap_left - 1;
                        else if (model_sync_second)
                            route = TEST;
                        else
                            route = NORMAL;
                    end
                endcase
                model_outputs(model_mode);
                model_trim = trim_in;
                model_mode = mode_in;
                model_sync_second = model_sync_first;
                model_sync_first = test_en_in;
            end
            model_reset_sync = {model_reset_sync[0], 1'b1};
        end
    end

    // Compare at mid-cycle, away from every input change. Outside the phase with unknown inputs
    // every output must be known; inside it the model says which outputs may follow an unknown pin,
    // and X and Z count alike (the XOR with 0 turns Z into X).
    reg unknown_phase = 1'b0;

    task automatic compare;
        begin
            if (!unknown_phase && (^{s1, s2, s3, s4, trim}) === 1'bx)
                fail("unknown output");
            else if (({s1, s2, s3, s4} ^ 4'b0) !== ({want_s1, want_s2, want_s3, want_s4} ^ 4'b0))
                fail("switches differ from the model");
            else if ((trim ^ 5'b0) !== (model_trim ^ 5'b0))
                fail("trim differs from the model");
        end
    endtask

    always @(negedge clk)
        compare;

    // Break-before-make on the outputs alone, at every change of s3 or s4. The history is kept
    // across reset, and a switch counts as open only from the moment that it is known to be 0.
    realtime s3_open_at = 0.0, s4_open_at = 0.0;
    reg      last_s3 = 1'bx, last_s4 = 1'bx;
    integer  switch_events = 0;

    always @(s3 or s4) begin
        switch_events = switch_events + 1;
        if (s3 === 1'b0 && last_s3 !== 1'b0)
            s3_open_at = $realtime;
        if (s4 === 1'b0 && last_s4 !== 1'b0)
            s4_open_at = $realtime;
        if (s3 === 1'b1 && s4 === 1'b1)
            fail("S3 and S4 closed together");
        if (s4 === 1'b1 && last_s4 !== 1'b1) begin
            if (s3 !== 1'b0)
                fail("S4 closed while S3 was not open");
            else if ($realtime - s3_open_at < GAP_NS)
                fail("S4 closed less than the gap after S3 opened");
        end
        if (s3 === 1'b1 && last_s3 !== 1'b1) begin
            if (s4 !== 1'b0)
                fail("S3 closed while S4 was not open");
            else if ($realtime - s4_open_at < GAP_NS)
                fail("S3 closed less than the gap after S4 opened");
        end
        last_s3 = s3;
        last_s4 = s4;
    end

    always @(negedge clk) begin
        if ((s1 === 1'b1 || s2 === 1'b1) && s3 !== 1'b1)
            fail("S1 or S2 closed outside normal routing");
        if (s1 === 1'b1 && s2 === 1'b1)
            fail("S1 and S2 closed together");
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

    task automatic expect_gap(input [8*64-1:0] what);
        repeat (GAP_CLOCKS)
            expect_routing(4'b0000, what);
    endtask

    task automatic expect_reset(input [8*64-1:0] what);
        begin
            #1;
            if ({s1, s2, s3, s4} !== 4'b0000 || trim !== 5'd11)
                fail(what);
        end
    endtask

    // reset values with every input unknown, the gap after release, then a reset in mid-cycle
    task automatic reset_test;
        begin
            rst_n = 1'b0;
            #1;
            if ((^{s1, s2, s3, s4, trim}) === 1'bx)
                fail("unknown output in reset");
            cycles(3);
            @(negedge clk);
            if ({s1, s2, s3, s4} !== 4'b0000 || trim !== 5'd11)
                fail("wrong reset values");
            #(PERIOD / 4);
            trim_in = 5'd11;
            mode_in = 1'b0;
            test_en_in = 1'b0;
            rst_n = 1'b1;
            repeat (1 + GAP_CLOCKS)
                expect_routing(4'b0000, "release: normal routing before the synchroniser and the gap");
            expect_routing(4'b1010, "release: normal routing not closed after the gap");

            drive(5'd30, 1'b1, 1'b0);
            cycles(SETTLE);
            #(PERIOD / 3);
            rst_n = 1'b0;
            expect_reset("asynchronous reset did not take effect at once");
            #(PERIOD);
            trim_in = 5'd11;
            mode_in = 1'b0;
            test_en_in = 1'b0;
            #(PERIOD / 2);
            rst_n = 1'b1;
            cycles(SETTLE);
        end
    endtask

    // A reset in test routing opens S4 at once, and S3 closes only after the whole gap. With the
    // enable held through reset, test routing comes back after the gap.
    task automatic reset_in_test(input hold_enable);
        begin
            drive(5'd19, 1'b0, 1'b1);
            cycles(SETTLE);
            expect_routing(4'b0001, "reset in test: not in test routing");
            #(PERIOD / 3);
            rst_n = 1'b0;
            expect_reset("reset in test: S4 not opened at once");
            #(PERIOD);
            test_en_in = hold_enable;
            #(PERIOD);
            rst_n = 1'b1;
            repeat (1 + GAP_CLOCKS)
                expect_routing(4'b0000, "reset in test: a switch closed before the gap ended");
            expect_routing(hold_enable ? 4'b0001 : 4'b1010, "reset in test: wrong routing after the gap");
            drive(5'd11, 1'b0, 1'b0);
            cycles(SETTLE);
        end
    endtask

    // test-mode entry and exit with the latency of the synchroniser
    task automatic entry_exit(input mode);
        begin
            drive(5'd11, mode, 1'b0);
            cycles(SETTLE);
            drive(5'd11, mode, 1'b1);
            expect_routing(mode ? 4'b0110 : 4'b1010, "entry: routing changed before the next edge");
            expect_routing(mode ? 4'b0110 : 4'b1010, "entry: routing changed after one synchroniser stage");
            expect_routing(mode ? 4'b0110 : 4'b1010, "entry: routing changed after two synchroniser stages");
            expect_gap("entry: gap shorter than its clocks");
            expect_routing(4'b0001, "entry: S4 not closed after the gap");
            cycles(5);
            drive(5'd11, mode, 1'b0);
            expect_routing(4'b0001, "exit: routing changed before the next edge");
            expect_routing(4'b0001, "exit: routing changed after one synchroniser stage");
            expect_routing(4'b0001, "exit: routing changed after two synchroniser stages");
            expect_gap("exit: gap shorter than its clocks");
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
            reset_in_test(1'b0);
            reset_in_test(1'b1);

            // mode and code changes while in test, exit into the last mode
            drive(5'd11, 1'b0, 1'b1);
            cycles(SETTLE);
            drive(5'd3, 1'b1, 1'b1);
            drive(5'd28, 1'b0, 1'b1);
            drive(5'd17, 1'b1, 1'b1);
            cycles(4);
            drive(5'd31, 1'b1, 1'b0);
            cycles(SETTLE);

            // mode change on the exit edge
            drive(5'd11, 1'b1, 1'b1);
            cycles(SETTLE);
            drive(5'd11, 1'b0, 1'b0);
            cycles(SETTLE);

            // short enable pulses, including ones that end inside the gap
            for (length = 1; length <= GAP_CLOCKS + 3; length = length + 1) begin
                drive(5'd11, 1'b0, 1'b1);
                cycles(length - 1);
                drive(5'd11, 1'b0, 1'b0);
                cycles(SETTLE);
            end

            // short drops of the enable while in test
            drive(5'd11, 1'b1, 1'b1);
            cycles(SETTLE);
            for (length = 1; length <= GAP_CLOCKS + 2; length = length + 1) begin
                drive(5'd11, 1'b1, 1'b0);
                cycles(length - 1);
                drive(5'd11, 1'b1, 1'b1);
                cycles(SETTLE);
            end
            drive(5'd11, 1'b0, 1'b0);
            cycles(SETTLE);
        end
    endtask

    // X, then Z, on one input at a time after reset (each trim_in bit, mode_in, test_en_in, rst_n),
    // in normal and in test routing. An unknown code or mode bit may reach only the output that it
    // is registered into (trim[k], or s1 and s2 in normal routing), an unknown enable or reset
    // reaches nothing, and every output is known again two clocks after the pin is driven.
    task automatic set_unknown(input integer which, input unknown);
        begin
            case (which)
                0, 1, 2, 3, 4: trim_in[which] = unknown;
                5:             mode_in = unknown;
                6:             test_en_in = unknown;
                default:       rst_n = unknown;
            endcase
        end
    endtask

    task automatic unknown_inputs;
        integer kind, which, in_test, watch;
        reg       unknown;
        reg [8:0] held, reach, seen;
        begin
            for (kind = 0; kind < 2; kind = kind + 1) begin
                unknown = kind ? 1'bz : 1'bx;
                for (in_test = 0; in_test < 2; in_test = in_test + 1) begin
                    for (which = 0; which < 8; which = which + 1) begin
                        drive(5'd21, 1'b0, in_test[0]);
                        cycles(SETTLE);
                        @(negedge clk);
                        held = {s1, s2, s3, s4, trim};
                        if (which < 5)
                            reach = 9'b1 << which;
                        else if (which == 5 && !in_test)
                            reach = 9'b110000000;
                        else
                            reach = 9'b0;
                        @(posedge clk);
                        #(PERIOD / 4);
                        unknown_phase = 1'b1;
                        set_unknown(which, unknown);
                        for (watch = 0; watch < 8; watch = watch + 1) begin
                            @(negedge clk);
                            seen = {s1, s2, s3, s4, trim};
                            if ((seen & ~reach) !== (held & ~reach))
                                fail("an unknown input reached an output that it does not drive");
                        end
                        rst_n = 1'b1;
                        drive(5'd21, 1'b0, in_test[0]);
                        cycles(2);
                        @(negedge clk);
                        unknown_phase = 1'b0;
                        if ((^{s1, s2, s3, s4, trim}) === 1'bx)
                            fail("output still unknown two clocks after the pins were driven");
                        cycles(SETTLE);
                    end
                end
            end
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
                    expect_reset("asynchronous reset did not take effect at once");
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
        unknown_inputs;
        random_run;
        cycles(4);
        if (switch_events < LEAST_SWITCH_EVENTS)
            fail("the switch monitor saw too few changes");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
