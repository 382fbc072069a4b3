// ============================================================================
// slamixcal_iq_cal_tb.sv: self-checking testbench of the I/Q calibration
// ============================================================================
// iverilog -g2012 -I rtl/tb -o build/rtl/slamixcal_iq_cal_tb.vvp rtl/tb/slamixcal_iq_cal_tb.sv rtl/slamixcal_iq_cal.sv rtl/slamixcal_cal.sv && vvp -n build/rtl/slamixcal_iq_cal_tb.vvp

`timescale 1ns / 1ps

module slamixcal_iq_cal_tb;

    // ------------------------------------------------------------------------
    // Lag of one search
    // ------------------------------------------------------------------------

    localparam int         IN_STEP     = 0;
    localparam int         I_LATE      = 1;
    localparam int         Q_LATE      = 2;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp_i = 1'bx;
    logic       cmp_q = 1'bx;
    logic [5:0] code_i;
    logic [5:0] code_q;
    logic       cmp_en_i;
    logic       cmp_en_q;
    logic       cal_done;

    real offset_i = 0.0;
    real offset_q = 0.0;

    `include "slamixcal_tb_common.svh"

    slamixcal_iq_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp_i    (cmp_i),
        .cmp_q    (cmp_q),
        .code_i   (code_i),
        .code_q   (code_q),
        .cmp_en_i (cmp_en_i),
        .cmp_en_q (cmp_en_q),
        .cal_done (cal_done)
    );

    // ------------------------------------------------------------------------
    // Analog path models
    // ------------------------------------------------------------------------

    // Each offset is the untrimmed offset of its path in DAC steps. A
    // comparator decides on the falling edge and holds q until the next one,
    // and a comparator that is down returns x.
    always @(negedge clk) begin
        cmp_i <= (cmp_en_i === 1'b1) ? (offset_i - real'(code_i) > 0.0) : 1'bx;
        cmp_q <= (cmp_en_q === 1'b1) ? (offset_q - real'(code_q) > 0.0) : 1'bx;
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Icarus returns a stale $isunknown of a concatenation, so the XOR
    // reduction stands in for it.
    always @(code_i, code_q, cmp_en_i, cmp_en_q, cal_done, clk)
        if (armed && (^{code_i, code_q, cmp_en_i, cmp_en_q, cal_done}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output code_i=%b code_q=%b cmp_en_i=%b cmp_en_q=%b cal_done=%b",
                           code_i, code_q, cmp_en_i, cmp_en_q, cal_done));
        end

    always @(code_i, code_q, cmp_en_i, cmp_en_q, cal_done)
        if (armed && rst_n !== 1'b0 && $realtime != last_rise)
            fail("output changed away from a rising clock edge");

    // a search still running holds cal_done low
    always @(cal_done, cmp_en_i, cmp_en_q)
        if (armed && cal_done === 1'b1 && (cmp_en_i !== 1'b0 || cmp_en_q !== 1'b0))
            fail($sformatf("cal_done high with cmp_en_i=%b cmp_en_q=%b", cmp_en_i, cmp_en_q));

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_reset(input string where);
        if (code_i !== MID_CODE || code_q !== MID_CODE || cmp_en_i !== 1'b0 || cmp_en_q !== 1'b0
            || cal_done !== 1'b0)
            fail($sformatf("%s: code_i=%b code_q=%b cmp_en_i=%b cmp_en_q=%b cal_done=%b, expected reset state",
                           where, code_i, code_q, cmp_en_i, cmp_en_q, cal_done));
    endtask

    task automatic check_path(input string name, input int count, input logic enable,
                              input logic [5:0] code, input logic [5:0] expected, input real trim_offset);
        if (enable !== (count >= ENABLE_EDGE && count < DONE_EDGE))
            fail($sformatf("cmp_en_%s=%b after its edge %0d", name, enable, count));
        if (code !== expected)
            fail($sformatf("code_%s=%b after its edge %0d, expected %b (offset %0.3f)",
                           name, code, count, expected, trim_offset));
    endtask

    // ------------------------------------------------------------------------
    // One calibration of the pair
    // ------------------------------------------------------------------------

    // Reset is asserted off the clock and released phase ns after a rising
    // edge. The two synchronisers see the same rst_n, and a release near an
    // edge may still resolve a cycle apart in them. lag holds one SAR's
    // synchroniser in reset through the first edge to model that.
    // interrupt_edge > 0 pulses rst_n for 5 ns after that edge and checks the
    // restarted sequence from the second release.
    task automatic calibrate(input real trim_i, input real trim_q, input real phase,
                             input int lag, input int edges_after, input int interrupt_edge);
        int         count;
        int         count_i;
        int         count_q;
        int         interrupt;
        logic [5:0] expected_i;
        logic [5:0] expected_q;
        logic       q_i;
        logic       q_q;
        real        edge_done;

        offset_i  = trim_i;
        offset_q  = trim_q;
        interrupt = interrupt_edge;

        @(negedge clk);
        #7;
        assert_reset();
        repeat (2) @(posedge clk);
        #(phase);
        expect_reset("reset held");

        if (lag == I_LATE)
            force dut.sar_i.sync = 2'b00;
        if (lag == Q_LATE)
            force dut.sar_q.sync = 2'b00;
        release_reset();
        edge_done    = -1.0;
        expected_i   = MID_CODE;
        expected_q   = MID_CODE;
        count        = 0;

        while (count < edges_after) begin
            @(posedge clk);
            q_i = cmp_i;
            q_q = cmp_q;
            count++;
            if (count == 1 && lag != IN_STEP) begin
                #0.001;
                release dut.sar_i.sync;
                release dut.sar_q.sync;
            end

            count_i = (lag == I_LATE) ? count - 1 : count;
            count_q = (lag == Q_LATE) ? count - 1 : count;
            if (count_i == DONE_EDGE || count_q == DONE_EDGE)
                edge_done = $realtime;
            step_reference(count_i, q_i, expected_i);
            step_reference(count_q, q_q, expected_q);

            #1;
            check_path("i", count_i, cmp_en_i, code_i, expected_i, trim_i);
            check_path("q", count_q, cmp_en_q, code_q, expected_q, trim_q);
            if (cal_done !== (count_i >= DONE_EDGE && count_q >= DONE_EDGE))
                fail($sformatf("cal_done=%b after edge %0d, I at its edge %0d, Q at its edge %0d",
                               cal_done, count, count_i, count_q));

            if (count == interrupt) begin
                pulse_reset();
                edge_done    = -1.0;
                expected_i   = MID_CODE;
                expected_q   = MID_CODE;
                count        = 0;
                interrupt    = 0;
                lag          = IN_STEP;
            end
        end

        check_done(edge_done, "the later search's tenth edge");

        if (!code_ok(trim_i, code_i))
            fail($sformatf("final code_i %0d for offset %0.3f steps", code_i, trim_i));
        if (!code_ok(trim_q, code_q))
            fail($sformatf("final code_q %0d for offset %0.3f steps", code_q, trim_q));
        runs++;
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    // releases 1 ps and 10 ps either side of a rising edge among them
    real phases[10] = '{0.001, 0.01, 5.0, 12.5, 24.9, 25.1, 37.5, 49.5, 49.99, 49.999};

    initial begin
        real trim_i;
        real trim_q;

        #3;

        // I sweeps up past both ends while Q sweeps down on another grid, so
        // the two searches see different comparator patterns in every run
        for (int i = 0; i <= 288; i++) begin
            trim_i = -4.0 + 0.25 * i;
            trim_q = 67.9 - 0.25 * ((i * 37) % 289);
            calibrate(trim_i, trim_q, phases[i % 10], i % 3, 16, 0);
        end

        // frozen codes and cal_done long after the search
        calibrate(17.3, 50.6, 12.5, IN_STEP, 120, 0);
        calibrate(50.6, 17.3, 12.5, Q_LATE, 120, 0);

        // reset pulses in the synchroniser, enable, search and done cycles,
        // with one search a cycle behind
        for (int lag = IN_STEP; lag <= Q_LATE; lag++) begin
            calibrate(40.6, 9.2, 20.0, lag, 16, 2);
            calibrate(40.6, 9.2, 20.0, lag, 16, 3);
            calibrate(40.6, 9.2, 20.0, lag, 16, 6);
            calibrate(40.6, 9.2, 20.0, lag, 16, 10);
            calibrate(40.6, 9.2, 20.0, lag, 16, 11);
        end

        report("I/Q calibration testbench");
    end

endmodule
