// -----------------------------------------------------------------------------
// maziq_seq.sv : MAZIQ calibration sequencer, windows and count
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module maziq_seq #(
    parameter int PRESET_CYCLES     = 32,
    parameter int LOCK_SPAN         = 16,
    parameter int LOCK_REVERSALS    = 4,
    parameter int COARSE_LIMIT      = 1024,
    parameter int FIRST_FINE_CYCLES     = 128,
    parameter int FIRST_FINE_FAST       = 64,
    parameter int FIRST_FINE_DECIMATION = 2,
    parameter int WINDOW_CYCLES         = 200,
    parameter int DECIMATION            = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic scan_en,
    input  logic scan_in,
    input  logic dec,
    output logic done,
    output logic scan_out,
    output logic cal,
    output logic gear,
    output logic up,
    output logic dn,
    output logic comp_en,
    output logic pre
);

    // ==========================================================================
    // Modes
    // ==========================================================================
    typedef enum logic [2:0] {
        OFF,
        PRESET,
        COARSE,
        FIRST_FINE,
        MEASURE,
        CALIBRATE
    } mode_t;

    localparam int COUNT_BITS  = 24;
    localparam int WINDOW_BITS = 9;
    localparam int NET_BITS    = $clog2(DECIMATION > FIRST_FINE_DECIMATION ? DECIMATION : FIRST_FINE_DECIMATION) + 2;
    localparam logic signed [COUNT_BITS-1:0] COUNT_MAX = (1 <<< (COUNT_BITS - 1)) - 1;
    localparam logic signed [COUNT_BITS-1:0] COUNT_MIN = -COUNT_MAX;

    mode_t mode;
    logic [10:0] cycle;
    logic [1:0] test_sync;
    logic test_on;
    logic [1:0] scan_sync;
    logic scan_on;
    logic previous_dec;
    logic have_previous;
    logic [LOCK_SPAN-1:0] reversals;
    logic signed [NET_BITS-1:0] net;
    logic signed [WINDOW_BITS-1:0] window;
    logic window_valid;
    logic signed [COUNT_BITS-1:0] count;

    // All state moves on the falling edge, while the comparator precharges.
    // The mode register names the mode of the high phase that has just ended,
    // so the decision sampled now belongs to it.

    // ==========================================================================
    // TEST_EN and SCAN_EN synchronisers
    // ==========================================================================
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) test_sync <= 2'b00;
        else        test_sync <= {test_sync[0], test_en};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) scan_sync <= 2'b00;
        else        scan_sync <= {scan_sync[0], scan_en};

    assign test_on = test_sync[1];
    assign scan_on = scan_sync[1];

    // ==========================================================================
    // Lock detection
    // ==========================================================================
    function automatic int count_ones(input logic [LOCK_SPAN-1:0] bits);
        int total = 0;
        for (int i = 0; i < LOCK_SPAN; i++) total += bits[i];
        return total;
    endfunction

    logic reversal;
    logic [LOCK_SPAN-1:0] reversals_next;
    int held;
    logic locked;

    // The reversals still in the span are counted from registers, so the
    // decision, which comes late in the half cycle, only gates the result.
    assign reversal       = have_previous && (dec != previous_dec);
    assign reversals_next = {reversals[LOCK_SPAN-2:0], reversal};
    assign held           = count_ones(reversals[LOCK_SPAN-2:0]);
    assign locked         = (held >= LOCK_REVERSALS) || (reversal && held >= LOCK_REVERSALS - 1);

    // ==========================================================================
    // Fine decimation
    // ==========================================================================
    // Both neighbours of the net count and their threshold tests come from
    // registers, and the late decision only selects between them.
    localparam logic signed [NET_BITS-1:0] FINE_LIMIT  = NET_BITS'(DECIMATION);
    localparam logic signed [NET_BITS-1:0] FIRST_LIMIT = NET_BITS'(FIRST_FINE_DECIMATION);

    logic signed [NET_BITS-1:0] limit;
    logic signed [NET_BITS-1:0] net_up;
    logic signed [NET_BITS-1:0] net_down;
    logic signed [NET_BITS-1:0] net_next;
    logic fine_fast;
    logic fine_dn;
    logic fine_up;

    assign limit     = (mode == FIRST_FINE) ? FIRST_LIMIT : FINE_LIMIT;
    assign net_up    = net + 1;
    assign net_down  = net - 1;
    assign fine_fast = (mode == FIRST_FINE) && (cycle < FIRST_FINE_FAST);
    assign net_next  = fine_fast ? '0 : (dec ? net_up : net_down);
    assign fine_dn   = fine_fast ? dec  : (dec ? (net_up >= limit) : (net_down >= limit));
    assign fine_up   = fine_fast ? !dec : (dec ? (net_up <= -limit) : (net_down <= -limit));

    // ==========================================================================
    // Window sum with saturation
    // ==========================================================================
    // The count adds the registered window, so the decision never passes
    // through the 24-bit adder in the half cycle after it settles.
    // Both neighbours of the window are formed from the register alone, bit
    // by bit, and dec only selects one. Written as a sum, synthesis folds dec
    // into the carry of one adder and the late decision ripples through it.
    logic signed [WINDOW_BITS-1:0] window_up;
    logic signed [WINDOW_BITS-1:0] window_down;
    logic signed [WINDOW_BITS-1:0] window_next;
    logic signed [COUNT_BITS:0] count_sum;
    logic signed [COUNT_BITS-1:0] count_saturated;

    always_comb begin
        for (int bit_index = 0; bit_index < WINDOW_BITS; bit_index++) begin
            window_up[bit_index]   = window[bit_index] ^ ((window & ((9'd1 << bit_index) - 9'd1)) == ((9'd1 << bit_index) - 9'd1));
            window_down[bit_index] = window[bit_index] ^ ((window & ((9'd1 << bit_index) - 9'd1)) == 9'd0);
        end
    end
    assign window_next = dec ? window_up : window_down;
    assign count_sum   = count + window;
    assign count_saturated = (count_sum > COUNT_MAX) ? COUNT_MAX :
                             (count_sum < COUNT_MIN) ? COUNT_MIN :
                             count_sum[COUNT_BITS-1:0];

    // ==========================================================================
    // Sequencer
    // ==========================================================================
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode          <= OFF;
            cycle         <= '0;
            previous_dec  <= 1'b0;
            have_previous <= 1'b0;
            reversals     <= '0;
            net           <= '0;
            window        <= '0;
            window_valid  <= 1'b0;
            count         <= '0;
            done          <= 1'b0;
            up            <= 1'b0;
            dn            <= 1'b0;
        end else begin
            up <= 1'b0;
            dn <= 1'b0;

            // Scan shifts from the third falling edge after SCAN_EN rises,
            // once it has passed the synchroniser. SCAN_OUT shows the MSB
            // until then.
            if (scan_on) count <= {count[COUNT_BITS-2:0], scan_in};

            if (scan_on) window_valid <= 1'b0;

            if (!test_on) begin
                mode          <= OFF;
                cycle         <= '0;
                done          <= 1'b0;
                have_previous <= 1'b0;
                reversals     <= '0;
                net           <= '0;
                window        <= '0;
                window_valid  <= 1'b0;
            end else begin
                case (mode)
                    OFF: begin
                        mode  <= PRESET;
                        cycle <= '0;
                    end

                    PRESET: begin
                        if (cycle == PRESET_CYCLES - 1) begin
                            mode  <= COARSE;
                            cycle <= '0;
                        end else begin
                            cycle <= cycle + 1'b1;
                        end
                    end

                    // one request per decision, large step
                    COARSE: begin
                        previous_dec  <= dec;
                        have_previous <= 1'b1;
                        reversals     <= reversals_next;
                        if (locked) begin
                            mode  <= FIRST_FINE;
                            cycle <= '0;
                            net   <= '0;
                            up    <= !dec;
                            dn    <= dec;
                        end else if (cycle == COARSE_LIMIT - 1) begin
                            // no lock in time: preset again and retry
                            mode          <= PRESET;
                            cycle         <= '0;
                            have_previous <= 1'b0;
                            reversals     <= '0;
                        end else begin
                            cycle <= cycle + 1'b1;
                            up    <= !dec;
                            dn    <= dec;
                        end
                    end

                    // fine gear, first cycles at one request per decision
                    FIRST_FINE, CALIBRATE: begin
                        // A window that ran whole joins the count on the first
                        // calibration edge after it, from the registered sum.
                        // window_valid is high there and in MEASURE only.
                        if (window_valid && !scan_on) count <= count_saturated;
                        window_valid <= 1'b0;

                        up <= fine_up;
                        dn <= fine_dn;
                        net <= (fine_up || fine_dn) ? '0 : net_next;
                        if (cycle == ((mode == FIRST_FINE) ? FIRST_FINE_CYCLES : WINDOW_CYCLES) - 1) begin
                            mode         <= MEASURE;
                            cycle        <= '0;
                            done         <= 1'b1;
                            window       <= '0;
                            window_valid <= !scan_on;
                        end else begin
                            cycle <= cycle + 1'b1;
                        end
                    end

                    // decisions summed into the window, net count held for
                    // the next calibration window
                    MEASURE: begin
                        window <= window_next;
                        if (cycle == WINDOW_CYCLES - 1) begin
                            mode  <= CALIBRATE;
                            cycle <= '0;
                        end else begin
                            cycle <= cycle + 1'b1;
                        end
                    end

                    default: mode <= OFF;
                endcase
            end
        end
    end

    // ==========================================================================
    // Outputs
    // ==========================================================================
    assign scan_out = count[COUNT_BITS-1];
    assign cal      = (mode != MEASURE);
    assign gear     = (mode == PRESET) || (mode == COARSE) || (mode == OFF);
    assign comp_en  = (mode == COARSE) || (mode == FIRST_FINE) || (mode == MEASURE) || (mode == CALIBRATE);
    assign pre      = (mode == PRESET);

endmodule
