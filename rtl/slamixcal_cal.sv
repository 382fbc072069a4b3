// ============================================================================
// slamixcal_cal.sv: offset calibration SAR
// ============================================================================

module slamixcal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cmp_en,
    output logic       cal_done
);

    localparam logic [5:0] MID_CODE = 6'b100000;

    logic [1:0] sync;
    logic       run_n;
    logic [5:0] trial;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // The outputs double as the state. With neither cmp_en nor cal_done high
    // the next edge enables the comparator, and an empty trial mask during the
    // search marks the store cycle.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            code     <= MID_CODE;
            trial    <= MID_CODE;
            cmp_en   <= 1'b0;
            cal_done <= 1'b0;
        end else if (!cal_done) begin
            if (!cmp_en) begin
                cmp_en <= 1'b1;
            end else if (trial == 6'b000000) begin
                cmp_en   <= 1'b0;
                cal_done <= 1'b1;
            end else begin
                // keep the trial bit while filtered if_p is above if_n
                code  <= (cmp ? code : code & ~trial) | (trial >> 1);
                trial <= trial >> 1;
            end
        end
    end

endmodule
