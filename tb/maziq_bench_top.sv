// -----------------------------------------------------------------------------
// maziq_bench_top.sv : sequencer and tester for transistor benches
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// BENCH_STARTUP  start-up only: settle cycles, then the first measurement window
// BENCH_DRIFT    start-up, then meter marks the first measurement window
// default        whole run: counts at +1 mV and -1 mV, scan read, disable in mid-window

module maziq_bench_top (
    input  logic clk,
    input  logic dec,
    output logic test_en,
    output logic cal,
    output logic gear,
    output logic up,
    output logic dn,
    output logic comp_en,
    output logic pre,
    output logic done,
    output logic negative,
    output logic meter,
    output logic counting,
    output logic finished
);

`ifdef BENCH_STARTUP
    localparam int COUNTED        = 64;
    localparam int PATH_SETTLE    = 12;
`else
    localparam int COUNTED        = 128;
`endif
    localparam int SETTLE_TIMEOUT = 1100;

    logic rst_n = 1'b0;
    logic scan_en = 1'b0;
    logic scan_loop;
    logic scan_out;

    assign scan_loop = scan_out;

    initial begin
        test_en  = 1'b0;
        negative = 1'b0;
        meter    = 1'b0;
        counting = 1'b0;
        finished = 1'b0;
    end

    maziq_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .scan_en  (scan_en),
        .scan_in  (scan_loop),
        .dec      (dec),
        .done     (done),
        .scan_out (scan_out),
        .cal      (cal),
        .gear     (gear),
        .up       (up),
        .dn       (dn),
        .comp_en  (comp_en),
        .pre      (pre)
    );

    // ==========================================================================
    // Tester actions
    // ==========================================================================

    // SCAN_EN is raised just after a falling edge and held for 24 falling
    // edges. Its synchroniser delays the 24 shifts to the third through the
    // 26th falling edges, so SCAN_OUT is read MSB first on the third through
    // the 26th rising edges. SCAN_IN takes SCAN_OUT back, so the count is
    // intact once the task returns after the last shift.
    task automatic scan_read(output logic signed [23:0] value);
        value   = '0;
        #1 scan_en = 1'b1;
        fork
            begin
                repeat (24) @(negedge clk);
                #1 scan_en = 1'b0;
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
        #1;
    endtask

    // The sequencer samples dec on the same falling edges.
    task automatic count_decisions(output int total);
        total = 0;
        #1 counting = 1'b1;
        for (int i = 0; i < COUNTED; i++) begin
            @(negedge clk);
            total += dec ? 1 : -1;
        end
        #1 counting = 1'b0;
    endtask

    int settle;
    int coarse;
    int count_pos;
    int count_neg;
    int sign_errors;
    logic signed [23:0] scan_pos;
    logic signed [23:0] scan_disabled;

    initial begin
        repeat (4) @(negedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #1 test_en = 1'b1;

        // settling, from the end of the preset to DONE
        wait (pre);
        wait (!pre);
        settle = 0;
        coarse = 0;
        while (!done && settle < SETTLE_TIMEOUT) begin
            @(negedge clk);
            #0.5 settle++;
            if (gear) coarse++;
        end
        $display("settle_cycles = %0d", settle);
        $display("coarse_cycles = %0d", coarse);
        if (!done) begin
            $display("note: no DONE within %0d cycles of the preset", SETTLE_TIMEOUT);
            #1 finished = 1'b1;
            $finish;
        end

`ifdef BENCH_STARTUP
        // The input filters settle from the clamp release for about three
        // time constants before the counted cycles begin.
        repeat (PATH_SETTLE) @(negedge clk);
        count_decisions(count_pos);
        $display("first_window_count = %0d", count_pos);
        $display("first_window_cycles = %0d", COUNTED);
        $display("path_settle_cycles = %0d", PATH_SETTLE);
`elsif BENCH_DRIFT
        // the pumps hold through the first measurement window
        #1 meter = 1'b1;
        wait (cal);
        #1 meter = 1'b0;
        repeat (2) @(negedge clk);
`else
        // measurement window at +1 mV, then its calibration window
        #1 meter = 1'b1;
        count_decisions(count_pos);
        wait (cal);
        #1 negative = 1'b1;
        scan_read(scan_pos);

        // measurement window at -1 mV, disabled after its count
        wait (!cal);
        #1 meter = 1'b0;
        count_decisions(count_neg);
        repeat (2) @(negedge clk);
        #1 test_en = 1'b0;
        repeat (64) @(negedge clk);
        scan_read(scan_disabled);

        sign_errors = (count_pos <= 0) + (count_neg >= 0) + (scan_pos <= 0);
        $display("count_pos = %0d", count_pos);
        $display("count_neg = %0d", count_neg);
        $display("count_split = %0d", count_pos - count_neg);
        $display("scan_after_pos = %0d", scan_pos);
        $display("sign_errors = %0d", sign_errors);
        $display("disabled_change = %0d", scan_disabled > scan_pos ? scan_disabled - scan_pos : scan_pos - scan_disabled);
`endif
        $display("note: tester finished");
        #1 finished = 1'b1;
    end

endmodule
