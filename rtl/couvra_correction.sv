`timescale 1ns / 1ps

module couvra_correction (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:1] hi,
    input  logic [6:1] lo,
    input  logic [2:0] t,
    output logic [7:0] dout
);

  // stage codes 0..2 and flash code 0..3
  logic [1:0] code [1:6];
  logic [1:0] flash_code;

  for (genvar i = 1; i <= 6; i++) begin : g_code
    assign code[i] = {1'b0, hi[i]} + {1'b0, lo[i]};
  end
  assign flash_code = {1'b0, t[2]} + {1'b0, t[1]} + {1'b0, t[0]};

  // even stages decide on the rising edge, so they are taken on the falling one
  logic [1:0] even_fall [1:3];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 1; k <= 3; k++) even_fall[k] <= '0;
    end else begin
      even_fall[1] <= code[2];
      even_fall[2] <= code[4];
      even_fall[3] <= code[6];
    end
  end

  // alignment: every code of one sample is in the last slot after the fourth rising edge
  logic [1:0] s1 [1:4];
  logic [1:0] s2 [1:3];
  logic [1:0] s3 [1:3];
  logic [1:0] s4 [1:2];
  logic [1:0] s5 [1:2];
  logic [1:0] s6;
  logic [1:0] flash;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 1; k <= 4; k++) s1[k] <= '0;
      for (int k = 1; k <= 3; k++) begin
        s2[k] <= '0;
        s3[k] <= '0;
      end
      for (int k = 1; k <= 2; k++) begin
        s4[k] <= '0;
        s5[k] <= '0;
      end
      s6    <= '0;
      flash <= '0;
      dout  <= '0;
    end else begin
      s1[1] <= code[1];
      s2[1] <= even_fall[1];
      s3[1] <= code[3];
      s4[1] <= even_fall[2];
      s5[1] <= code[5];
      s6    <= even_fall[3];
      flash <= flash_code;
      for (int k = 2; k <= 4; k++) s1[k] <= s1[k-1];
      for (int k = 2; k <= 3; k++) begin
        s2[k] <= s2[k-1];
        s3[k] <= s3[k-1];
      end
      s4[2] <= s4[1];
      s5[2] <= s5[1];

      // shifted add, stage i weighted 2^(7-i)
      dout <= (8'(s1[4]) << 6) + (8'(s2[3]) << 5) + (8'(s3[3]) << 4) + (8'(s4[2]) << 3)
            + (8'(s5[2]) << 2) + (8'(s6) << 1) + 8'(flash);
    end
  end

endmodule
