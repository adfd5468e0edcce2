// -----------------------------------------------------------------------------
// seq_lanes.sv : independent sequencer copies on one clock
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_lanes #(
    parameter int LANES = 256
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [LANES-1:0]      test_en,
    input  logic [LANES-1:0]      scan_en,
    input  logic [LANES-1:0]      scan_in,
    input  logic [LANES-1:0]      dec,
    output logic [LANES-1:0]      done,
    output logic [LANES-1:0]      scan_out,
    output logic [LANES-1:0]      cal,
    output logic [LANES-1:0]      gear,
    output logic [LANES-1:0]      up,
    output logic [LANES-1:0]      dn,
    output logic [LANES-1:0]      comp_en,
    output logic [LANES-1:0]      pre,
    output logic [24*LANES-1:0]   count,
    output logic [3*LANES-1:0]    mode
);

    // The count and the mode are internal registers, brought out so that the
    // testbench compares them with the reference model on every edge.
    for (genvar i = 0; i < LANES; i++) begin : lane
        maziq_seq unit (
            .clk      (clk),
            .rst_n    (rst_n),
            .test_en  (test_en[i]),
            .scan_en  (scan_en[i]),
            .scan_in  (scan_in[i]),
            .dec      (dec[i]),
            .done     (done[i]),
            .scan_out (scan_out[i]),
            .cal      (cal[i]),
            .gear     (gear[i]),
            .up       (up[i]),
            .dn       (dn[i]),
            .comp_en  (comp_en[i]),
            .pre      (pre[i])
        );

        assign count[24*i +: 24] = unit.count;
        assign mode[3*i +: 3]    = unit.mode;
    end

endmodule
