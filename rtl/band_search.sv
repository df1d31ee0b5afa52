// Band search
`timescale 1ns/1ps

module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        rerun,
  input  logic        timeout,
  input  logic        locked,
  input  logic        override,
  input  logic [4:0]  override_band,
  input  logic        resume,
  input  logic [11:0] edges,
  output logic [4:0]  band,
  output logic        hold,
  output logic        cp_en,
  output logic        searching,
  output logic        failed,
  output logic        count_valid,
  output logic [11:0] count
);

  localparam int HOLD_CYCLES    = 32;
  localparam int SETTLE_CYCLES  = 8;
  localparam int DECIDE_CYCLES  = 128;
  localparam int COMPARE_CYCLES = 256;
  localparam int RETRY_CYCLES   = 4096;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;
  localparam logic [11:0] NO_ERROR = 12'hfff;

  // edges counts every second fb edge, so a window's target is half its cycles. The decisions count over 128
  // cycles, which keeps them at the resolution of 64 whole fb edges.
  localparam logic [11:0] DECIDE_TARGET  = 12'(DECIDE_CYCLES / 2);
  localparam logic [11:0] COMPARE_TARGET = 12'(COMPARE_CYCLES / 2);

  typedef enum logic [2:0] {IDLE, HOLD, SETTLE, COUNT, RUN, FAIL} state_t;
  typedef enum logic [1:0] {DECIDE, CHOSEN, NEIGHBOUR} phase_t;

  state_t      state;
  phase_t      phase;
  logic [8:0]  timer;
  logic [11:0] retry;
  logic [2:0]  bit_index;
  logic [4:0]  trial;
  logic [4:0]  chosen;
  logic [11:0] chosen_error;
  logic [11:0] start;
  logic [11:0] window;
  logic [11:0] target;
  logic        fast;
  logic        valid;
  logic        slow_ring;
  logic        at_end;
  logic        out_of_reach;
  logic        forced;
  logic        dropped;
  logic        resumed;
  logic        timed_out;
  logic        restart;
  logic [11:0] error;
  logic [4:0]  kept;
  logic [4:0]  step;

  assign window = edges - start;
  assign target = (phase == DECIDE) ? DECIDE_TARGET : COMPARE_TARGET;

  // A count under half its target means that a divider dropped edges, so it reads as too fast. A ring that
  // is really that slow (high bands at ss) ends the search on a band that still counts under half, and the
  // search then runs once more reading such counts as slow.
  assign valid = window >= (target >> 1);
  assign fast  = window > target || (!valid && !slow_ring);
  assign error = !valid ? NO_ERROR : (window > target) ? window - target : target - window;

  // A band at the end of the range that is still more than an eighth off its target is out of the loop's reach
  assign at_end       = (fast && chosen == 5'd31) || (!fast && chosen == 5'd0);
  assign out_of_reach = !valid || (at_end && error > (target >> 3));

  assign step = 5'b00001 << bit_index;
  assign kept = fast ? trial : (trial & ~step);

  // A resume that timed out drops the override band until the next enable or restart
  assign forced    = override && !dropped;
  assign band      = forced ? override_band : trial;
  assign searching = state != RUN && state != FAIL;
  assign restart   = clear || rerun || timeout || state == IDLE || (state == FAIL && retry == 0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      phase        <= DECIDE;
      timer        <= '0;
      retry        <= '0;
      bit_index    <= 3'd4;
      trial        <= FIRST_TRIAL;
      chosen       <= FIRST_TRIAL;
      chosen_error <= NO_ERROR;
      slow_ring    <= 1'b0;
      dropped      <= 1'b0;
      resumed      <= 1'b0;
      timed_out    <= 1'b0;
      failed       <= 1'b0;
      start        <= '0;
      hold         <= 1'b0;
      cp_en        <= 1'b0;
      count_valid  <= 1'b0;
      count        <= '0;
    end else begin
      count_valid <= 1'b0;
      if (locked)
        timed_out <= 1'b0;

      if (restart) begin
        phase        <= DECIDE;
        timer        <= 9'(HOLD_CYCLES - 1);
        bit_index    <= 3'd4;
        trial        <= FIRST_TRIAL;
        chosen       <= FIRST_TRIAL;
        chosen_error <= NO_ERROR;
        slow_ring    <= 1'b0;
        resumed      <= 1'b0;

        if (clear) begin
          // Keep the preset off while cleared, because its divider draws up to 0.7 mA from vdd
          state     <= IDLE;
          hold      <= 1'b0;
          cp_en     <= 1'b0;
          dropped   <= 1'b0;
          timed_out <= 1'b0;
          failed    <= 1'b0;
        end else if (timeout && timed_out) begin
          // Fail on a second timeout without lock between, as on a search that finds no band
          state     <= FAIL;
          hold      <= 1'b1;
          cp_en     <= 1'b0;
          retry     <= 12'(RETRY_CYCLES - 1);
          timed_out <= 1'b0;
          failed    <= 1'b1;
        end else if (state == IDLE && !rerun && override && resume) begin
          // Relock in the override band from vctrl as it stands, without the preset and the search
          state   <= RUN;
          hold    <= 1'b0;
          cp_en   <= 1'b1;
          resumed <= 1'b1;
        end else begin
          // Preset vctrl at the first trial band
          state <= HOLD;
          hold  <= 1'b1;
          cp_en <= 1'b0;
          if (timeout) begin
            timed_out <= 1'b1;
            if (resumed)
              dropped <= 1'b1;
          end
        end
      end else begin
        case (state)
          HOLD, SETTLE: begin
            if (timer != 0) begin
              timer <= timer - 9'd1;
            end else if (state == HOLD && forced) begin
              state  <= RUN;
              hold   <= 1'b0;
              cp_en  <= 1'b1;
              failed <= 1'b0;
            end else begin
              state <= COUNT;
              start <= edges;
              timer <= (phase == DECIDE) ? 9'(DECIDE_CYCLES - 1) : 9'(COMPARE_CYCLES - 1);
            end
          end

          COUNT: begin
            if (timer != 0) begin
              timer <= timer - 9'd1;
            end else begin
              count_valid <= 1'b1;
              count       <= {window[10:0], 1'b0};
              timer       <= 9'(SETTLE_CYCLES - 1);
              state       <= SETTLE;

              case (phase)
                // Successive approximation from the most significant bit
                DECIDE: begin
                  if (bit_index != 0) begin
                    trial     <= kept | (step >> 1);
                    bit_index <= bit_index - 3'd1;
                  end else begin
                    trial  <= kept;
                    chosen <= kept;
                    phase  <= CHOSEN;
                  end
                end

                // Try the neighbour on the side that the chosen band's own count points to
                CHOSEN: begin
                  chosen_error <= error;
                  if (!valid && !slow_ring) begin
                    slow_ring <= 1'b1;
                    phase     <= DECIDE;
                    bit_index <= 3'd4;
                    trial     <= FIRST_TRIAL;
                  end else if (out_of_reach) begin
                    // Hold the preset at band 16 with the pump off, and search again after RETRY_CYCLES. Band 16
                    // keeps the ring within the dividers' rating while it waits.
                    state  <= FAIL;
                    trial  <= FIRST_TRIAL;
                    retry  <= 12'(RETRY_CYCLES - 1);
                    failed <= 1'b1;
                  end else if (window == target || at_end) begin
                    state  <= RUN;
                    hold   <= 1'b0;
                    cp_en  <= 1'b1;
                    failed <= 1'b0;
                  end else begin
                    trial <= fast ? chosen + 5'd1 : chosen - 5'd1;
                    phase <= NEIGHBOUR;
                  end
                end

                // Keep the band nearer the target
                default: begin
                  if (!(error < chosen_error))
                    trial <= chosen;
                  state  <= RUN;
                  hold   <= 1'b0;
                  cp_en  <= 1'b1;
                  failed <= 1'b0;
                end
              endcase
            end
          end

          FAIL: retry <= retry - 12'd1;

          default: ;
        endcase
      end
    end
  end

endmodule
