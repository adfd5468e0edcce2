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
    // Tester actions, each starting just after a falling edge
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

    // SCAN_EN passes a two-flop synchroniser, so the first of the 24 shifts
    // is on the third falling edge after it rises. SCAN_OUT is read on the
    // third to the 26th rising edges, and SCAN_EN falls after the 24th falling
    // edge.
    task automatic scan_read(output logic signed [23:0] value);
        value   = '0;
        scan_en = 1'b1;
        fork
            begin
                repeat (24) @(negedge clk);
                #2 scan_en = 1'b0;
            end
            begin
                repeat (2) @(posedge clk);
                for (int bit_index = 23; bit_index >= 0; bit_index--) begin
                    @(posedge clk);
                    value[bit_index] = scan_out;
                end
            end
        join
        @(negedge clk);
        #2;
    endtask

    // ==========================================================================
    // TEST_EN falling at every cycle of a window
    // ==========================================================================
    // The window joins the count on the edge after its 200th decision. TEST_EN
    // reaches the logic two edges after it falls, so only a fall after the
    // 199th decision leaves the window whole.
    task automatic disable_at(input int offset);
        logic signed [23:0] count_before, count_after, expected;
        start_up();
        wait_window_start();
        @(negedge clk);
        wait_window_start();
        count_before = dut.count;
        repeat (offset) @(negedge clk);
        #3 test_en = 1'b0;
        repeat (64) @(negedge clk);
        #2 count_after = dut.count;
        expected = (offset >= WINDOW - 1) ? count_before + WINDOW : count_before;
        check(count_after == expected,
              $sformatf("TEST_EN fall at %0d: count %0d to %0d, expected %0d", offset, count_before, count_after, expected));

        // enabled again, the next whole window is counted
        test_en = 1'b1;
        wait (done);
        wait_window_start();
        count_before = dut.count;
        wait (cal);
        @(negedge clk);
        #2;
        check(dut.count == count_before + WINDOW,
              $sformatf("window after re-enable at %0d: %0d to %0d", offset, count_before, dut.count));
    endtask

    // ==========================================================================
    // SCAN_EN rising at every cycle of a window
    // ==========================================================================
    // A read whose shifts reach the edge after the window's 200th decision
    // drops the window, which is every read raised before the 199th.
    task automatic scan_at(input int offset);
        logic signed [23:0] count_before, value, expected;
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
        expected = (offset >= WINDOW - 1) ? count_before + WINDOW : count_before;
        check(value == expected,
              $sformatf("scan at %0d read %0d, expected %0d", offset, value, expected));

        // zeros shifted in clear the count
        wait (cal);
        @(negedge clk);
        #2;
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
