`timescale 1ns / 1ps

// one input and one output vector for the d_cosim bridge
module couvra_correction_cosim (
    input  wire [16:0] din,
    output wire [7:0]  dout
);

  couvra_correction correction (
      .clk  (din[0]),
      .rst_n(din[1]),
      .hi   ({din[12], din[10], din[8], din[6], din[4], din[2]}),
      .lo   ({din[13], din[11], din[9], din[7], din[5], din[3]}),
      .t    (din[16:14]),
      .dout (dout)
  );

endmodule
