// ============================================================================
// slamixcal_iq_cal.sv: offset calibration of the I and Q mixers
// ============================================================================

module slamixcal_iq_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic [5:0] code_i,
    output logic [5:0] code_q,
    output logic       cmp_en_i,
    output logic       cmp_en_q,
    output logic       cal_done
);

    logic done_i;
    logic done_q;

    // ------------------------------------------------------------------------
    // One SAR a path
    // ------------------------------------------------------------------------

    slamixcal_cal sar_i (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp_i),
        .code     (code_i),
        .cmp_en   (cmp_en_i),
        .cal_done (done_i)
    );

    slamixcal_cal sar_q (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp_q),
        .code     (code_q),
        .cmp_en   (cmp_en_q),
        .cal_done (done_q)
    );

    // ------------------------------------------------------------------------
    // Done
    // ------------------------------------------------------------------------

    // Each SAR synchronises rst_n on its own, and two synchronisers can
    // resolve a release near a clock edge a cycle apart. Synthesis merges
    // them into one, but cal_done still waits for both searches.
    assign cal_done = done_i & done_q;

endmodule
