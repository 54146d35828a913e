`timescale 1ns / 1ps

// Real-number model of duffel_core, driven by the controller's pins.
//
//   out = vcm + v_off + full_scale * product of rho_k over the active cells    playing
//   out = vcm + v_off                                                          muted (steer high)
//   v_off = offset_before - (trim - 64) * trim_lsb
//
// out moves to a new level with one time constant tau after every change of its inputs. The
// comparator decides on the rising edge of its clock (clk low while cclk is high) from its two
// inputs, exchanged while swap is high, plus its own offset and noise.
//
// The parameters are in volts and seconds. Their defaults are the ideal design values; the model
// bench reads the fitted ones from a file of "name value" lines given as +duffel_params=FILE.
module duffel_model (
  input  logic        en,
  input  logic        clk,
  input  logic        cclk,
  input  logic        swap,
  input  logic        steer,
  input  logic [44:0] sel,
  input  logic [6:0]  trim,
  output real         out,
  output logic        dec,
  output logic        network_valid
);

  localparam real STEP_DB = 0.3125;
  localparam int  TRIM_MID = 64;
  localparam int  CELLS = 8;
  localparam int  TERMINATION = 36;

  // parameters
  real vcm = 0.6;
  real full_scale = 0.75;
  real rho [1:CELLS];
  real offset_before = 0.0;
  real trim_lsb = 1.0e-3;
  real tau = 28.0e-9;
  real cmp_offset = 0.0;
  real cmp_noise = 0.0;
  integer noise_seed = 1;

  // out between steps of its settling is refreshed this often (ns)
  real refresh = 5.0;

  real target;
  real start_level;
  realtime start_time;
  real gain;

  initial begin
    string path;

    for (int k = 1; k <= CELLS; k++)
      rho[k] = 10.0 ** (-STEP_DB * (2 ** (k - 1)) / 20.0);

    if ($value$plusargs("duffel_params=%s", path))
      load(path);

    target = 0.0;
    start_level = 0.0;
    start_time = 0.0;
    out = 0.0;
    dec = 1'b0;
  end

  task automatic load(input string path);
    integer file;
    integer count;
    logic [8*16-1:0] name;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "duffel_model: cannot read %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) set(name, value);
      else if (count > 0) $fatal(1, "duffel_model: garbled line in %s", path);
    end
    $fclose(file);
  endtask

  task automatic set(input logic [8*16-1:0] name, input real value);
    case (name)
      "vcm":           vcm = value;
      "full_scale":    full_scale = value;
      "rho1":          rho[1] = value;
      "rho2":          rho[2] = value;
      "rho3":          rho[3] = value;
      "rho4":          rho[4] = value;
      "rho5":          rho[5] = value;
      "rho6":          rho[6] = value;
      "rho7":          rho[7] = value;
      "rho8":          rho[8] = value;
      "offset_before": offset_before = value;
      "trim_lsb":      trim_lsb = value;
      "tau":           tau = value;
      "cmp_offset":    cmp_offset = value;
      "cmp_noise":     cmp_noise = value;
      "noise_seed":    noise_seed = integer'(value);
      default:         $fatal(1, "duffel_model: unknown parameter %s", name);
    endcase
  endtask

  // cell k's inputs are selects k(k-1)/2 + j, fed from node j, and the termination is select 36 + j
  function automatic int cell_inputs(input logic [44:0] selects, input int k);
    int count;

    count = 0;
    for (int j = 0; j < k; j++)
      count += selects[k * (k - 1) / 2 + j];
    return count;
  endfunction

  function automatic real chain_gain(input logic [44:0] selects);
    real product;

    product = 1.0;
    for (int k = 1; k <= CELLS; k++)
      if (cell_inputs(selects, k) > 0) product *= rho[k];
    return product;
  endfunction

  // A valid network is a chain from n0: each active cell takes its one input from the node of the
  // active cell below it, and exactly one termination leaves the last one.
  function automatic logic chain_valid(input logic [44:0] selects);
    int node;
    int count;

    node = 0;
    for (int k = 1; k <= CELLS; k++) begin
      count = cell_inputs(selects, k);
      if (count > 1 || (count == 1 && !selects[k * (k - 1) / 2 + node])) return 1'b0;
      if (count == 1) node = k;
    end
    return $countones(selects[44:TERMINATION]) == 1 && selects[TERMINATION + node];
  endfunction

  function automatic real offset_now();
    return offset_before - (int'(trim) - TRIM_MID) * trim_lsb;
  endfunction

  function automatic real level_at(input realtime now);
    return target + (start_level - target) * $exp(-(now - start_time) * 1.0e-9 / tau);
  endfunction

  // settled level
  always @(en, steer, sel, trim) begin
    start_level = level_at($realtime);
    start_time = $realtime;
    gain = chain_gain(sel);
    network_valid = chain_valid(sel);
    if (!en) target = 0.0;
    else if (steer) target = vcm + offset_now();
    else target = vcm + offset_now() + full_scale * gain;
    out = start_level;
  end

  always #(refresh) out = level_at($realtime);

  // comparator, clocked while clk is low and cclk is high
  wire cmp_clk = cclk & !clk;

  always @(posedge cmp_clk) begin
    real plus;
    real minus;
    real noise;

    plus = swap ? vcm : level_at($realtime);
    minus = swap ? level_at($realtime) : vcm;
    noise = cmp_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    dec <= #2 (plus - minus + cmp_offset + noise > 0.0);
  end

endmodule
