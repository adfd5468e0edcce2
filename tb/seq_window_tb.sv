// -----------------------------------------------------------------------------
// seq_window_tb.sv : whole-window and scan checks of the sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_window_tb;

    localparam int WINDOW = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic scan_en = 1'b0;
    logic scan_in = 1'b0;
    logic dec;
    logic done, scan_out, cal, gear, up, dn, comp_en, pre;
    logic toggle = 1'b0;

    int passed = 0;
    int failed = 0;

    maziq_seq dut (.*);

    always #12.5 clk = ~clk;

    // Calibration decisions alternate, so lock comes quickly. Every
    // measurement decision is a one, so a whole window adds exactly 200.
    always @(posedge clk) toggle <= ~toggle;
    assign dec = cal ? toggle : 1'b1;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // ==========================================================================
    // Tester actions, each starting just count_after a falling edge
    // ==========================================================================
    task automatic start_up();
        rst_n   = 1'b0;
        test_en = 1'b0;
        scan_en = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        #2 test_en = 1'b1;
        wait (done);
        @(negedge clk);
        #2;
    endtask

    task automatic wait_window_start();
        wait (cal);
        wait (!cal);
        #2;
    endtask

    // A tester samples SCAN_OUT on the rising edges count_after it raises SCAN_EN.
    task automatic scan_read(output logic signed [23:0] value);
        value   = '0;
        scan_en = 1'b1;
        for (int bit_index = 23; bit_index >= 0; bit_index--) begin
            @(posedge clk);
            value[bit_index] = scan_out;
        end
        @(negedge clk);
        #2 scan_en = 1'b0;
    endtask

    // ==========================================================================
    // TEST_EN falling at every cycle of a window
    // ==========================================================================
    task automatic disable_at(input int offset);
        logic signed [23:0] count_before, count_after;
        start_up();
        wait_window_start();
        @(negedge clk);
        wait_window_start();
        count_before = dut.count;
        repeat (offset) @(negedge clk);
        #3 test_en = 1'b0;
        repeat (64) @(negedge clk);
        count_after = dut.count;
        check(count_after == count_before || (count_after == count_before + WINDOW && offset >= WINDOW - 2),
              $sformatf("TEST_EN fall at %0d: count %0d to %0d", offset, count_before, count_after));

        // enabled again, the next whole window is counted
        #2 test_en = 1'b1;
        wait (done);
        wait_window_start();
        count_before = dut.count;
        wait (cal);
        @(negedge clk);
        check(dut.count == count_before + WINDOW,
              $sformatf("window count_after re-enable at %0d: %0d to %0d", offset, count_before, dut.count));
    endtask

    // ==========================================================================
    // SCAN_EN rising at every cycle of a window
    // ==========================================================================
    task automatic scan_at(input int offset);
        logic signed [23:0] count_before, value;
        start_up();
        wait_window_start();
        wait (cal);
        @(negedge clk);
        #2;
        count_before = dut.count;
        wait_window_start();
        repeat (offset) @(negedge clk);
        #3;
        scan_read(value);
        check(value == count_before, $sformatf("scan at %0d read %0d, count was %0d", offset, value, count_before));

        // the interrupted window is dropped and the count is shifted out
        wait (cal);
        @(negedge clk);
        check(dut.count == 0,
              $sformatf("scan at %0d left count %0d", offset, dut.count));
    endtask

    initial begin
        for (int offset = 0; offset < WINDOW; offset++) disable_at(offset);
        for (int offset = 0; offset < WINDOW; offset++) scan_at(offset);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
