`timescale 1ns / 1ps

// The controller with the click bench's code sequence, for d_cosim in Icarus. An instance reads
// [clk en dec] and drives [sel44 .. sel0 trim6 .. trim0 steer swap cclk ready mark done], the
// halves split at 28 bits as in duffel_ctrl_cosim. Each entry of the sequence is applied at a rising
// edge once the controller has been idle at its target for SETTLE rising edges, and mark toggles
// with it. An entry is a code, or mute (bit 8), or recal (bit 9), which plays on while recal is
// pulsed for one cycle.
module click_tb (
  input  logic [2:0]  din,
  output logic [27:0] dout_high,
  output logic [27:0] dout_low,
  output logic [1:0]  dout_mark
);

  `include "click_chain.svh"

  localparam int SETTLE = 2;

  logic       clk;
  logic       en;
  logic       dec;
  logic [7:0] code;
  logic       mute;
  logic       recal;
  logic       mark;
  logic       done;
  logic [2:0] quiet;
  int         index;
  logic       idle;

  assign {clk, en, dec} = din;
  assign dout_mark = {mark, done};

  duffel_ctrl controller (
    .clk  (clk),
    .en   (en),
    .code (code),
    .mute (mute),
    .recal(recal),
    .dec  (dec),
    .sel  ({dout_high, dout_low[27:11]}),
    .trim (dout_low[10:4]),
    .steer(dout_low[3]),
    .swap (dout_low[2]),
    .cclk (dout_low[1]),
    .ready(dout_low[0])
  );

  assign idle = controller.ready && controller.stage == 3'd0 && controller.hold == 2'd0
                && controller.sel == controller.network_selects
                && controller.steer == controller.want_steer;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      code <= 8'd0;
      mute <= 1'b1;
      recal <= 1'b0;
      mark <= 1'b0;
      done <= 1'b0;
      quiet <= 3'd0;
      index <= 0;
    end else begin
      recal <= 1'b0;
      if (!idle || recal) begin
        quiet <= 3'd0;
      end else if (quiet != 3'(SETTLE)) begin
        quiet <= quiet + 3'd1;
      end else if (index == STEPS) begin
        done <= 1'b1;
      end else begin
        quiet <= 3'd0;
        mark <= !mark;
        index <= index + 1;
        if (CHAIN[10 * index + 9]) begin
          recal <= 1'b1;
        end else if (CHAIN[10 * index + 8]) begin
          mute <= 1'b1;
        end else begin
          mute <= 1'b0;
          code <= CHAIN[10 * index +: 8];
        end
      end
    end
  end

endmodule

// The same sequence without the analog circuit, for the times of its entries: the clock and
// enable as the deck drives them, and dec low.
module click_schedule;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic [27:0] high;
  logic [27:0] low;
  logic [1:0]  mark;
  real         recal_edge;

  click_tb bench (
    .din      ({clk, en, 1'b0}),
    .dout_high(high),
    .dout_low (low),
    .dout_mark(mark)
  );

  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  initial begin
    #3100;
    en = 1'b1;
  end

  always @(mark[1]) if (bench.index > 0) $display("entry %0d %0.1f", bench.index - 1, $realtime);

  // the end of a recal's window, where the controller loads the middle trim
  always @(bench.controller.phase) begin
    if (bench.controller.phase == 3'd0 && bench.index > 0)
      $display("trim %0d %0.1f", bench.index - 1, $realtime);
  end

  // the first comparison, before which the muted output still has its offset
  initial begin
    @(posedge bench.controller.cclk);
    $display("search %0.1f", $realtime);
  end

  always @(posedge mark[0]) begin
    $display("done %0.1f", $realtime);
    $finish(0);
  end

  initial begin
    #5ms;
    $display("the sequence did not end");
    $finish(0);
  end

endmodule
