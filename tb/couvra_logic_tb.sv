`timescale 1ns / 1ps

module couvra_logic_tb;

  // twice the longest run (worked case, ramp and sine with the latency)
  localparam real TIMEOUT = 2 * 25.0 * (30 + 2048 + 1024 + 2 * 5);

  int ideal_failures, typical_failures, edge_a_failures, edge_b_failures, late_failures, unknown_outputs;
  bit ideal_done, typical_done, edge_a_done, edge_b_done, late_done, reset_done;

  couvra_correction_tb #(
      .NAME  ("ideal"),
      .WORKED(1)
  ) ideal (
      .failures(ideal_failures),
      .done    (ideal_done)
  );

  couvra_correction_tb #(
      .NAME("typical offsets")
  ) typical (
      .failures(typical_failures),
      .done    (typical_done)
  );

  // every stage comparator 120 mV off, 5 mV inside the redundancy's reach of vref/4
  couvra_correction_tb #(
      .NAME("edge offsets a")
  ) edge_a (
      .failures(edge_a_failures),
      .done    (edge_a_done)
  );

  couvra_correction_tb #(
      .NAME("edge offsets b")
  ) edge_b (
      .failures(edge_b_failures),
      .done    (edge_b_done)
  );

  // the logic's clock 0.1 ns behind the strobes, under every measured decision time, so that a
  // register that takes a code on the edge that strobes it reads the code while it is unknown
  couvra_correction_tb #(
      .NAME     ("late logic clock"),
      .CLOCK_LAG(0.1)
  ) late (
      .failures(late_failures),
      .done    (late_done)
  );

  // icarus 13 cannot hand a parameter on to the model's string parameter, so the files are set here
  defparam typical.pipeline.PARAM_FILE = "tests/cases/logic_offsets_typical.txt";
  defparam edge_a.pipeline.PARAM_FILE = "tests/cases/logic_offsets_edge_a.txt";
  defparam edge_b.pipeline.PARAM_FILE = "tests/cases/logic_offsets_edge_b.txt";

  couvra_correction_reset_tb reset (
      .unknown_outputs(unknown_outputs),
      .done           (reset_done)
  );

  initial begin
    wait (ideal_done && typical_done && edge_a_done && edge_b_done && late_done && reset_done);
    $display("failures = %0d", ideal_failures + typical_failures + edge_a_failures + edge_b_failures
                               + late_failures + unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(TIMEOUT);
    $fatal(1, "logic bench did not end within %0.0f ns", TIMEOUT);
  end

endmodule
