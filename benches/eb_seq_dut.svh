// the gate-level netlist splits sel into one port a bit
`ifdef GATES
    eb_seq dut (
        .tck(tck), .rst_n(rst_n), .test_en(test_en), .bias_ok(bias_ok),
        .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]),
        .\sel[3] (sel[3]), .\sel[4] (sel[4]),
        .done(done), .test_ok(test_ok)
    );
`else
    eb_seq dut (
        .tck(tck), .rst_n(rst_n), .test_en(test_en), .bias_ok(bias_ok),
        .sel(sel), .done(done), .test_ok(test_ok)
    );
`endif
