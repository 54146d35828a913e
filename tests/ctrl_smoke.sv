`timescale 1ns / 1ps

module ctrl_smoke;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic [7:0]  code = 8'd0;
  logic        mute = 1'b0;
  logic        recal = 1'b0;
  logic        dec = 1'bx;
  logic [44:0] sel;
  logic [6:0]  trim;
  logic        steer;
  logic        swap;
  logic        cclk;
  logic        ready;

  logic [7:0]  reference_code;
  logic [44:0] reference_selects;

  int null_quarters;
  int offset_quarters;
  int cycle;
  int cclk_first;
  int cclk_last;
  int swap_first;
  int swap_last;
  int calibration_errors;
  time code_change;

  duffel_ctrl dut (.*);

  duffel_decode reference (
    .code(reference_code),
    .sel (reference_selects)
  );

  always #500 clk = ~clk;

  // The null and the comparator's own offset are in quarters of an LSB. The offset adds to
  // out - vcm without swap and subtracts from it with swap, so it cancels only in the mean.
  always @(negedge clk) begin
    if (cclk) begin
      #300;
      if (swap) dec <= (4 * int'(trim) - null_quarters + offset_quarters > 0);
      else      dec <= (null_quarters - 4 * int'(trim) + offset_quarters > 0);
    end
  end

  // calibration monitor
  always @(posedge clk) begin
    #1;
    cycle++;
    if (cclk) begin
      if (cclk_first == 0) cclk_first = cycle;
      cclk_last = cycle;
    end
    if (swap) begin
      if (swap_first == 0) swap_first = cycle;
      swap_last = cycle;
    end
  end

  always @(negedge clk) begin
    #1;
    if (en && !ready && (sel !== reference_selects || steer !== 1'b1)) calibration_errors++;
  end

  task automatic restart_count();
    cycle = 0;
    cclk_first = 0;
    cclk_last = 0;
    swap_first = 0;
    swap_last = 0;
  endtask

  task automatic wait_ready(output int cycles);
    cycles = -1;
    for (int i = 0; i < 100 && cycles < 0; i++) begin
      @(posedge clk);
      #2;
      if (ready === 1'b1) cycles = cycle;
    end
  endtask

  task automatic report_calibration(input string name);
    int cycles;

    wait_ready(cycles);
    $display("%s_ready_cycle %0d", name, cycles);
    $display("%s_trim %0d", name, trim);
    $display("%s_cclk_cycles %0d %0d", name, cclk_first, cclk_last);
    $display("%s_swap_cycles %0d %0d", name, swap_first, swap_last);
  endtask

  initial begin
    if (!$value$plusargs("null=%d", null_quarters)) null_quarters = 162;
    if (!$value$plusargs("offset=%d", offset_quarters)) offset_quarters = 0;
    reference_code = 8'd127;
    calibration_errors = 0;

    // power-up
    #1200;
    restart_count();
    en = 1'b1;
    report_calibration("enable");
    $display("calibration_select_errors %0d", calibration_errors);

    // code step after a rising edge
    @(posedge clk);
    #10;
    code = 8'd32;
    code_change = $time;
    @(sel);
    $display("step_latency_ns %0d", $time - code_change);
    $write("step_selects");
    for (int i = 0; i < 45; i++) if (sel[i]) $write(" %0d", i);
    $write("\n");
    $display("step_steer %0d", steer);

    // user mute
    @(posedge clk);
    #10;
    mute = 1'b1;
    @(negedge clk);
    #1;
    $display("mute_match %0d", sel === reference_selects);
    $display("mute_steer %0d", steer);
    @(posedge clk);
    #10;
    mute = 1'b0;

    // recal while ready
    @(posedge clk);
    #10;
    recal = 1'b1;
    @(posedge clk);
    #2;
    restart_count();
    $display("recal_ready %0d", ready);
    #8;
    recal = 1'b0;
    report_calibration("recal");

    // en dropped for 300 ns in the middle of a search, between two clock edges
    @(posedge clk);
    #10;
    recal = 1'b1;
    @(posedge clk);
    #10;
    recal = 1'b0;
    repeat (12) @(posedge clk);
    #100;
    en = 1'b0;
    #1;
    $display("drop_state %0d %0d %0d %0d %0d %0d", trim, ready, cclk, swap, steer,
             sel === reference_selects);
    #299;
    restart_count();
    en = 1'b1;
    report_calibration("drop");

    $display("calibration_select_errors %0d", calibration_errors);
    $finish(0);
  end

endmodule
