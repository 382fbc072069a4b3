// ============================================================================
// slamixcal_cal_tb.sv: self-checking SAR testbench
// ============================================================================
// iverilog -g2012 -I rtl/tb -o build/rtl/slamixcal_cal_tb.vvp rtl/tb/slamixcal_cal_tb.sv rtl/slamixcal_cal.sv && vvp -n build/rtl/slamixcal_cal_tb.vvp

`timescale 1ns / 1ps

module slamixcal_cal_tb;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp   = 1'bx;
    logic [5:0] code;
    logic       cmp_en;
    logic       cal_done;

    real offset = 0.0;

    `include "slamixcal_tb_common.svh"

    slamixcal_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .code     (code),
        .cmp_en   (cmp_en),
        .cal_done (cal_done)
    );

    // ------------------------------------------------------------------------
    // Analog path model
    // ------------------------------------------------------------------------

    // offset is the untrimmed offset in DAC steps, so offset - code is the
    // filtered if_p - if_n that the comparator sees. It decides on the
    // falling edge and holds q until the next one. A comparator that is down
    // returns x, so that any use of cmp outside the decision window reaches
    // the outputs as an unknown.
    always @(negedge clk)
        cmp <= (cmp_en === 1'b1) ? (offset - real'(code) > 0.0) : 1'bx;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Icarus returns a stale $isunknown of a concatenation, so the XOR
    // reduction stands in for it. It is x whenever any bit is x or z.
    always @(code, cmp_en, cal_done, clk)
        if (armed && (^{code, cmp_en, cal_done}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output code=%b cmp_en=%b cal_done=%b",
                           code, cmp_en, cal_done));
        end

    // outputs are registered, so they move only on a rising edge or at reset
    always @(code, cmp_en, cal_done)
        if (armed && rst_n !== 1'b0 && $realtime != last_rise)
            fail("output changed away from a rising clock edge");

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_reset(input string where);
        if (code !== MID_CODE || cmp_en !== 1'b0 || cal_done !== 1'b0)
            fail($sformatf("%s: code=%b cmp_en=%b cal_done=%b, expected reset state",
                           where, code, cmp_en, cal_done));
    endtask

    // ------------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------------

    // Reset is asserted off the clock and released phase ns after a rising
    // edge. interrupt_edge > 0 pulses rst_n for 5 ns after that edge and
    // checks the restarted sequence from the second release.
    task automatic calibrate(input real trim_offset, input real phase,
                             input int edges_after, input int interrupt_edge);
        int         count;
        int         interrupt;
        logic [5:0] expected;
        real        edge_done;

        offset    = trim_offset;
        interrupt = interrupt_edge;

        @(negedge clk);
        #7;
        assert_reset();
        repeat (2) @(posedge clk);
        #(phase);
        expect_reset("reset held");

        release_reset();
        edge_done    = -1.0;
        expected     = MID_CODE;
        count        = 0;

        while (count < edges_after) begin
            @(posedge clk);
            count++;
            if (count == DONE_EDGE)
                edge_done = $realtime;

            // reference search, from the q that the logic registers now
            step_reference(count, cmp, expected);

            #1;
            if (cmp_en !== (count >= ENABLE_EDGE && count < DONE_EDGE))
                fail($sformatf("cmp_en=%b after edge %0d", cmp_en, count));
            if (cal_done !== (count >= DONE_EDGE))
                fail($sformatf("cal_done=%b after edge %0d", cal_done, count));
            if (code !== expected)
                fail($sformatf("code=%b after edge %0d, expected %b (offset %0.3f)",
                               code, count, expected, trim_offset));

            if (count == interrupt) begin
                pulse_reset();
                expected     = MID_CODE;
                count        = 0;
                interrupt    = 0;
            end
        end

        check_done(edge_done, "the tenth edge");

        if (!code_ok(trim_offset, code))
            fail($sformatf("final code %0d for offset %0.3f steps", code, trim_offset));
        runs++;
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    real phases[8] = '{0.5, 5.0, 12.5, 24.9, 25.0, 25.1, 37.5, 49.5};

    initial begin
        #3;

        // offset sweep past both ends in eighth steps, rotating release phase
        for (int i = 0; i <= 576; i++)
            calibrate(-4.0 + 0.125 * i, phases[i % 8], 16, 0);

        // frozen code and cal_done long after the search
        calibrate(17.3, 12.5, 120, 0);

        // reset pulses in the synchroniser, enable, search and done cycles
        calibrate(40.6, 20.0, 16, 2);
        calibrate(40.6, 20.0, 16, 3);
        calibrate(40.6, 20.0, 16, 6);
        calibrate(40.6, 20.0, 16, 11);

        report("SAR testbench");
    end

endmodule
