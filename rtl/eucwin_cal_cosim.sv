// =============================================================================
// eucwin_cal_cosim.sv  Calibration controller wrapped for ngspice d_cosim
// =============================================================================

// vlnggen orders a model's ports by their C++ width class, so each direction
// keeps one input and same-class outputs, which Verilator leaves in declaration
// order. Its shim addresses bits with 32-bit int shifts, so no vector may be
// wider than 32 bits and the 79 outputs are split across three of them. In the
// d_cosim port lists the most significant bit of each vector comes first.
module eucwin_cal_cosim (
    input  logic [16:0] din,
    output logic [26:0] dout0,
    output logic [25:0] dout1,
    output logic [25:0] dout2
);

    logic        clk;
    logic        rst_n;
    logic [14:0] cmp;
    logic [74:0] trim;
    logic        half;
    logic        zero;
    logic        short_inputs;
    logic        done;

    assign {rst_n, clk, cmp} = din;

    eucwin_cal u_cal (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .half  (half),
        .zero  (zero),
        .short (short_inputs),
        .done  (done)
    );

    assign {dout0, dout1, dout2} = {done, half, short_inputs, zero, trim};

endmodule
