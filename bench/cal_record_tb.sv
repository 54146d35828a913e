`timescale 1ns / 1ps

module cal_record_tb;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic [7:0]  code = 8'd0;
  logic        mute = 1'b1;
  logic        recal = 1'b0;
  logic        dec;
  logic [44:0] sel;
  logic [6:0]  trim;
  logic        steer;
  logic        swap;
  logic        cclk;
  logic        ready;
  logic        network_valid;
  real         out;

  duffel_ctrl controller (.*);

  duffel_model model (
    .en, .clk, .cclk, .swap, .steer, .sel, .trim, .out, .dec, .network_valid
  );

  always #500 clk = ~clk;

  // Each draw line holds the offset before calibration and the comparator offset (V) and a noise
  // seed. The part is enabled for each draw, calibrates, and is read in user mute.
  initial begin
    string path;
    integer file;
    integer count;
    integer draw;
    integer seed;
    real offset_before;
    real cmp_offset;

    if (!$value$plusargs("draws=%s", path)) $fatal(1, "cal_record_tb: no +draws=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cal_record_tb: cannot read %s", path);

    // out between decisions is only read at the end, so it is refreshed rarely
    model.refresh = 200.0;

    draw = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %d\n", offset_before, cmp_offset, seed);
      if (count != 3) $fatal(1, "cal_record_tb: garbled draw after %0d", draw);

      @(posedge clk);
      #100;
      en = 1'b0;
      model.offset_before = offset_before;
      model.cmp_offset = cmp_offset;
      model.noise_seed = seed;
      repeat (2) @(posedge clk);
      #100;
      en = 1'b1;
      wait (ready);
      repeat (3) @(posedge clk);
      $display("draw %0d trim %0d residual_mv %.4f", draw, trim, 1000.0 * (out - model.vcm));
      draw++;
    end
    $fclose(file);
    $display("draws %0d", draw);
    $finish;
  end

endmodule
