// -----------------------------------------------------------------------------
// seq_reset_tb.sv : unknown outputs of the sequencer after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int OUTPUTS = 8;
    localparam int HOLD    = 40;
    localparam int RUN     = 400;

    logic clk = 1'b0;
    logic rst_n;
    logic test_en;
    logic scan_en;
    logic scan_in;
    logic dec;
    logic done, scan_out, cal, gear, up, dn, comp_en, pre;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    string names [OUTPUTS] = '{"pre", "comp_en", "dn", "up", "gear", "cal", "scan_out", "done"};
    int checks = 0;

    maziq_seq dut (.*);

    assign outputs = {done, scan_out, cal, gear, up, dn, comp_en, pre};

    task automatic sample();
        #1;
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        checks++;
    endtask

    // ==========================================================================
    // Reset with the clock stopped, then running
    // ==========================================================================
    // Every flop starts unknown. The comparator's decision and SCAN_IN are
    // left unknown through reset and mission mode, because nothing drives a
    // defined level on them while the sensor is disabled.
    initial begin
        rst_n   = 1'b1;
        test_en = 1'b0;
        scan_en = 1'b0;
        scan_in = 1'bx;
        dec     = 1'bx;

        #5 rst_n = 1'b0;
        sample();

        repeat (HOLD) begin
            #12.5 clk = ~clk;
            sample();
        end

        rst_n = 1'b1;
        repeat (HOLD) begin
            #12.5 clk = ~clk;
            sample();
        end

        // enabled, with defined decisions
        test_en = 1'b1;
        for (int edge_index = 0; edge_index < RUN; edge_index++) begin
            dec = edge_index[1];
            scan_in = 1'b0;
            #12.5 clk = ~clk;
            sample();
        end

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i]) $display("unknown output: %s", names[i]);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
