// Band search
`timescale 1ns/1ps

module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        rerun,
  input  logic        override,
  input  logic        resume,
  input  logic [11:0] edges,
  output logic [4:0]  band,
  output logic        hold,
  output logic        cp_en,
  output logic        searching,
  output logic        count_valid,
  output logic [11:0] count
);

  localparam int HOLD_CYCLES    = 32;
  localparam int SETTLE_CYCLES  = 8;
  localparam int DECIDE_CYCLES  = 64;
  localparam int COMPARE_CYCLES = 256;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;
  localparam logic [11:0] NO_ERROR = 12'hfff;

  typedef enum logic [2:0] {IDLE, HOLD, SETTLE, COUNT, RUN} state_t;
  typedef enum logic [1:0] {DECIDE, CHOSEN, NEIGHBOUR} phase_t;

  state_t      state;
  phase_t      phase;
  logic [8:0]  timer;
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
  logic [11:0] error;
  logic [4:0]  kept;
  logic [4:0]  step;

  assign window = edges - start;
  assign target = (phase == DECIDE) ? 12'(DECIDE_CYCLES) : 12'(COMPARE_CYCLES);

  // A count under half its target means that a divider dropped edges, so it reads as too fast. A ring that
  // is really that slow (high bands at ss) ends the search on a band that still counts under half, and the
  // search then runs once more reading such counts as slow.
  assign valid = window >= (target >> 1);
  assign fast  = window > target || (!valid && !slow_ring);
  assign error = !valid ? NO_ERROR : (window > target) ? window - target : target - window;

  assign step = 5'b00001 << bit_index;
  assign kept = fast ? trial : (trial & ~step);

  assign band = trial;
  assign searching = state != RUN;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      phase        <= DECIDE;
      timer        <= '0;
      bit_index    <= 3'd4;
      trial        <= FIRST_TRIAL;
      chosen       <= FIRST_TRIAL;
      chosen_error <= NO_ERROR;
      slow_ring    <= 1'b0;
      start        <= '0;
      hold         <= 1'b0;
      cp_en        <= 1'b0;
      count_valid  <= 1'b0;
      count        <= '0;
    end else begin
      count_valid <= 1'b0;

      if (clear || rerun || state == IDLE) begin
        phase        <= DECIDE;
        timer        <= 9'(HOLD_CYCLES - 1);
        bit_index    <= 3'd4;
        trial        <= FIRST_TRIAL;
        chosen       <= FIRST_TRIAL;
        chosen_error <= NO_ERROR;
        slow_ring    <= 1'b0;

        if (clear) begin
          // Keep the preset off while cleared, because its divider draws up to 0.7 mA from vdd
          state <= IDLE;
          hold  <= 1'b0;
          cp_en <= 1'b0;
        end else if (state == IDLE && !rerun && override && resume) begin
          // Relock in the override band from vctrl as it stands, without the preset and the search
          state <= RUN;
          hold  <= 1'b0;
          cp_en <= 1'b1;
        end else begin
          // Preset vctrl at the first trial band
          state <= HOLD;
          hold  <= 1'b1;
          cp_en <= 1'b0;
        end
      end else begin
        case (state)
          HOLD, SETTLE: begin
            if (timer != 0) begin
              timer <= timer - 9'd1;
            end else if (state == HOLD && override) begin
              state <= RUN;
              hold  <= 1'b0;
              cp_en <= 1'b1;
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
              count       <= window;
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
                  end else if (window == target || (fast && chosen == 5'd31) || (!fast && chosen == 5'd0)) begin
                    state <= RUN;
                    hold  <= 1'b0;
                    cp_en <= 1'b1;
                  end else begin
                    trial <= fast ? chosen + 5'd1 : chosen - 5'd1;
                    phase <= NEIGHBOUR;
                  end
                end

                // Keep the band nearer the target
                default: begin
                  if (!(error < chosen_error))
                    trial <= chosen;
                  state <= RUN;
                  hold  <= 1'b0;
                  cp_en <= 1'b1;
                end
              endcase
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
