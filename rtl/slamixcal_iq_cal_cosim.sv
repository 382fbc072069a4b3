// ============================================================================
// slamixcal_iq_cal_cosim.sv: I/Q calibration wrapper for ngspice d_cosim
// ============================================================================
// iverilog -g2012 -s slamixcal_iq_cal_cosim -o build/rtl/slamixcal_iq_cal_cosim.vvp rtl/slamixcal_cal.sv rtl/slamixcal_iq_cal.sv rtl/slamixcal_iq_cal_cosim.sv

// 100 ps precision for the same reason as the SAR's own wrapper: finer steps
// turn ngspice's small steps back after a rejected time step into time
// reversal errors.
`timescale 1ns / 100ps

// d_cosim maps the first node of each SPICE vector to the most significant
// bit, so the instance lists [clk rst_n cmp_i cmp_q] and
// [di5 .. di0 dq5 .. dq0 cmp_en_i cmp_en_q cal_done].
module slamixcal_iq_cal_cosim (
    input  logic [3:0]  inputs,
    output logic [14:0] outputs
);

    logic [5:0] code_i;
    logic [5:0] code_q;
    logic       cmp_en_i;
    logic       cmp_en_q;
    logic       cal_done;

    slamixcal_iq_cal calibration (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .cmp_i    (inputs[1]),
        .cmp_q    (inputs[0]),
        .code_i   (code_i),
        .code_q   (code_q),
        .cmp_en_i (cmp_en_i),
        .cmp_en_q (cmp_en_q),
        .cal_done (cal_done)
    );

    assign outputs = {code_i, code_q, cmp_en_i, cmp_en_q, cal_done};

endmodule
