// -----------------------------------------------------------------------------
// mundcc_control_cosim.sv   vector wrapper of the control for d_cosim
// -----------------------------------------------------------------------------

// The co-simulation generator reorders ports, so the logic is seen through
// one input vector and one output vector with a fixed bit order.
module mundcc_control_cosim (
    input  logic [12:0] din,
    output logic [14:0] dout
);

    mundcc_control control (
        .div_clk     (din[0]),
        .rst_n       (din[1]),
        .up          (din[2]),
        .code_init   (din[10:3]),
        .analog_only (din[11]),
        .hold        (din[12]),
        .code        (dout[7:0]),
        .cp_en       (dout[8]),
        .cp_boost    (dout[9]),
        .dump        (dout[10]),
        .ana_sel     (dout[11]),
        .strobe      (dout[12]),
        .div_en      (dout[13]),
        .frozen      (dout[14])
    );

endmodule
