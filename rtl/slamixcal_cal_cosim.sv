// ============================================================================
// slamixcal_cal_cosim.sv: SAR wrapper for ngspice d_cosim
// ============================================================================
// iverilog -g2012 -s slamixcal_cal_cosim -o build/rtl/slamixcal_cal_cosim.vvp rtl/slamixcal_cal_cosim.sv rtl/slamixcal_cal.sv

// A precision of 100 ps lets the shim take the steps of a few ps back that
// ngspice makes after a rejected time step. At 1 ps each of them is reported
// as a time reversal error, and the run is void.
`timescale 1ns / 100ps

// d_cosim maps the first node of each SPICE vector to the most significant
// bit, so the instance lists [clk rst_n cmp] and [d5 .. d0 cmp_en cal_done].
module slamixcal_cal_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    logic [5:0] code;
    logic       cmp_en;
    logic       cal_done;

    slamixcal_cal sar (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .cmp      (inputs[0]),
        .code     (code),
        .cmp_en   (cmp_en),
        .cal_done (cal_done)
    );

    assign outputs = {code, cmp_en, cal_done};

endmodule
