`timescale 1ns / 1ps

module couvra_correction_tb #(
    parameter string NAME      = "ideal",
    parameter bit    WORKED    = 0,
    parameter real   CLOCK_LAG = 0.0
) (
    output int failures,
    output bit done
);

  localparam real PERIOD = 25.0;
  localparam real FULL_SCALE = 0.5;
  localparam real LSB = 2 * FULL_SCALE / 256;

  // a sample taken on the falling edge reaches dout on the fifth rising edge after it
  localparam int LATENCY = 5;

  localparam int RAMP_SAMPLES = 2048;
  localparam int SINE_SAMPLES = 1024;
  localparam int SINE_CYCLES = 13;
  localparam real SINE_AMPLITUDE = 0.49;
  localparam int SHOWN = 8;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [6:1] model_hi, model_lo, forced_hi, forced_lo, hi, lo;
  logic [2:0] model_t, forced_t, t;
  logic       forced = 1'b0;
  logic [7:0] dout;

  always #(PERIOD / 2) clk = ~clk;

  couvra_pipeline pipeline (
      .clk(clk),
      .vin(vin),
      .hi (model_hi),
      .lo (model_lo),
      .t  (model_t)
  );

  assign hi = forced ? forced_hi : model_hi;
  assign lo = forced ? forced_lo : model_lo;
  assign t  = forced ? forced_t : model_t;

  // the correction logic's own clock, CLOCK_LAG (ns) behind the comparators' strobes
  logic logic_clk;

  if (CLOCK_LAG > 0) begin : g_lag
    always @(clk) logic_clk <= #(CLOCK_LAG) clk;
  end else begin : g_same
    assign logic_clk = clk;
  end

  couvra_correction correction (
      .clk  (logic_clk),
      .rst_n(rst_n),
      .hi   (hi),
      .lo   (lo),
      .t    (t),
      .dout (dout)
  );

  // floor of the input's position among the 256 codes
  function automatic int ideal_code(real value);
    real position;
    position = $floor((value + FULL_SCALE) / LSB);
    if (position < 0) return 0;
    if (position > 255) return 255;
    return int'(position);
  endfunction

  int checked, failed;

  task automatic fail(string section, string what);
    failures++;
    failed++;
    if (failed <= SHOWN) $display("FAIL %s %s: %s", NAME, section, what);
  endtask

  // icarus 13 crashes on a queue passed to a task, so the samples sit in the module
  real values[$];

  // vin changes mid-p1 and stage 1 holds it on the falling edge
  task automatic run(string section);
    int count;
    count = values.size();
    checked = 0;
    failed = 0;
    for (int k = 0; k < count + LATENCY; k++) begin
      @(posedge clk);
      if (k < count) vin = values[k];
      @(negedge clk);
      if (k >= LATENCY) begin
        checked++;
        if (dout !== 8'(ideal_code(values[k-LATENCY])))
          fail(section, $sformatf("sample %0d, vin %.6f V, dout %0d, expected %0d",
                                  k - LATENCY, values[k-LATENCY], dout, ideal_code(values[k-LATENCY])));
      end
    end
    $display("%s %s: %0d of %0d samples failed", NAME, section, failed, checked);
  endtask

  task automatic expect_bits(string section, logic [6:1] want_hi, logic [6:1] want_lo,
                             logic [2:0] want_t, logic [7:0] want_dout);
    checked++;
    if (hi !== want_hi || lo !== want_lo || t !== want_t || dout !== want_dout)
      fail(section, $sformatf("hi %b lo %b t %b dout %b, expected hi %b lo %b t %b dout %b",
                              hi, lo, t, dout, want_hi, want_lo, want_t, want_dout));
  endtask

  // zero input: 01 from every stage and 10 from the flash give 10000000
  task automatic worked_case();
    checked = 0;
    failed = 0;

    forced_hi = 6'b000000;
    forced_lo = 6'b111111;
    forced_t = 3'b011;
    forced = 1'b1;
    repeat (LATENCY + 2) @(negedge clk);
    expect_bits("worked case, codes forced", forced_hi, forced_lo, forced_t, 8'b10000000);
    forced = 1'b0;

    // zero itself is the 127/128 transition, so the model is run a quarter code either side
    @(posedge clk) vin = LSB / 4;
    repeat (LATENCY + 2) @(negedge clk);
    expect_bits("worked case, model above zero", 6'b000000, 6'b111111, 3'b011, 8'b10000000);
    @(posedge clk) vin = -LSB / 4;
    repeat (LATENCY + 2) @(negedge clk);
    expect_bits("worked case, model below zero", 6'b000000, 6'b111111, 3'b001, 8'b01111111);

    $display("%s worked case: %0d of %0d checks failed", NAME, failed, checked);
  endtask

  initial begin
    failures = 0;
    done = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    if (WORKED) worked_case();

    // an eighth of a code a step, never on a code edge
    for (int k = 0; k < RAMP_SAMPLES; k++)
      values.push_back(-FULL_SCALE + (k + 0.5) * 2 * FULL_SCALE / RAMP_SAMPLES);
    run("ramp");

    values.delete();
    for (int k = 0; k < SINE_SAMPLES; k++)
      values.push_back(SINE_AMPLITUDE * $sin(2 * 3.14159265358979 * SINE_CYCLES * k / SINE_SAMPLES + 0.1));
    run("sine");

    done = 1'b1;
  end

endmodule
