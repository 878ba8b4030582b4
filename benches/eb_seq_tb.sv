`timescale 1ns / 1ps

// analog part as the sequencer sees it: BIAS_OK, and the current that SEL steers to ATEST
module eb_seq_analog (
    input  logic [4:0] sel,
    input  logic       drop,
    output logic       bias_ok,
    output int         atest_na
);

    function automatic int tap_na(int k);
        return k == 4 ? 250 : 1000 + 10 * k;
    endfunction

    // an unknown select reads as -1 nA, two taps at once as their sum
    always_comb begin
        atest_na = 0;
        for (int k = 0; k < 5; k++) begin
            if (sel[k] === 1'b1)
                atest_na += tap_na(k);
            else if (sel[k] !== 1'b0)
                atest_na = -1;
        end
    end

    assign bias_ok = !drop;

endmodule

module eb_seq_tb;

    localparam int PERIOD = 10000;
    localparam int TAPS = 5;

    logic       tck = 1'b0;
    logic       running = 1'b1;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       drop = 1'b0;
    wire        bias_ok;
    wire  [4:0] sel;
    wire        done;
    wire        test_ok;
    int         atest_na;
    int         failures = 0;
    string      name = "reset";

    eb_seq_analog analog (.sel(sel), .drop(drop), .bias_ok(bias_ok), .atest_na(atest_na));

    `include "eb_seq_dut.svh"

    // 100 kHz tester clock; running low holds it at its next low level
    always #(PERIOD / 2) if (running || tck) tck = !tck;

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s: %s at %0.1f us", name, what, $realtime / 1000.0);
        end
    endtask

    task automatic idle(input string what);
        check(sel === 5'b0, $sformatf("sel %b %s, wanted 00000", sel, what));
        check(done === 1'b0, $sformatf("done %b %s", done, what));
        check(test_ok === 1'b0, $sformatf("test_ok %b %s", test_ok, what));
    endtask

    // more than one tap for longer than a gate's delay
    always @(sel) begin
        if ((sel & (sel - 5'd1)) != 5'd0 && !$isunknown(sel)) begin
            #10;
            if ((sel & (sel - 5'd1)) != 5'd0)
                check(1'b0, $sformatf("sel %b selects more than one tap", sel));
        end
    end

    // test_en rises 3.1 us after a clock edge, well away from every edge
    task automatic start();
        @(posedge tck);
        #3100 test_en = 1'b1;
    endtask

    task automatic stop();
        @(posedge tck);
        #3300 test_en = 1'b0;
        #20 check(sel === 5'b0, $sformatf("sel %b just after test_en fell", sel));
    endtask

    // returns 1 us after the edge that opens the first step
    task automatic first_step();
        bit seen = 1'b0;
        for (int edge_count = 0; edge_count < 4 && !seen; edge_count++) begin
            @(posedge tck);
            #1000;
            if (sel !== 5'b0)
                seen = 1'b1;
        end
        check(seen, "no tap selected within 4 periods of test_en");
    endtask

    // from 1 us into the first step to 1 us after the edge that raises done; drop_step
    // (1 to 5, 0 for none) holds BIAS_OK low from 1 us into that step to 1 us after its
    // closing edge, so that exactly that step's own sample of BIAS_OK reads low
    task automatic steps(input int drop_step, input bit expect_ok);
        for (int k = 0; k < TAPS; k++) begin
            check(sel === 5'b1 << k, $sformatf("step %0d: sel %b, wanted %b", k + 1, sel, 5'b1 << k));
            check(atest_na == analog.tap_na(k), $sformatf("step %0d: atest %0d nA, wanted %0d nA", k + 1, atest_na, analog.tap_na(k)));
            check(done === 1'b0, $sformatf("step %0d: done %b during the sequence", k + 1, done));
            check(test_ok === 1'b0, $sformatf("step %0d: test_ok %b not cleared when the sequence started", k + 1, test_ok));
            if (drop_step == k + 1)
                drop = 1'b1;
            #8000;
            check(sel === 5'b1 << k, $sformatf("step %0d: sel %b not held for the period", k + 1, sel));
            @(posedge tck);
            #1000 drop = 1'b0;
        end
        for (int k = 0; k < 2; k++) begin
            check(sel === 5'b0, $sformatf("wait %0d: sel %b, wanted 00000", k + 1, sel));
            check(done === 1'b0, $sformatf("wait %0d: done %b before the two periods", k + 1, done));
            @(posedge tck);
            #1000;
        end
        check(done === 1'b1, $sformatf("done %b two periods after the last tap", done));
        check(test_ok === expect_ok, $sformatf("test_ok %b with done, wanted %b", test_ok, expect_ok));
    endtask

    // with test_en still high nothing moves until test_en falls
    task automatic hold(input bit expect_ok);
        repeat (3) begin
            @(posedge tck);
            #5000;
            check(sel === 5'b0, $sformatf("sel %b after done", sel));
            check(done === 1'b1, $sformatf("done %b not held", done));
            check(test_ok === expect_ok, $sformatf("test_ok %b not held", test_ok));
        end
    endtask

    task automatic run_sequence(input int drop_step, input bit expect_ok);
        start();
        first_step();
        steps(drop_step, expect_ok);
        hold(expect_ok);
        stop();
    endtask

    int failed_before;

    task automatic begin_case(input string case_name);
        name = case_name;
        failed_before = failures;
    endtask

    task automatic report();
        if (failures == failed_before)
            $display("case %s: passed", name);
        else
            $display("case %s: %0d failed", name, failures - failed_before);
    endtask

    // a passing sequence, then a new one up to 1 us after the edge that opens step
    task automatic into_step(input int step);
        run_sequence(0, 1'b1);
        start();
        first_step();
        repeat (step - 1) @(posedge tck);
    endtask

    task automatic idle_periods(input int periods, input string what);
        repeat (periods) begin
            @(posedge tck);
            #5000 idle(what);
        end
    endtask

    initial begin
        // reset, released between edges
        begin_case("reset");
        #(2 * PERIOD + 3700) rst_n = 1'b1;
        idle_periods(2, "after reset");
        report();

        begin_case("whole");
        run_sequence(0, 1'b1);
        repeat (3) begin
            @(posedge tck);
            #5000 check(test_ok === 1'b1, $sformatf("test_ok %b lost after test_en fell", test_ok));
        end
        report();

        begin_case("second");
        repeat (2) @(posedge tck);
        run_sequence(0, 1'b1);
        report();

        // each after a passing sequence, so that a stale test_ok shows
        for (int step = 1; step <= TAPS; step++) begin
            begin_case($sformatf("low_in_step_%0d", step));
            run_sequence(0, 1'b1);
            run_sequence(step, 1'b0);
            repeat (3) begin
                @(posedge tck);
                #5000 check(test_ok === 1'b0, $sformatf("test_ok %b after the sequence", test_ok));
            end
            report();
        end

        begin_case("enable_dropped");
        into_step(3);
        #2300 test_en = 1'b0;
        #20 check(sel === 5'b0, $sformatf("sel %b just after test_en fell in step 3", sel));
        idle_periods(10, "after test_en fell in step 3");
        report();

        begin_case("clock_stopped");
        into_step(3);
        @(negedge tck) running = 1'b0;
        repeat (10) begin
            #(PERIOD);
            check(sel === 5'b00100, $sformatf("sel %b not held in step 3 with the clock stopped", sel));
            check(done === 1'b0, $sformatf("done %b with the clock stopped", done));
            check(test_ok === 1'b0, $sformatf("test_ok %b with the clock stopped", test_ok));
        end
        test_en = 1'b0;
        #20 check(sel === 5'b0, $sformatf("sel %b just after test_en fell with the clock stopped", sel));
        #3000 running = 1'b1;
        idle_periods(10, "after the clock restarted with test_en low");
        report();

        begin_case("reset_in_step");
        into_step(2);
        #3400 rst_n = 1'b0;
        #20 idle("just after rst_n fell in step 2");
        idle_periods(3, "with rst_n low");
        #2900 rst_n = 1'b1;
        first_step();
        steps(0, 1'b1);
        hold(1'b1);
        stop();
        report();

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50_000_000;
        name = "watchdog";
        check(1'b0, "the bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
