`timescale 1ns / 1ps

module eb_seq_reset;

    logic       tck;
    logic       rst_n;
    logic       test_en;
    logic       bias_ok;
    wire  [4:0] sel;
    wire        done;
    wire        test_ok;
    logic [6:0] unknown = 7'b0;

    `include "eb_seq_dut.svh"

    function automatic string output_name(int k);
        if (k < 5)
            return $sformatf("sel[%0d]", k);
        return k == 5 ? "done" : "test_ok";
    endfunction

    // each output bit is counted once, at the first check that finds it unknown
    task automatic look(input string when);
        logic [6:0] outputs;
        outputs = {test_ok, done, sel};
        for (int k = 0; k < 7; k++) begin
            if ((outputs[k] === 1'bx || outputs[k] === 1'bz) && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("FAIL %s: %s %b", when, output_name(k), outputs[k]);
            end
        end
    endtask

    task automatic pulse();
        #500 tck = 1'b1;
        #500 tck = 1'b0;
    endtask

    initial begin
        // every other input unknown, the clock too
        #100 rst_n = 1'b0;
        #100 look("rst_n low, every other input unknown");

        tck = 1'b0;
        repeat (3) pulse();
        look("rst_n low, clock running, inputs unknown");

        for (int levels = 0; levels < 8; levels++) begin
            {tck, test_en, bias_ok} = 3'(levels);
            #100 look($sformatf("rst_n low, tck %b test_en %b bias_ok %b", tck, test_en, bias_ok));
            tck = !tck;
            #100 look($sformatf("rst_n low, tck edge to %b, test_en %b bias_ok %b", tck, test_en, bias_ok));
        end

        {tck, test_en, bias_ok} = 3'bxxx;
        #100 look("rst_n low, inputs unknown again");

        // released with known inputs, then clocked
        tck = 1'b0;
        test_en = 1'b0;
        bias_ok = 1'b1;
        #300 rst_n = 1'b1;
        #100 look("just after rst_n rose");
        repeat (4) pulse();
        look("four periods after rst_n rose");

        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
