`timescale 1ns / 1ps

module logic_tb;

  localparam int READY_EDGES = 25;
  localparam int WAIT_EDGES = 40;
  localparam int QUIET_EDGES = 60;
  localparam int SETTLE_EDGES = 60;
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
  int    cases = 0;
  int    missed_cases = 0;
  string case_name = "power-up";

  // misses
  bit case_missed;
  bit selects_missed;
  bit valid_missed;
  bit sequence_missed;
  bit timing_missed;
  bit ready_missed;
  bit order_missed;
  bit quiet_missed;

  task automatic miss(input string what);
    failures++;
    if (!case_missed) missed_cases++;
    case_missed = 1;
    $display("miss %s: %s", case_name, what);
  endtask

  task automatic start_case(input string name);
    case_name = name;
    cases++;
    case_missed = 0;
    selects_missed = 0;
    valid_missed = 0;
    sequence_missed = 0;
    timing_missed = 0;
    ready_missed = 0;
    order_missed = 0;
    quiet_missed = 0;
  endtask

  // select groups
  logic [44:0] entry_selects = '0;
  logic [44:0] termination_selects = '0;
  logic [44:0] long_selects = '0;
  logic [44:0] slow_selects = '0;
  logic [44:0] fast_selects = '0;

  function automatic int input_select(input int k, input int j);
    return k * (k - 1) / 2 + j;
  endfunction

  initial begin
    for (int k = 1; k <= 8; k++) begin
      entry_selects[input_select(k, 0)] = 1'b1;
      for (int j = 0; j < k; j++) begin
        if (k == 2 || (k == 6 && j == 0)) long_selects[input_select(k, j)] = 1'b1;
        if (k == 1 || k == 3 || k == 5 || (k == 6 && j > 0)) slow_selects[input_select(k, j)] = 1'b1;
      end
      if (k == 4 || k == 7 || k == 8) slow_selects[input_select(k, 0)] = 1'b1;
    end
    for (int j = 0; j <= 8; j++) begin
      termination_selects[36 + j] = 1'b1;
      if (j != 6) slow_selects[36 + j] = 1'b1;
    end
    entry_selects[36] = 1'b1;
    fast_selects[input_select(6, 0)] = 1'b1;
    fast_selects[36] = 1'b1;
    fast_selects[42] = 1'b1;
  end

  function automatic int wait_edges(input logic [44:0] changes);
    if ((changes & long_selects) != '0) return 3;
    if ((changes & slow_selects) != '0) return 1;
    return 0;
  endfunction

  function automatic logic steer_wanted();
    return ready !== 1'b1 || mute !== 1'b0;
  endfunction

  function automatic logic [44:0] wanted_selects();
    return steer_wanted() ? mute_selects : code_selects;
  endfunction

  // reference sequencer
  logic [44:0] model_selects;
  logic        model_steer = 1'b1;
  logic [44:0] model_plan [1:6];

  int          model_stages = 0;
  int          model_next = 1;
  int          model_wait = 0;
  bit          model_busy = 0;
  bit          model_muted = 0;
  // falling edges that the steer's ramp holds the controller after steer moves to the ladder and to dump
  localparam int UNMUTE_STEER_WAIT = 1;
  localparam int MUTE_STEER_WAIT = 3;
  int          model_hold = 0;

  task automatic plan_sequence(input logic [44:0] from, input logic [44:0] to);
    logic [44:0] stage [1:6];
    logic [44:0] last;

    stage[1] = from | (to & termination_selects & ~entry_selects);
    stage[2] = from | (to & ~entry_selects);
    stage[3] = from | to;
    stage[4] = to | (from & ~entry_selects);
    stage[5] = to | (from & termination_selects & ~entry_selects);
    stage[6] = to;
    model_stages = 0;
    last = from;
    for (int i = 1; i <= 6; i++)
      if (stage[i] != last) begin
        model_stages++;
        model_plan[model_stages] = stage[i];
        last = stage[i];
      end
    model_next = 1;
  endtask

  task automatic apply_stage();
    model_wait = wait_edges(model_plan[model_next] ^ model_selects);
    model_selects = model_plan[model_next];
    model_next++;
  endtask

  // The controller spends one falling edge after the last wait finding no stage left, so its next
  // step comes on the edge after that.
  always @(negedge clk or negedge en) begin
    logic [44:0] wanted;
    logic        steer_on;

    if (en !== 1'b1) begin
      model_selects = mute_selects;
      model_steer = 1'b1;
      model_busy = 0;
      model_wait = 0;
      model_hold = 0;
      model_stages = 0;
    end else begin
      steer_on = steer_wanted();
      wanted = wanted_selects();
      if (model_hold > 0) begin
        model_hold--;
      end else if (model_busy) begin
        if (model_wait > 0) begin
          model_wait--;
        end else if (model_next <= model_stages) begin
          apply_stage();
        end else begin
          model_busy = 0;
        end
      end else if (!steer_on && model_steer) begin
        model_steer = 1'b0;
        model_hold = UNMUTE_STEER_WAIT;
      end else if (wanted != model_selects) begin
        if (((wanted ^ model_selects) & ~fast_selects) == '0 && wanted[input_select(6, 0)]) begin
          model_hold = wait_edges(wanted ^ model_selects);
          model_selects = wanted;
        end else begin
          plan_sequence(model_selects, wanted);
          model_busy = 1;
          apply_stage();
        end
      end else if (steer_on && !model_steer) begin
        model_steer = 1'b1;
        model_hold = MUTE_STEER_WAIT;
      end
    end
    model_muted = !model_busy && model_hold == 0 && model_steer && model_selects == mute_selects;
  end

  // edge bookkeeping
  int         total_edges = 0;
  int         sequence_start = 0;
  int         ready_edge = -1;
  int         decisions = 0;
  int         swapped_decisions = 0;
  bit         quiet = 0;
  int         quiet_start = 0;
  logic [6:0] quiet_trim;
  logic       recal_previous = 1'b0;
  real        last_fall = -1.0;

  wire comparator_clock = cclk & !clk;

  always @(negedge clk) last_fall = $realtime;

  always @(posedge ready) ready_edge = total_edges;

  always @(posedge comparator_clock) begin
    decisions++;
    if (swap) swapped_decisions++;
  end

  always @(negedge en) quiet = 0;

  always @(negedge ready)
    if (en === 1'b1 && !quiet && !ready_missed) begin
      ready_missed = 1;
      miss($sformatf("ready fell in run at edge %0d of the sequence", total_edges - sequence_start));
    end

  always @(sel or steer)
    if (en === 1'b1 && $realtime != last_fall && !timing_missed) begin
      timing_missed = 1;
      miss($sformatf("sel or steer changed at %0.1f ns, off a falling clock edge", $realtime));
    end

  always @(trim)
    if (en === 1'b1 && quiet && !quiet_missed) begin
      quiet_missed = 1;
      miss($sformatf("trim moved to %0d at edge %0d after recal, before the mute network was in",
                     trim, total_edges - quiet_start));
    end

  task automatic check_selects();
    if (en !== 1'b1) return;
    if ((sel !== model_selects || steer !== model_steer) && !selects_missed) begin
      selects_missed = 1;
      miss($sformatf("at %0.1f ns sel %h steer %b, the reference has sel %h steer %b (code %0d mute %b ready %b, stage %0d of %0d, wait %0d)",
                     $realtime, sel, steer, model_selects, model_steer, code, mute, ready,
                     model_busy ? model_next - 1 : 0, model_busy ? model_stages : 0, model_wait));
    end
    if (!model_busy && network_valid !== 1'b1 && !valid_missed) begin
      valid_missed = 1;
      miss($sformatf("at %0.1f ns sel %h is not a valid chain", $realtime, sel));
    end
  endtask

  // Edge n counts from the rise of en, or from the edge that finds the mute network in after
  // recal, so a sequence puts its steps on the same edges after either.
  task automatic check_sequence();
    int    n;
    bit    expected_cclk;
    bit    expected_swap;
    bit    at_start;
    string expected_trim;

    if (en !== 1'b1 || !clock_running || sequence_missed) return;
    if (quiet) begin
      if (cclk !== 1'b0 || swap !== 1'b0 || ready !== 1'b0 || trim !== quiet_trim) begin
        sequence_missed = 1;
        miss($sformatf("edge %0d after recal, before the mute network is in: cclk %b swap %b ready %b trim %0d, expected 0 0 0 and trim %0d",
                       total_edges - quiet_start, cclk, swap, ready, trim, quiet_trim));
      end
      return;
    end
    n = total_edges - sequence_start;
    expected_cclk = n >= 10 && n <= 23;
    expected_swap = n >= 17 && n <= 23;
    at_start = n <= 10 || n == 17;
    expected_trim = at_start ? " trim 64" : "";
    if (cclk !== expected_cclk || swap !== expected_swap || $isunknown(trim)
        || (at_start && trim !== 7'd64)) begin
      sequence_missed = 1;
      miss($sformatf("edge %0d of the sequence: cclk %b swap %b trim %0d, expected cclk %b swap %b%s",
                     n, cclk, swap, trim, expected_cclk, expected_swap, expected_trim));
    end
  endtask

  task automatic start_sequence(input int first_edge);
    sequence_start = first_edge;
    ready_edge = -1;
    decisions = 0;
    swapped_decisions = 0;
  endtask

  // A rising recal in run starts the quiet phase, and the trim reloads on the first rising edge
  // that finds the reference sequencer muted.
  always @(posedge clk) begin
    bit took_recal;

    total_edges++;
    took_recal = en === 1'b1 && ready === 1'b1 && recal === 1'b1 && recal_previous !== 1'b1;
    recal_previous = recal;
    if (en === 1'b1 && quiet && model_muted) begin
      quiet = 0;
      start_sequence(total_edges);
      if (sel !== mute_selects || steer !== 1'b1)
        miss($sformatf("the trim reloads at edge %0d after recal with sel %h steer %b, off the mute network",
                       total_edges - quiet_start, sel, steer));
    end
    if (took_recal) begin
      quiet = 1;
      quiet_start = total_edges;
      quiet_trim = trim;
      ready_edge = -1;
    end
    #5;
    check_selects();
    check_sequence();
  end

  always @(negedge clk) begin
    #5;
    check_selects();
  end

  // sequence properties
  bit          watch_active = 0;
  logic [44:0] watch_origin;
  logic [44:0] watch_target;
  int          watch_edges;
  int          watch_waits;
  int          watch_changes;

  task automatic order_miss(input string what);
    if (order_missed) return;
    order_missed = 1;
    miss($sformatf("at %0.1f ns %s (sel %h steer %b, origin %h target %h)", $realtime, what, sel,
                   steer, watch_origin, watch_target));
  endtask

  always @(negedge en) watch_active = 0;

  always @(negedge clk) begin
    logic [44:0] previous;
    logic        previous_steer;
    logic [44:0] wanted;
    logic        steer_on;
    logic [44:0] changes;
    logic [44:0] shared;
    logic [44:0] new_entry;
    bit          moved;
    bit          steered;

    previous = sel;
    previous_steer = steer;
    steer_on = steer_wanted();
    wanted = wanted_selects();
    #5;
    if (en !== 1'b1) begin
      watch_active = 0;
    end else begin
      changes = sel ^ previous;
      moved = changes != '0;
      steered = steer !== previous_steer;
      if (moved && steered)
        order_miss("sel and steer moved on one falling edge");

      if (moved && !watch_active) begin
        watch_origin = previous;
        watch_target = wanted;
        if (!steer_on && previous_steer !== 1'b0)
          order_miss("a select sequence began with steer not wanted and still high");
        if ((changes & ~fast_selects) != '0 || sel != wanted || !wanted[input_select(6, 0)]) begin
          watch_active = 1;
          watch_edges = 0;
          watch_waits = 0;
          watch_changes = 0;
        end
      end

      if (watch_active) begin
        watch_edges++;
        shared = watch_origin & watch_target;
        new_entry = watch_target & entry_selects;
        if (steered)
          order_miss("steer moved during a select sequence");
        if ((sel & shared) != shared)
          order_miss("a select that both networks use dropped during the sequence");
        if ((previous & ~sel & watch_origin & ~watch_target & entry_selects) != '0
            && (previous & new_entry) != new_entry)
          order_miss("the old entry broke before the new entry was made");
        if (moved) watch_changes++;
        if (sel == watch_target) begin
          if (watch_changes > 6 || watch_edges > watch_waits + 6)
            order_miss($sformatf("the target took %0d changes over %0d edges, with %0d edges of waits",
                                 watch_changes, watch_edges, watch_waits));
          watch_active = 0;
        end else begin
          if (moved) watch_waits += wait_edges(changes);
          if (watch_edges > 24) begin
            order_miss("the target was not in after 24 falling edges");
            watch_active = 0;
          end
        end
      end

      if (steered && steer === 1'b0 && (steer_on || sel !== mute_selects))
        order_miss("steer fell away from the mute network");
      if (steered && steer === 1'b1 && (!steer_on || watch_active || sel !== mute_selects))
        order_miss("steer rose before the mute network was in, or with neither mute nor recal");
    end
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
    for (int i = 0; i < QUIET_EDGES + WAIT_EDGES && ready_edge < 0; i++) begin
      @(posedge clk);
      #5;
    end
    if (ready_edge < 0 && quiet)
      miss($sformatf("the mute network was not in within %0d edges of recal", QUIET_EDGES + WAIT_EDGES));
    else if (ready_edge < 0)
      miss($sformatf("ready did not rise within %0d edges of the start of the sequence",
                     QUIET_EDGES + WAIT_EDGES));
    else if (ready_edge - sequence_start != READY_EDGES)
      miss($sformatf("ready rose %0d edges after the sequence began, expected %0d",
                     ready_edge - sequence_start, READY_EDGES));
  endtask

  task automatic wait_quiet_end();
    for (int i = 0; i < QUIET_EDGES && quiet; i++) begin
      @(posedge clk);
      #5;
    end
    if (quiet)
      miss($sformatf("the mute network was not in within %0d edges of recal", QUIET_EDGES));
  endtask

  // rest at the wanted network
  task automatic settle(input string what);
    logic [44:0] wanted;
    logic        steer_on;
    bit          done;

    done = 0;
    for (int i = 0; i < SETTLE_EDGES && !done; i++) begin
      @(negedge clk);
      #5;
      steer_on = steer_wanted();
      wanted = wanted_selects();
      done = !model_busy && model_hold == 0 && model_selects == wanted && model_steer == steer_on;
    end
    if (!done)
      miss($sformatf("%s: the reference did not rest within %0d falling edges", what, SETTLE_EDGES));
    else if (sel !== wanted || steer !== steer_on)
      miss($sformatf("%s: sel %h steer %b once at rest, expected sel %h steer %b", what, sel, steer,
                     wanted, steer_on));
  endtask

  // after falling edge d of a sequence
  task automatic after_edge(input int d);
    repeat (d) @(negedge clk);
    @(posedge clk);
    #100;
  endtask

  // The muted output is read half a cycle after steer is high, which is 18 time constants of the
  // model.
  task automatic check_residual(input real bound);
    real position;
    real residual;
    logic saved_mute;

    saved_mute = mute;
    @(posedge clk);
    #100;
    mute = 1'b1;
    @(negedge clk);
    #5;
    for (int i = 0; i < SETTLE_EDGES && steer !== 1'b1; i++) begin
      @(negedge clk);
      #5;
    end
    #495;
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
    @(posedge clk);
    #5;
    if (ready !== 1'b0)
      miss("ready still high on the edge that took recal");
    repeat (held_edges - 1) @(posedge clk);
    #95;
    recal = 1'b0;
  endtask

  task automatic recal_run(input int held_edges, input real second);
    int trim_before;

    trim_before = trim;
    model.offset_before = second;
    request_recal(held_edges);
    wait_ready();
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

  task automatic recal_case(input string name, input int held_edges, input real second);
    start_case(name);
    recal_run(held_edges, second);
  endtask

  // Edge k counts from the edge that takes recal, or with from_calibration set, from the edge that
  // reloads the trim.
  task automatic recal_drop_case(input string name, input int k, input int shape,
                                 input bit from_calibration = 0);
    real fall;
    real low_time;

    fall = shape == 0 ? 700 : 600;
    low_time = shape == 0 ? 1000 : 300;
    start_case(name);
    model.offset_before = -model.offset_before + 0.71e-3;
    request_recal(1);
    if (from_calibration) begin
      wait_quiet_end();
      repeat (k) @(posedge clk);
      #(fall);
    end else if (k > 0) begin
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
    settle($sformatf("code %0d", value));
  endtask

  task automatic toggle_mute(input logic value);
    @(posedge clk);
    #100;
    mute = value;
    settle($sformatf("mute %b at code %0d", value, code));
  endtask

  task automatic code_change_case(input logic [7:0] from, input logic [7:0] to,
                                  input logic [7:0] next, input int d);
    start_case($sformatf("code %0d to %0d, then %0d after edge %0d", from, to, next, d));
    play_code(from);
    @(posedge clk);
    #100;
    code = to;
    after_edge(d);
    code = next;
    settle($sformatf("code %0d after %0d", next, to));
  endtask

  task automatic double_change_case(input int d);
    start_case($sformatf("code 5 to 200, then 17 after edge %0d and 90 two edges later", d));
    play_code(8'd5);
    @(posedge clk);
    #100;
    code = 8'd200;
    after_edge(d);
    code = 8'd17;
    after_edge(1);
    code = 8'd90;
    settle("code 90 after 17 and 200");
  endtask

  task automatic mute_in_step_case(input logic [7:0] from, input logic [7:0] to, input int d);
    start_case($sformatf("mute after edge %0d of the step from code %0d to %0d", d, from, to));
    play_code(from);
    @(posedge clk);
    #100;
    code = to;
    after_edge(d);
    mute = 1'b1;
    settle($sformatf("mute during the step to code %0d", to));
    toggle_mute(1'b0);
  endtask

  task automatic unmute_in_mute_case(input logic [7:0] value, input int d);
    start_case($sformatf("unmute after edge %0d of the mute at code %0d", d, value));
    play_code(value);
    @(posedge clk);
    #100;
    mute = 1'b1;
    after_edge(d);
    mute = 1'b0;
    settle($sformatf("unmute during the mute at code %0d", value));
  endtask

  task automatic mute_in_unmute_case(input logic [7:0] value, input int d);
    start_case($sformatf("mute after edge %0d of the unmute at code %0d", d, value));
    play_code(value);
    toggle_mute(1'b1);
    @(posedge clk);
    #100;
    mute = 1'b0;
    after_edge(d);
    mute = 1'b1;
    settle($sformatf("mute during the unmute at code %0d", value));
    toggle_mute(1'b0);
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
  int calibration_whole [4] = '{1, 10, 17, 24};

  // code steps that a later code or mute interrupts
  byte unsigned step_from [6] = '{85, 255, 0, 32, 127, 1};
  byte unsigned step_to [6] = '{170, 0, 64, 1, 128, 254};
  byte unsigned step_next [6] = '{3, 32, 0, 127, 129, 1};
  byte unsigned recal_codes [4] = '{0, 32, 127, 255};
  real recal_offsets [4] = '{-14.27e-3, 9.08e-3, -2.95e-3, 19.61e-3};
  byte unsigned toggle_codes [4] = '{0, 32, 85, 255};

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

    // every code from mute and back
    toggle_mute(1'b1);
    for (int value = 0; value < 256; value++) begin
      start_case($sformatf("code %0d from mute and back", value));
      @(posedge clk);
      #100;
      code = 8'(value);
      toggle_mute(1'b0);
      toggle_mute(1'b1);
    end
    toggle_mute(1'b0);

    // code and mute changes in the middle of a sequence
    foreach (step_from[i])
      for (int d = 1; d <= 12; d++)
        code_change_case(step_from[i], step_to[i], step_next[i], d);
    for (int d = 1; d <= 8; d++) double_change_case(d);
    for (int i = 0; i < 3; i++)
      for (int d = 1; d <= 12; d++)
        mute_in_step_case(step_from[i], step_to[i], d);
    foreach (toggle_codes[i])
      for (int d = 1; d <= 12; d++) begin
        unmute_in_mute_case(toggle_codes[i], d);
        mute_in_unmute_case(toggle_codes[i], d);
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
    foreach (calibration_whole[i])
      recal_drop_case($sformatf("en low a whole cycle after edge %0d of the calibration after recal",
                                calibration_whole[i]), calibration_whole[i], 0, 1);

    // recal while a code plays, in a sequence, and while muted
    foreach (recal_codes[i]) begin
      start_case($sformatf("recal at code %0d", recal_codes[i]));
      play_code(recal_codes[i]);
      recal_run(1, recal_offsets[i]);
    end
    foreach (recal_codes[i]) begin
      start_case($sformatf("recal while muted at code %0d", recal_codes[i]));
      play_code(recal_codes[i]);
      toggle_mute(1'b1);
      recal_run(1, -recal_offsets[i]);
      toggle_mute(1'b0);
    end
    for (int d = 1; d <= 12; d += 3) begin
      start_case($sformatf("recal after edge %0d of the step from code 85 to 170", d));
      play_code(8'd85);
      @(posedge clk);
      #100;
      code = 8'd170;
      repeat (d) @(negedge clk);
      recal_run(1, (d % 2) ? 7.44e-3 : -7.44e-3);

      start_case($sformatf("recal after edge %0d of the mute at code 255", d));
      play_code(8'd255);
      @(posedge clk);
      #100;
      mute = 1'b1;
      repeat (d) @(negedge clk);
      recal_run(1, (d % 2) ? -12.18e-3 : 12.18e-3);
      toggle_mute(1'b0);

      start_case($sformatf("recal after edge %0d of the unmute at code 1", d));
      play_code(8'd1);
      toggle_mute(1'b1);
      @(posedge clk);
      #100;
      mute = 1'b0;
      repeat (d) @(negedge clk);
      recal_run(1, (d % 2) ? 4.83e-3 : -4.83e-3);
    end

    start_case("code 200 after edge 2 of recal at code 85");
    play_code(8'd85);
    model.offset_before = 16.52e-3;
    request_recal(1);
    repeat (2) @(posedge clk);
    #100;
    code = 8'd200;
    wait_ready();
    settle("code 200 after the calibration");

    start_case("recal while muted, unmuted during the calibration");
    play_code(8'd85);
    toggle_mute(1'b1);
    model.offset_before = -8.91e-3;
    request_recal(1);
    repeat (8) @(posedge clk);
    #100;
    mute = 1'b0;
    wait_ready();
    settle("unmute after the calibration");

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

    $display("%0d cases, %0d of them with a miss", cases, missed_cases);
    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish(0);
  end

endmodule
