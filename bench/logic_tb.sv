`timescale 1ns / 1ps

module logic_tb;

  localparam int READY_EDGES = 25;
  localparam int WAIT_EDGES = 40;
  localparam int OUTPUT_BITS = 56;

  logic        clk = 1'b0;
  logic        clock_running = 1'b1;
  logic        en;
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
  real         out;
  logic        network_valid;

  logic [44:0] code_selects;
  logic [44:0] mute_selects;

  duffel_ctrl dut (.*);

  duffel_model model (
    .en           (en),
    .clk          (clk),
    .cclk         (cclk),
    .swap         (swap),
    .steer        (steer),
    .sel          (sel),
    .trim         (trim),
    .out          (out),
    .dec          (dec),
    .network_valid(network_valid)
  );

  duffel_decode code_reference (
    .code(code),
    .sel (code_selects)
  );

  duffel_decode mute_reference (
    .code(8'd127),
    .sel (mute_selects)
  );

  // The generator keeps its 500 ns grid while stopped, so the clock holds its level and resumes in
  // phase.
  always #500 if (clock_running) clk = !clk;

  int    failures = 0;
  int    x_after_reset = 0;
  string case_name = "power-up";

  // misses
  bit selects_missed;
  bit valid_missed;
  bit sequence_missed;
  bit timing_missed;
  bit ready_missed;

  task automatic miss(input string what);
    failures++;
    $display("miss %s: %s", case_name, what);
  endtask

  task automatic start_case(input string name);
    case_name = name;
    selects_missed = 0;
    valid_missed = 0;
    sequence_missed = 0;
    timing_missed = 0;
    ready_missed = 0;
  endtask

  // edge bookkeeping
  int  total_edges = 0;
  int  sequence_start = 0;
  int  ready_edge = -1;
  int  decisions = 0;
  int  swapped_decisions = 0;
  bit  recal_pending = 0;
  real last_fall = -1.0;
  real selects_changed = -1.0;
  real steer_changed = -1.0;

  wire comparator_clock = cclk & !clk;

  always @(posedge clk) total_edges++;

  always @(negedge clk) last_fall = $realtime;

  always @(posedge ready) ready_edge = total_edges;

  always @(posedge comparator_clock) begin
    decisions++;
    if (swap) swapped_decisions++;
  end

  always @(negedge ready)
    if (en === 1'b1 && !recal_pending && !ready_missed) begin
      ready_missed = 1;
      miss($sformatf("ready fell in run at edge %0d of the sequence", total_edges - sequence_start));
    end

  // expected selects and steer, registered on the falling edge as the controller does
  logic [44:0] expected_selects;
  logic        expected_steer;

  always @(negedge clk or negedge en)
    if (!en) begin
      expected_selects <= mute_selects;
      expected_steer <= 1'b1;
    end else if (ready === 1'b1 && mute === 1'b0) begin
      expected_selects <= code_selects;
      expected_steer <= 1'b0;
    end else begin
      expected_selects <= mute_selects;
      expected_steer <= 1'b1;
    end

  always @(sel) selects_changed = $realtime;
  always @(steer) steer_changed = $realtime;

  always @(sel or steer)
    if (en === 1'b1 && $realtime != last_fall && !timing_missed) begin
      timing_missed = 1;
      miss($sformatf("sel or steer changed at %0.1f ns, off a falling clock edge", $realtime));
    end

  task automatic check_selects();
    if (en !== 1'b1) return;
    if ((sel !== expected_selects || steer !== expected_steer) && !selects_missed) begin
      selects_missed = 1;
      miss($sformatf("at %0.1f ns sel %h steer %b, expected sel %h steer %b (code %0d mute %b ready %b)",
                     $realtime, sel, steer, expected_selects, expected_steer, code, mute, ready));
    end
    if (network_valid !== 1'b1 && !valid_missed) begin
      valid_missed = 1;
      miss($sformatf("at %0.1f ns sel %h is not a valid chain", $realtime, sel));
    end
  endtask

  // Edge n counts from the rise of en, or from the edge that takes recal, so a sequence puts its
  // steps on the same edges after either.
  task automatic check_sequence();
    int    n;
    bit    expected_cclk;
    bit    expected_swap;
    bit    at_start;
    string expected_trim;

    if (en !== 1'b1 || !clock_running) return;
    n = total_edges - sequence_start;
    expected_cclk = n >= 10 && n <= 23;
    expected_swap = n >= 17 && n <= 23;
    at_start = n <= 10 || n == 17;
    expected_trim = at_start ? " trim 64" : "";
    if (sequence_missed) return;
    if (cclk !== expected_cclk || swap !== expected_swap || $isunknown(trim)
        || (at_start && trim !== 7'd64)) begin
      sequence_missed = 1;
      miss($sformatf("edge %0d of the sequence: cclk %b swap %b trim %0d, expected cclk %b swap %b%s",
                     n, cclk, swap, trim, expected_cclk, expected_swap, expected_trim));
    end
  endtask

  always @(posedge clk) begin
    #5;
    check_selects();
    check_sequence();
  end

  always @(negedge clk) begin
    #5;
    check_selects();
  end

  // reset test
  logic [OUTPUT_BITS-1:0] unknown_bits = '0;
  string reset_case = "power-up";

  task automatic sample_outputs();
    logic [OUTPUT_BITS-1:0] bits;

    if (en !== 1'b0) return;
    bits = {sel, trim, steer, swap, cclk, ready};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(bits[i])) unknown_bits[i] = 1'b1;
  endtask

  task automatic close_reset_window();
    int count;

    count = $countones(unknown_bits);
    if (count > 0)
      $display("unknown outputs while en was low in %s: %0d bits (sel %h trim %b steer %b swap %b cclk %b ready %b)",
               reset_case, count, unknown_bits[55:11], unknown_bits[10:4], unknown_bits[3],
               unknown_bits[2], unknown_bits[1], unknown_bits[0]);
    x_after_reset += count;
    unknown_bits = '0;
  endtask

  initial begin
    #0.001;
    forever begin
      sample_outputs();
      #10;
    end
  end

  always @(negedge en) begin
    reset_case = case_name;
    #0.001;
    sample_outputs();
  end

  always @(posedge en) close_reset_window();

  // stimulus helpers
  task automatic set_model(input real offset_before, input real cmp_offset, input real trim_lsb);
    model.offset_before = offset_before;
    model.cmp_offset = cmp_offset;
    model.trim_lsb = trim_lsb;
  endtask

  task automatic check_reset_state(input string when);
    if (ready !== 1'b0 || cclk !== 1'b0 || swap !== 1'b0 || steer !== 1'b1 || sel !== mute_selects
        || trim !== 7'd64)
      miss($sformatf("%s: ready %b cclk %b swap %b steer %b trim %0d sel %h, expected the reset state",
                     when, ready, cclk, swap, steer, trim, sel));
  endtask

  task automatic start_sequence(input int first_edge);
    sequence_start = first_edge;
    ready_edge = -1;
    decisions = 0;
    swapped_decisions = 0;
  endtask

  task automatic raise_enable();
    start_sequence(total_edges);
    en = 1'b1;
  endtask

  task automatic drop_enable(input real low_time);
    en = 1'b0;
    #1;
    check_reset_state("just after en fell");
    #(low_time - 1);
  endtask

  task automatic wait_ready();
    for (int i = 0; i < WAIT_EDGES && ready_edge < 0; i++) begin
      @(posedge clk);
      #5;
    end
    if (ready_edge < 0)
      miss($sformatf("ready did not rise within %0d edges of the start of the sequence", WAIT_EDGES));
    else if (ready_edge - sequence_start != READY_EDGES)
      miss($sformatf("ready rose %0d edges after the sequence began, expected %0d",
                     ready_edge - sequence_start, READY_EDGES));
  endtask

  // The muted output is read half a cycle after the mute network is in, which is 18 time constants
  // of the model.
  task automatic check_residual(input real bound);
    real position;
    real residual;
    logic saved_mute;

    saved_mute = mute;
    @(posedge clk);
    #100;
    mute = 1'b1;
    @(negedge clk);
    #500;
    residual = out - model.vcm;
    position = 64.0 + model.offset_before / model.trim_lsb;
    if (!(residual < bound && residual > -bound)
        && !(position > 127.0 && trim === 7'd127)
        && !(position < 0.0 && trim === 7'd0))
      miss($sformatf("trim %0d leaves %0.3f mV at the muted output, bound %0.3f mV (offset %0.3f mV, comparator %0.3f mV, lsb %0.3f mV)",
                     trim, residual * 1.0e3, bound * 1.0e3, model.offset_before * 1.0e3,
                     model.cmp_offset * 1.0e3, model.trim_lsb * 1.0e3));
    @(posedge clk);
    #100;
    mute = saved_mute;
  endtask

  // en low for two cycles with the new model values, then a whole calibration
  task automatic calibrate(input string name, input real offset_before, input real cmp_offset,
                           input real trim_lsb);
    start_case(name);
    @(posedge clk);
    #600;
    drop_enable(2000);
    set_model(offset_before, cmp_offset, trim_lsb);
    @(posedge clk);
    #50;
    raise_enable();
    wait_ready();
    check_residual(trim_lsb);
  endtask

  // An en drop after edge k of the sequence: a whole cycle that spans edge k + 1, or a 300 ns
  // pulse in the high or the low half of the cycle. The offset moves while en is low, so only a
  // search that ran again from its start can find the new trim.
  task automatic drop_case(input string name, input int k, input int shape, input real first,
                           input real second);
    real fall;
    real low_time;

    case (shape)
      0: begin fall = 700; low_time = 1000; end
      1: begin fall = 150; low_time = 300; end
      default: begin fall = 600; low_time = 300; end
    endcase

    start_case(name);
    @(posedge clk);
    #600;
    drop_enable(2000);
    set_model(first, 2.63e-3, 1.0e-3);
    @(posedge clk);
    #50;
    raise_enable();
    if (k > 0) begin
      repeat (k) @(posedge clk);
      #(fall);
    end else begin
      #(fall - 50);
    end
    drop_enable(low_time);
    model.offset_before = second;
    raise_enable();
    wait_ready();
    check_residual(1.0e-3);
  endtask

  // recal on the edge after the call, then the rerun
  task automatic request_recal(input int held_edges);
    @(posedge clk);
    #100;
    recal = 1'b1;
    recal_pending = 1;
    start_sequence(total_edges + 1);
    @(posedge clk);
    #5;
    if (ready !== 1'b0)
      miss("ready still high on the edge that took recal");
    repeat (held_edges - 1) @(posedge clk);
    #95;
    recal = 1'b0;
  endtask

  task automatic recal_case(input string name, input int held_edges, input real second);
    int trim_before;

    start_case(name);
    trim_before = trim;
    model.offset_before = second;
    request_recal(held_edges);
    wait_ready();
    recal_pending = 0;
    if (decisions != 14 || swapped_decisions != 7)
      miss($sformatf("%0d comparator decisions, %0d of them swapped, expected 14 and 7",
                     decisions, swapped_decisions));
    if (trim == trim_before)
      miss($sformatf("trim stayed at %0d after the offset moved", trim));
    check_residual(model.trim_lsb);

    // no second rerun
    repeat (30) @(posedge clk);
    #5;
    if (ready !== 1'b1 || decisions != 14)
      miss($sformatf("after the rerun ready %b and %0d decisions, expected ready 1 and 14", ready,
                     decisions));
  endtask

  task automatic recal_drop_case(input string name, input int k, input int shape);
    real fall;
    real low_time;

    fall = shape == 0 ? 700 : 600;
    low_time = shape == 0 ? 1000 : 300;
    start_case(name);
    model.offset_before = -model.offset_before + 0.71e-3;
    request_recal(1);
    recal_pending = 0;
    if (k > 0) begin
      repeat (k) @(posedge clk);
      #(fall);
    end else begin
      #(fall - 100);
    end
    drop_enable(low_time);
    model.offset_before = model.offset_before + 6.18e-3;
    raise_enable();
    wait_ready();
    check_residual(1.0e-3);
  endtask

  task automatic play_code(input logic [7:0] value);
    @(posedge clk);
    #100;
    code = value;
    @(negedge clk);
    #5;
    if (sel !== code_selects || steer !== 1'b0)
      miss($sformatf("code %0d: sel %h steer %b, expected sel %h steer 0", value, sel, steer,
                     code_selects));
  endtask

  // mute and its release must move sel and steer on one falling edge
  task automatic toggle_mute(input logic value);
    real edge_time;
    logic [44:0] expected;

    @(posedge clk);
    #100;
    mute = value;
    @(negedge clk);
    edge_time = $realtime;
    #5;
    expected = value ? mute_selects : code_selects;
    if (sel !== expected || steer !== value)
      miss($sformatf("mute %b at code %0d: sel %h steer %b, expected sel %h steer %b", value, code,
                     sel, steer, expected, value));
    if (steer_changed != edge_time || (code_selects !== mute_selects && selects_changed != edge_time))
      miss($sformatf("mute %b at code %0d: sel moved at %0.1f ns and steer at %0.1f ns, expected both at %0.1f ns",
                     value, code, selects_changed, steer_changed, edge_time));
  endtask

  real range_offsets [14] = '{-75.62e-3, -64.41e-3, -63.58e-3, -47.26e-3, -12.63e-3, -0.38e-3,
                              0.29e-3, 5.71e-3, 31.44e-3, 62.53e-3, 63.27e-3, 63.86e-3, 64.62e-3,
                              80.17e-3};
  real cmp_offsets [6] = '{5.0e-3, -5.0e-3, 0.43e-3, -2.71e-3, 8.96e-3, -13.37e-3};
  real lsbs [3] = '{1.0e-3, 0.88e-3, 1.17e-3};
  real offsets [3] = '{-18.74e-3, 3.31e-3, 22.58e-3};
  byte unsigned mute_codes [9] = '{0, 1, 32, 64, 126, 127, 128, 200, 255};
  string drop_shapes [3] = '{"low a whole cycle", "pulse in the high half", "pulse in the low half"};
  int recal_whole [7] = '{0, 1, 2, 3, 10, 17, 24};
  int recal_pulse [5] = '{0, 1, 2, 3, 18};

  initial begin
    real first;
    real second;

    // en is driven low at time 0, not by its declaration, so the controller sees it fall as at
    // power-up
    en = 1'b0;
    #2000;
    start_case("power-up");
    set_model(7.37e-3, 0.0, 1.0e-3);
    @(posedge clk);
    #50;
    raise_enable();
    wait_ready();
    check_residual(1.0e-3);

    // trim range, both orders
    foreach (range_offsets[i])
      calibrate($sformatf("offset %0.2f mV", range_offsets[i] * 1.0e3), range_offsets[i], 0.0,
                1.0e-3);
    for (int i = $size(range_offsets) - 1; i >= 0; i--)
      calibrate($sformatf("offset %0.2f mV, descending", range_offsets[i] * 1.0e3),
                range_offsets[i], 0.0, 1.0e-3);

    // comparator offset
    for (int l = 0; l < $size(lsbs); l++)
      for (int c = 0; c < $size(cmp_offsets); c++)
        for (int o = 0; o < $size(offsets); o++)
          calibrate($sformatf("comparator %0.2f mV, offset %0.2f mV, lsb %0.2f mV",
                              cmp_offsets[c] * 1.0e3, offsets[o] * 1.0e3, lsbs[l] * 1.0e3),
                    offsets[o], cmp_offsets[c], lsbs[l]);

    // codes and mute in run
    calibrate("run", -3.42e-3, 1.87e-3, 1.0e-3);
    for (int value = 0; value < 256; value++) play_code(8'(value));
    for (int value = 255; value >= 0; value--) play_code(8'(value));
    foreach (mute_codes[i]) begin
      play_code(mute_codes[i]);
      toggle_mute(1'b1);
      toggle_mute(1'b0);
    end

    // en drops at every cycle of the sequence and in run
    code = 8'd85;
    for (int k = 0; k <= 27; k++)
      for (int shape = 0; shape < 3; shape++) begin
        first = (k % 2) ? -9.62e-3 : 17.37e-3;
        second = (k % 2) ? 17.37e-3 : -9.62e-3;
        drop_case($sformatf("en %s after edge %0d", drop_shapes[shape], k), k, shape, first, second);
      end

    // recal
    recal_case("recal", 1, 11.83e-3);
    recal_case("recal held three cycles", 3, -20.46e-3);
    foreach (recal_whole[i])
      recal_drop_case($sformatf("en low a whole cycle after edge %0d of recal", recal_whole[i]),
                      recal_whole[i], 0);
    foreach (recal_pulse[i])
      recal_drop_case($sformatf("en pulse after edge %0d of recal", recal_pulse[i]), recal_pulse[i],
                      1);

    // en drop with the clock stopped low in search 1, then high in run
    start_case("clock stopped low");
    @(posedge clk);
    #600;
    drop_enable(2000);
    set_model(12.06e-3, -4.12e-3, 1.0e-3);
    @(posedge clk);
    #50;
    raise_enable();
    repeat (13) @(posedge clk);
    @(negedge clk);
    #100;
    clock_running = 1'b0;
    #2000;
    drop_enable(2000);
    model.offset_before = -14.93e-3;
    raise_enable();
    #1500;
    clock_running = 1'b1;
    wait_ready();
    check_residual(1.0e-3);

    start_case("clock stopped high");
    @(posedge clk);
    #100;
    clock_running = 1'b0;
    #1000;
    drop_enable(3000);
    model.offset_before = 21.71e-3;
    raise_enable();
    #1000;
    clock_running = 1'b1;
    wait_ready();
    check_residual(1.0e-3);

    // Comparator noise at its limit of 0.15 mV rms. The bound is one LSB plus three sigma.
    model.cmp_noise = 0.15e-3;
    model.noise_seed = 4;
    start_case("comparator noise");
    @(posedge clk);
    #600;
    drop_enable(2000);
    set_model(11.025e-3, -3.005e-3, 1.0e-3);
    @(posedge clk);
    #50;
    raise_enable();
    wait_ready();
    check_residual(1.0e-3 + 3.0 * 0.15e-3);
    model.cmp_noise = 0.0;

    // last reset window
    start_case("final en low");
    @(posedge clk);
    #600;
    drop_enable(3000);
    close_reset_window();

    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish(0);
  end

endmodule
