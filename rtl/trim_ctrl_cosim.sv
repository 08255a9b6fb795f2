// Trim search co-simulation top

// vlnggen reorders scalar ports, so the d_cosim view has one vector each way.
module trim_ctrl_cosim (
    input  logic [7:0] din,
    output logic [6:0] dout
);

    trim_ctrl core (
        .clk     (din[0]),
        .test_en (din[1]),
        .start   (din[2]),
        .cmp     (din[3]),
        .otrim   (din[7:4]),
        .code    (dout[3:0]),
        .half    (dout[4]),
        .strobe  (dout[5]),
        .done    (dout[6])
    );

endmodule
