module duffel_ctrl (
  input  logic        clk,
  input  logic        en,
  input  logic [7:0]  code,
  input  logic        mute,
  input  logic        recal,
  input  logic        dec,
  output logic [44:0] sel,
  output logic [6:0]  trim,
  output logic        steer,
  output logic        swap,
  output logic        cclk,
  output logic        ready
);

  typedef enum logic [2:0] {WAKE, SETTLE, SEARCH1, SEARCH2, MEAN, RUN, QUIET} phase_t;

  localparam logic [2:0] WAKE_LAST = 3'd1;
  localparam logic [2:0] SETTLE_LAST = 3'd7;
  localparam logic [6:0] TRIM_MID = 7'd64;

  // the code-127 network: cells 1 to 7 in a chain from n0, termination at n7
  localparam logic [44:0] MUTE_SELECTS = (45'd1 << 0) | (45'd1 << 2) | (45'd1 << 5) | (45'd1 << 9)
                                       | (45'd1 << 14) | (45'd1 << 20) | (45'd1 << 27) | (45'd1 << 43);

  // a_k_0 of every cell and t0, the elements that take current from n0
  localparam logic [44:0] ENTRY_SELECTS = (45'd1 << 0) | (45'd1 << 1) | (45'd1 << 3) | (45'd1 << 6)
                                        | (45'd1 << 10) | (45'd1 << 15) | (45'd1 << 21) | (45'd1 << 28)
                                        | (45'd1 << 36);
  localparam logic [44:0] TERM_SELECTS = 45'h1ff << 36;
  // Gate edges by width: about 3.5 us for the 58 units of a2 and the break of a6_0, up to 2 us for
  // cells 1, 3, 5 and 6 and the padded entries, about 1 us for the terminations' make, which ramps at
  // four times the current (their break, last in a change, takes up to 3.4 us), and less than a
  // cycle for the rest.
  localparam logic [44:0] LONG_SELECTS = (45'd1 << 1) | (45'd1 << 2) | (45'd1 << 15);
  localparam logic [44:0] SLOW_SELECTS = (45'd1 << 0) | (45'h7 << 3) | (45'd1 << 6) | (45'h1f << 10)
                                       | (45'h1f << 16) | (45'd1 << 21) | (45'd1 << 28) | (45'h3f << 36)
                                       | (45'h3 << 43);
  // The steer gates ramp for about 2 us (2.2 us at 1.98 V). After a move to dump the hold ends once
  // they are at the rails, so that the trim reloaded after a recal's mute meets no ladder current
  // still steering. After a move to the ladder one cycle is enough, since the unmute's own stages
  // follow, and the first code after ready keeps its level within 13 falling edges.
  localparam logic [1:0] MUTE_STEER_CYCLES = 2'd3;
  localparam logic [1:0] UNMUTE_STEER_CYCLES = 2'd1;
  // a6_0, t0 and t6
  localparam logic [44:0] FAST_SELECTS = (45'd1 << 15) | (45'd1 << 36) | (45'd1 << 42);

  logic [1:0]  release_sync;
  logic        released;
  phase_t      phase;
  logic [2:0]  count;
  logic [6:0]  trial;
  logic [6:0]  first_result;
  logic        recal_last;
  logic        keep;
  logic [6:0]  resolved;
  logic [6:0]  mean;
  logic [7:0]  network_code;
  logic [44:0] network_selects;
  logic        want_steer;
  logic [44:0] origin;
  logic [44:0] target;
  logic [2:0]  stage;
  logic [1:0]  hold;
  logic        muted;
  logic [2:0]  upcoming;
  logic [44:0] upcoming_selects;
  logic [2:0]  first;
  logic [44:0] first_selects;

  function automatic logic [44:0] stage_selects(input logic [2:0] number, input logic [44:0] from,
                                                input logic [44:0] to);
    case (number)
      3'd1:    stage_selects = from | (to & TERM_SELECTS & ~ENTRY_SELECTS);
      3'd2:    stage_selects = from | (to & ~ENTRY_SELECTS);
      3'd3:    stage_selects = from | to;
      3'd4:    stage_selects = to | (from & ~ENTRY_SELECTS);
      3'd5:    stage_selects = to | (from & TERM_SELECTS & ~ENTRY_SELECTS);
      default: stage_selects = to;
    endcase
  endfunction

  // the next stage that changes a select, or 0 when the target is reached
  function automatic logic [2:0] next_stage(input logic [2:0] number, input logic [44:0] from,
                                            input logic [44:0] to, input logic [44:0] current);
    next_stage = 3'd0;
    for (int next = 6; next >= 1; next--) begin
      if (next > int'(number) && stage_selects(3'(next), from, to) != current)
        next_stage = 3'(next);
    end
  endfunction

  // extra falling edges that the slowest changing gate needs
  function automatic logic [1:0] edge_cycles(input logic [44:0] changes);
    if ((changes & LONG_SELECTS) != '0)
      edge_cycles = 2'd3;
    else if ((changes & SLOW_SELECTS) != '0)
      edge_cycles = 2'd1;
    else
      edge_cycles = 2'd0;
  endfunction

  // reset release
  always_ff @(posedge clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else     release_sync <= {release_sync[0], 1'b1};
  end

  assign released = release_sync[1];

  // A higher trim lowers out, so a trial bit is kept while out stays above vcm. With swap high the
  // comparator's inputs are exchanged, so that decision reads as dec low.
  assign keep = swap ? !dec : dec;
  assign resolved = keep ? trim : trim & ~trial;
  assign mean = 7'(({1'b0, first_result} + {1'b0, resolved} + 8'd1) >> 1);

  // The reset state is the end of wake, because the two release flops have already held the
  // outputs in wake for two cycles. This keeps enable to ready at 25 cycles, as after recal.
  always_ff @(posedge clk or negedge released) begin
    if (!released) begin
      phase <= SETTLE;
      count <= 3'd0;
      trim <= TRIM_MID;
      trial <= 7'd0;
      first_result <= 7'd0;
      swap <= 1'b0;
      cclk <= 1'b0;
      ready <= 1'b0;
      recal_last <= 1'b0;
    end else begin
      recal_last <= recal;

      case (phase)
        WAKE: begin
          count <= count + 3'd1;
          if (count == WAKE_LAST) begin
            phase <= SETTLE;
            count <= 3'd0;
          end
        end

        SETTLE: begin
          count <= count + 3'd1;
          if (count == SETTLE_LAST) begin
            phase <= SEARCH1;
            trial <= TRIM_MID;
            trim <= TRIM_MID;
            cclk <= 1'b1;
          end
        end

        SEARCH1: begin
          trial <= trial >> 1;
          trim <= resolved | (trial >> 1);
          if (trial[0]) begin
            phase <= SEARCH2;
            first_result <= resolved;
            trial <= TRIM_MID;
            trim <= TRIM_MID;
            swap <= 1'b1;
          end
        end

        SEARCH2: begin
          trial <= trial >> 1;
          trim <= resolved | (trial >> 1);
          if (trial[0]) begin
            phase <= MEAN;
            trim <= mean;
            swap <= 1'b0;
            cclk <= 1'b0;
          end
        end

        MEAN: begin
          phase <= RUN;
          ready <= 1'b1;
        end

        RUN: begin
          if (recal && !recal_last) begin
            phase <= QUIET;
            ready <= 1'b0;
          end
        end

        // the user's code keeps its trim until the mute network is in
        QUIET: begin
          if (muted) begin
            phase <= WAKE;
            count <= 3'd0;
            trim <= TRIM_MID;
          end
        end

        default: phase <= WAKE;
      endcase
    end
  end

  // selects and steer
  assign network_code = (ready && !mute) ? code : 8'd127;

  duffel_decode decoder (
    .code(network_code),
    .sel (network_selects)
  );

  assign want_steer = !ready || mute;
  assign upcoming = next_stage(stage, origin, target, sel);
  assign upcoming_selects = stage_selects(upcoming, origin, target);
  assign first = next_stage(3'd0, sel, network_selects, sel);
  assign first_selects = stage_selects(first, sel, network_selects);

  // A network changes in six stages, each held until its slowest gate has moved: new terminations,
  // new series elements, the new entry from n0, then the old entry, old series elements and old
  // terminations. Only the entries switch while current flows, and an idle path never hangs from an
  // active node without its termination. The step from code 0 to code 32 changes on one edge, because
  // it must settle within a microsecond. Mute steps to the mute network first and steers after, and
  // unmute steers first, because a network changed behind the steer moves the muted output with the
  // share of the amplifier's offset that the ladder's resistance sets.
  always_ff @(negedge clk or negedge released) begin
    if (!released) begin
      sel <= MUTE_SELECTS;
      steer <= 1'b1;
      origin <= MUTE_SELECTS;
      target <= MUTE_SELECTS;
      stage <= 3'd0;
      hold <= 2'd0;
    end else if (hold != 2'd0) begin
      hold <= hold - 2'd1;
    end else if (stage != 3'd0) begin
      stage <= upcoming;
      sel <= upcoming_selects;
      hold <= edge_cycles(upcoming_selects ^ sel);
    end else if (!want_steer && steer) begin
      steer <= 1'b0;
      hold <= UNMUTE_STEER_CYCLES;
    end else if (network_selects != sel) begin
      origin <= sel;
      target <= network_selects;
      if (((network_selects ^ sel) & ~FAST_SELECTS) == '0 && network_selects[15]) begin
        sel <= network_selects;
        hold <= edge_cycles(network_selects ^ sel);
      end else begin
        stage <= first;
        sel <= first_selects;
        hold <= edge_cycles(first_selects ^ sel);
      end
    end else if (want_steer && !steer) begin
      steer <= 1'b1;
      hold <= MUTE_STEER_CYCLES;
    end
  end

  assign muted = stage == 3'd0 && hold == 2'd0 && steer && sel == MUTE_SELECTS;

endmodule
