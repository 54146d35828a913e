`timescale 1ns / 1ps

module model_tb;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic [7:0]  code = 8'd0;
  logic        mute = 1'b0;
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

  // Each code is written just after a rising edge, as the microcontroller writes it, and read
  // one cycle after the controller has reached its network.
  task automatic play(input logic [7:0] value, input logic muted);
    @(posedge clk);
    #100;
    code = value;
    mute = muted;
    repeat (2) @(posedge clk);
    while (controller.stage != 3'd0 || controller.hold != 2'd0 || sel != controller.network_selects
           || steer != controller.want_steer)
      @(posedge clk);
    @(posedge clk);
    #50;
  endtask

  initial begin
    #3100;
    en = 1'b1;
    wait (ready);
    $display("trim_code = %0d", trim);

    for (int value = 0; value < 128; value++) begin
      play(8'(value), 1'b0);
      if (!network_valid) $display("model: code %0d is not a valid network", value);
      $display("v_code_%0d = %.9f", value, out);
    end

    play(8'd0, 1'b1);
    $display("v_mute = %.9f", out);
    $display("offset_after_mv = %.6f", 1000.0 * (out - model.vcm));
    $finish;
  end

endmodule
