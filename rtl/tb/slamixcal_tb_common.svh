// ============================================================================
// slamixcal_tb_common.svh: timing, clock, bookkeeping and checks of the SAR
// testbenches
// ============================================================================
// Included in the body of slamixcal_cal_tb and slamixcal_iq_cal_tb, after the
// testbench has declared clk, rst_n and cal_done. The including testbench
// defines expect_reset(where) on its own outputs, which assert_reset calls.

// ----------------------------------------------------------------------------
// Timing and limits
// ----------------------------------------------------------------------------

localparam real        PERIOD      = 50.0;         // 20 MHz calibration clock
localparam real        DONE_LIMIT  = 600.0;        // cal_done within 600 ns of release
localparam int         ENABLE_EDGE = 3;            // two synchroniser edges, then cmp_en
localparam int         LAST_EDGE   = 9;            // six decisions, MSB first
localparam int         DONE_EDGE   = 10;
localparam logic [5:0] MID_CODE    = 6'b100000;
localparam int         PRINT_LIMIT = 20;

// ----------------------------------------------------------------------------
// Bookkeeping
// ----------------------------------------------------------------------------

real last_rise       = -1.0;
real release_time    = 0.0;
real done_time       = -1.0;
real done_worst      = 0.0;
bit  armed           = 1'b0;
int  failures        = 0;
int  unknown_outputs = 0;
int  runs            = 0;

// ----------------------------------------------------------------------------
// Clock
// ----------------------------------------------------------------------------

always begin
    #(PERIOD / 2);
    last_rise = $realtime;
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
end

always @(posedge cal_done)
    done_time = $realtime;

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT)
        $display("FAIL at %0.3f ns: %s", $realtime, message);
endtask

// A final code is right when the residue lies within one step above it, or
// when the offset lies past either end of the trim range and the code is there.
function automatic bit code_ok(input real trim_offset, input logic [5:0] final_code);
    real residue;
    if ((^final_code) === 1'bx)
        return 1'b0;
    residue = trim_offset - real'(final_code);
    if (residue >= 0.0 && residue <= 1.0)
        return 1'b1;
    if (final_code == 6'd0 && trim_offset < 0.0)
        return 1'b1;
    if (final_code == 6'd63 && trim_offset > 64.0)
        return 1'b1;
    return 1'b0;
endfunction

task automatic assert_reset();
    rst_n = 1'b0;
    #0.001;
    armed = 1'b1;
    expect_reset("reset asserted");
endtask

// Releases rst_n and starts the timing of cal_done from now.
task automatic release_reset();
    rst_n        = 1'b1;
    release_time = $realtime;
    done_time    = -1.0;
endtask

// A 5 ns reset pulse, 7 ns from now, that restarts the calibration.
task automatic pulse_reset();
    #7;
    assert_reset();
    #5;
    release_reset();
endtask

// Reference search of one path: at each decision edge count after the path's
// own release, the bit under trial takes the q that the logic registers now,
// and the next bit down goes on trial.
task automatic step_reference(input int count, input logic q, inout logic [5:0] expected);
    int k;
    if (count > ENABLE_EDGE && count <= LAST_EDGE) begin
        k = LAST_EDGE - count;
        expected[k] = q;
        if (k > 0)
            expected[k - 1] = 1'b1;
    end
endtask

// cal_done rose after the last release, on the edge the reference expects
// (edge_done), and within DONE_LIMIT.
task automatic check_done(input real edge_done, input string which_edge);
    real done_ns;
    done_ns = done_time - release_time;
    if (done_time < release_time)
        fail("cal_done did not rise");
    else if (done_time != edge_done)
        fail($sformatf("cal_done at %0.3f ns, expected %s at %0.3f ns",
                       done_time, which_edge, edge_done));
    if (done_ns > DONE_LIMIT)
        fail($sformatf("cal_done %0.3f ns after release", done_ns));
    if (done_ns > done_worst)
        done_worst = done_ns;
endtask

task automatic report(input string bench);
    $display("runs = %0d", runs);
    $display("done_ns_worst = %0.3f", done_worst);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0)
        $fatal(1, "%s failed", bench);
    $finish;
endtask
