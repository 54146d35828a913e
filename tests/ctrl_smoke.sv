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
  logic [44:0] middle_selects;

  int null_quarters;
  int offset_quarters;
  int cycle;
  int cclk_first;
  int cclk_last;
  int swap_first;
  int swap_last;
  int calibration_errors;
  bit quiet;
  time code_change;

  duffel_ctrl dut (.*);

  duffel_decode reference (
    .code(reference_code),
    .sel (reference_selects)
  );

  duffel_decode middle_reference (
    .code(8'd3),
    .sel (middle_selects)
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

  // While recal waits for the mute network the user's code still plays, so only the calibration
  // itself is held to the mute network.
  always @(negedge clk) begin
    #1;
    if (en && !ready && !quiet && (sel !== reference_selects || steer !== 1'b1)) calibration_errors++;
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

  function automatic string append(input string text, input int value);
    if (text == "") return $sformatf("%0d", value);
    return $sformatf("%s %0d", text, value);
  endfunction

  function automatic string high_selects(input logic [44:0] selects);
    string text;

    text = "";
    for (int i = 0; i < 45; i++)
      if (selects[i]) text = append(text, i);
    return text;
  endfunction

  function automatic string edge_list(input string text);
    if (text == "") return "none";
    return text;
  endfunction

  // Falling edges count from the first one after the call. Every edge that moves sel or steer is
  // listed.
  task automatic follow(input string name, input int edges);
    logic [44:0] last_selects;
    logic        last_steer;
    string       select_edges;
    string       steer_edges;
    bit          middle_seen;

    last_selects = sel;
    last_steer = steer;
    select_edges = "";
    steer_edges = "";
    middle_seen = 0;
    for (int n = 1; n <= edges; n++) begin
      @(negedge clk);
      #1;
      if (sel !== last_selects) select_edges = append(select_edges, n);
      if (steer !== last_steer) steer_edges = append(steer_edges, n);
      if (sel === middle_selects) middle_seen = 1;
      last_selects = sel;
      last_steer = steer;
    end
    $display("%s_select_edges %s", name, edge_list(select_edges));
    $display("%s_steer_edges %s", name, edge_list(steer_edges));
    $display("%s_selects %s", name, high_selects(sel));
    $display("%s_steer %0d", name, steer);
    $display("%s_code_3_seen %0d", name, middle_seen);
    $display("%s_mute_match %0d", name, sel === reference_selects);
  endtask

  task automatic step(input string name, input logic [7:0] value);
    @(posedge clk);
    #10;
    code = value;
    code_change = $time;
    @(sel);
    $display("%s_latency_ns %0d", name, $time - code_change);
    $display("%s_selects %s", name, high_selects(sel));
    $display("%s_steer %0d", name, steer);
  endtask

  // Recal is taken on the next rising edge. The quiet phase ends on the edge that reloads the trim,
  // and the calibration count restarts there.
  task automatic take_recal(input string name);
    logic [6:0] held;
    int         edges;

    @(posedge clk);
    #10;
    recal = 1'b1;
    @(posedge clk);
    #2;
    quiet = 1;
    held = trim;
    $display("%s_ready %0d", name, ready);
    #8;
    recal = 1'b0;
    edges = -1;
    for (int n = 1; n <= 60 && edges < 0; n++) begin
      @(posedge clk);
      #2;
      if (trim !== held) edges = n;
    end
    restart_count();
    quiet = 0;
    $display("%s_quiet_cycles %0d", name, edges);
    $display("%s_quiet_trim %0d", name, trim);
  endtask

  initial begin
    if (!$value$plusargs("null=%d", null_quarters)) null_quarters = 162;
    if (!$value$plusargs("offset=%d", offset_quarters)) offset_quarters = 0;
    reference_code = 8'd127;
    calibration_errors = 0;
    quiet = 0;

    // power-up
    #1200;
    restart_count();
    en = 1'b1;
    report_calibration("enable");
    $display("calibration_select_errors %0d", calibration_errors);
    follow("ready", 16);

    // code 0 to 32 on one edge, back in stages once the break of a6_0 has had its edges
    step("step", 8'd32);
    repeat (3) @(negedge clk);
    fork
      follow("step_back", 12);
      begin
        @(posedge clk);
        #10;
        code = 8'd0;
      end
    join
    step("step_again", 8'd32);
    repeat (3) @(negedge clk);

    // code 3, then code 32 again in the middle of that sequence
    fork
      follow("middle", 28);
      begin
        @(posedge clk);
        #10;
        code = 8'd3;
        @(negedge clk);
        @(negedge clk);
        @(posedge clk);
        #10;
        code = 8'd32;
      end
    join

    // user mute, recal while muted, unmute
    @(posedge clk);
    #10;
    mute = 1'b1;
    follow("mute", 16);
    take_recal("muted_recal");
    report_calibration("muted_recal");
    @(posedge clk);
    #10;
    mute = 1'b0;
    follow("unmute", 16);

    // recal while code 32 plays
    take_recal("recal");
    report_calibration("recal");

    // en dropped for 300 ns in search 1, between two clock edges
    take_recal("drop_recal");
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
