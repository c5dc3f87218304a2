`timescale 1ns / 1ps

module couvra_correction_reset_tb (
    output int unknown_outputs,
    output bit done
);

  localparam real PERIOD = 25.0;
  localparam int SEED = 11;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [6:1] hi = 'x;
  logic [6:1] lo = 'z;
  logic [2:0] t = 'x;
  logic [7:0] dout;
  logic [7:0] unknown = '0;
  int         seed = SEED;

  always #(PERIOD / 2) clk = ~clk;

  couvra_correction correction (
      .clk  (clk),
      .rst_n(rst_n),
      .hi   (hi),
      .lo   (lo),
      .t    (t),
      .dout (dout)
  );

  task automatic randomize_inputs();
    hi = $random(seed);
    lo = $random(seed);
    t = $random(seed);
  endtask

  task automatic look();
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if ($isunknown(dout[bit_index])) unknown[bit_index] = 1'b1;
  endtask

  initial begin
    done = 1'b0;

    // unknown inputs and reset while the clock runs
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 look();

    // random inputs from here on, changing on both edges as the comparators do
    fork
      forever begin
        @(clk);
        #2 randomize_inputs();
      end
    join_none
    repeat (3) @(negedge clk) look();

    // release away from both edges, then watch every half period
    #4 rst_n = 1'b1;
    repeat (16) begin
      @(negedge clk) #1 look();
      @(posedge clk) #1 look();
    end

    unknown_outputs = $countones(unknown);
    $display("reset test: %0d of 8 dout bits unknown after reset (%b)", unknown_outputs, unknown);
    done = 1'b1;
  end

endmodule
