`timescale 1ns / 1ps

module decision_time_tb;

  logic clk = 1'b1;
  real vin = 0.3;
  logic [6:1] hi, lo;
  logic [2:0] t;

  couvra_pipeline #(.DECISION_TIME(`DECISION_TIME)) pipeline (
      .clk(clk), .vin(vin), .hi(hi), .lo(lo), .t(t));

  always #12.5 clk = ~clk;

  initial begin
    $monitor("%.3f %b %b %b", $realtime, hi, lo, t);
    #60 $finish;
  end

endmodule
