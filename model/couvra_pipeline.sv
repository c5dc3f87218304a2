`timescale 1ns / 1ps

module couvra_pipeline #(
    parameter string PARAM_FILE    = "",
    parameter int    SEED          = 1,
    parameter real   DECISION_TIME = 0.633  // ns, ss_cold at 1 mV overdrive, the slowest locked corner
) (
    input  logic       clk,
    input  real        vin,
    output logic [6:1] hi,
    output logic [6:1] lo,
    output logic [2:0] t
);

  localparam int NAMES = 1 + 6 * 9 + 6 * 2 + 3 + 6;

  real vref;
  real gain [1:6][0:2];
  real vdac [1:6][0:2];
  real vos [1:6][0:2];
  real thhi [1:6];
  real thlo [1:6];
  real flash [1:3];
  real noise [1:6];

  function automatic string decision_name(int index);
    return index == 0 ? "m1" : index == 1 ? "0" : "p1";
  endfunction

  // name of every parameter slot, in one fixed order
  function automatic string slot_name(int slot);
    int stage, index;
    if (slot == 0) return "vref";
    slot -= 1;
    if (slot < 54) begin
      stage = slot / 9 + 1;
      index = slot % 3;
      case ((slot % 9) / 3)
        0: return $sformatf("gain_%0d_%s", stage, decision_name(index));
        1: return $sformatf("vdac_%0d_%s", stage, decision_name(index));
        default: return $sformatf("vos_%0d_%s", stage, decision_name(index));
      endcase
    end
    slot -= 54;
    if (slot < 12) return $sformatf("%s_%0d", slot % 2 == 0 ? "thhi" : "thlo", slot / 2 + 1);
    slot -= 12;
    if (slot < 3) return $sformatf("flash_%0d", slot + 1);
    slot -= 3;
    return $sformatf("noise_%0d", slot + 1);
  endfunction

  task automatic set_slot(int slot, real value);
    int stage, index;
    if (slot == 0) begin
      vref = value;
      return;
    end
    slot -= 1;
    if (slot < 54) begin
      stage = slot / 9 + 1;
      index = slot % 3;
      case ((slot % 9) / 3)
        0: gain[stage][index] = value;
        1: vdac[stage][index] = value;
        default: vos[stage][index] = value;
      endcase
      return;
    end
    slot -= 54;
    if (slot < 12) begin
      if (slot % 2 == 0) thhi[slot / 2 + 1] = value;
      else thlo[slot / 2 + 1] = value;
      return;
    end
    slot -= 12;
    if (slot < 3) flash[slot + 1] = value;
    else noise[slot - 2] = value;
  endtask

  task automatic set_ideal();
    vref = 0.5;
    for (int stage = 1; stage <= 6; stage++) begin
      for (int index = 0; index <= 2; index++) begin
        gain[stage][index] = 2.0;
        vdac[stage][index] = index == 1 ? 0.0 : vref;
        vos[stage][index] = 0.0;
      end
      thhi[stage] = vref / 4;
      thlo[stage] = -vref / 4;
      noise[stage] = 0.0;
    end
    flash[1] = -vref / 2;
    flash[2] = 0.0;
    flash[3] = vref / 2;
  endtask

  // one "name value" pair a line, "#" comments, every slot name exactly once
  task automatic read_parameters(string path);
    int handle, number, count, slot;
    bit seen [0:NAMES-1];
    string line, name, text, extra;
    real value;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "couvra_pipeline: cannot open parameter file %s", path);
    foreach (seen[k]) seen[k] = 0;
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      name = "";
      text = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "%s:%0d: expected a name and a value: %s", path, number, line);
      count = $sscanf(text, "%f%s", value, extra);
      if (count != 1 || value != value || value > 1.0e6 || value < -1.0e6)
        $fatal(1, "%s:%0d: %s has no plain number: %s", path, number, name, text);
      slot = -1;
      for (int k = 0; k < NAMES; k++)
        if (slot_name(k) == name) slot = k;
      if (slot < 0) $fatal(1, "%s:%0d: unknown name %s", path, number, name);
      if (seen[slot]) $fatal(1, "%s:%0d: %s given twice", path, number, name);
      seen[slot] = 1;
      set_slot(slot, value);
    end
    $fclose(handle);
    for (int k = 0; k < NAMES; k++)
      if (!seen[k]) $fatal(1, "%s: %s is missing", path, slot_name(k));
    for (int stage = 1; stage <= 6; stage++)
      if (noise[stage] < 0) $fatal(1, "%s: noise_%0d is negative", path, stage);
  endtask

  initial begin
    if (DECISION_TIME < 0) $fatal(1, "couvra_pipeline: negative decision time %f ns", DECISION_TIME);
    set_ideal();
    if (PARAM_FILE != "") read_parameters(PARAM_FILE);
  end

  // sampled noise, one draw per stage and sample so that the sequence does not depend on the values
  integer state = SEED;

  function automatic real normal();
    return $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  real residue [1:6];

  // a comparator's outputs are unknown from its strobe until it has decided, so that a register
  // that reads them in that window makes dout unknown
  task automatic resolve(int stage);
    real held;
    int index;
    logic high, low;
    held = stage == 1 ? vin : residue[stage - 1];
    high = held > thhi[stage];
    low = held > thlo[stage];
    hi[stage] <= 1'bx;
    lo[stage] <= 1'bx;
    hi[stage] <= #(DECISION_TIME) high;
    lo[stage] <= #(DECISION_TIME) low;
    index = high + low;
    residue[stage] = gain[stage][index] * (held + noise[stage] * normal())
                   - (index - 1) * vdac[stage][index] + vos[stage][index];
  endtask

  initial begin
    hi = '0;
    lo = '0;
    t = '0;
    for (int stage = 1; stage <= 6; stage++) residue[stage] = 0.0;
  end

  // odd stages and the flash read residues that change only on the other edge
  always @(negedge clk) begin
    t <= 'x;
    t <= #(DECISION_TIME) {residue[6] > flash[3], residue[6] > flash[2], residue[6] > flash[1]};
    resolve(1);
    resolve(3);
    resolve(5);
  end

  always @(posedge clk) begin
    resolve(2);
    resolve(4);
    resolve(6);
  end

endmodule
