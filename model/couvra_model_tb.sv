`timescale 1ns / 1ps

// Icarus 13 cannot pass a parameter to a string parameter, so the file comes in as a literal
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif
`ifndef MODEL_SEED
`define MODEL_SEED 1
`endif

module couvra_model_tb;

  real clock_hz, amplitude, phase_deg, frequency, period;
  int samples, cycles, settle, handle;
  string path;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  real vin = 0.0;
  logic [6:1] hi, lo;
  logic [2:0] t;
  logic [7:0] dout;

  couvra_pipeline #(.PARAM_FILE(`MODEL_PARAMS), .SEED(`MODEL_SEED)) pipeline (
      .clk(clk), .vin(vin), .hi(hi), .lo(lo), .t(t));

`ifdef MODEL_DECISION_TIME
  defparam pipeline.DECISION_TIME = `MODEL_DECISION_TIME;
`endif

  couvra_correction correction (
      .clk(clk), .rst_n(rst_n), .hi(hi), .lo(lo), .t(t), .dout(dout));

  function automatic real input_at(real time_ns);
    return amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_ns * 1.0e-9
                            + phase_deg * 3.14159265358979 / 180.0);
  endfunction

  // clock rising at 0 as in the adc bench; the input is set just before each falling edge,
  // at its value on that edge, so that stage 1 never reads it in the same time step
  task automatic run_clock();
    forever begin
      #(period / 2 - 0.001) vin = input_at($realtime + 0.001);
      #0.001 clk = 1'b0;
      #(period / 2) clk = 1'b1;
    end
  endtask

  // codes read half a period after each output update, as the adc bench's post script reads them
  task automatic record();
    #((settle + 0.5) * period);
    for (int k = 0; k < samples; k++) begin
      if ($isunknown(dout)) $fatal(1, "couvra_model_tb: dout unknown at sample %0d", k);
      $fdisplay(handle, "%0d", dout);
      #(period);
    end
    $fclose(handle);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("clock=%f", clock_hz) || !$value$plusargs("samples=%d", samples)
        || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("amplitude=%f", amplitude)
        || !$value$plusargs("phase=%f", phase_deg) || !$value$plusargs("settle=%d", settle)
        || !$value$plusargs("out=%s", path))
      $fatal(1, "couvra_model_tb needs +clock +samples +cycles +amplitude +phase +settle +out");
    if (samples < 1 || settle < 6 || clock_hz <= 0)
      $fatal(1, "couvra_model_tb: bad record of %0d samples after %0d cycles", samples, settle);
    period = 1.0e9 / clock_hz;
    frequency = cycles * clock_hz / samples;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "couvra_model_tb: cannot write %s", path);
    fork
      run_clock();
      record();
      #(2 * period + 0.001) rst_n = 1'b1;
    join
  end

endmodule
