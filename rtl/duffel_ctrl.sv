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

  typedef enum logic [2:0] {WAKE, SETTLE, SEARCH1, SEARCH2, MEAN, RUN} phase_t;

  localparam logic [2:0] WAKE_LAST = 3'd1;
  localparam logic [2:0] SETTLE_LAST = 3'd7;
  localparam logic [6:0] TRIM_MID = 7'd64;

  // the code-127 network: cells 1 to 7 in a chain from n0, termination at n7
  localparam logic [44:0] MUTE_SELECTS = (45'd1 << 0) | (45'd1 << 2) | (45'd1 << 5) | (45'd1 << 9)
                                       | (45'd1 << 14) | (45'd1 << 20) | (45'd1 << 27) | (45'd1 << 43);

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
            phase <= WAKE;
            count <= 3'd0;
            trim <= TRIM_MID;
            ready <= 1'b0;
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

  always_ff @(negedge clk or negedge released) begin
    if (!released) begin
      sel <= MUTE_SELECTS;
      steer <= 1'b1;
    end else begin
      sel <= network_selects;
      steer <= !ready || mute;
    end
  end

endmodule
