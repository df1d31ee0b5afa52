// Bias trim
`timescale 1ns/1ps

module bias_trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              comp,
  input  logic              locked,
  input  logic              temperature_change,
  input  logic              abort,
  input  logic              override,
  input  logic              force_mirror,
  input  logic              code_write,
  input  logic [4:0]        code_written,
  output logic [4:0]        main_code,
  output logic [4:0]        rep_code,
  output logic              az,
  output logic              strobe,
  output logic              xchg,
  output logic              mode,
  output logic              trim_done,
  output logic              trim_fail,
  output logic              retrim_running,
  output logic signed [5:0] difference
);

  // The timer runs 17 cycles from a code change, and rep_s takes the code on the falling edge that follows it
  // through the output register, so the replica has 16.5 cycles before az falls.
  localparam int SETTLE_CYCLES   = 16;
  localparam int AUTOZERO_CYCLES = 2;

  // Read comp three cycles after strobe rises rather than one. A stopped refclk reaches abort through a two-flop
  // synchroniser, so a decision strobed on the first edge after the return is still discarded.
  localparam int READ_CYCLES     = 3;
  localparam int STEP_CYCLES     = 250;

  // Retrim every 65.5 us while locked. Two agreeing retrims then follow a drift within 131 us, over which even a
  // 10 C/ms thermal ramp moves the tail's gate voltage by under a tenth of a unit step.
  localparam int RETRIM_PERIOD   = 16384;

  typedef enum logic [2:0] {START, SETTLE, AUTOZERO, STROBE, IDLE} state_t;
  typedef enum logic [1:0] {EXCHANGED, STRAIGHT, RETRIM} pass_t;

  state_t             state;
  pass_t              pass;
  logic [4:0]         timer;
  logic [4:0]         code_exchanged;
  logic [4:0]         previous_code;
  logic               previous_fail;
  logic               previous_valid;
  logic               code_ready;
  logic [1:0]         pending;
  logic [1:0]         requested;
  logic [13:0]        period;
  logic               period_tick;
  logic [4:0]         target;
  logic [7:0]         slew;
  logic signed [6:0]  shifted;
  logic [4:0]         retrim_target;
  logic               start_retrim;

  // Add the stored exchange difference to a retrim result
  assign shifted       = $signed({2'b00, rep_code}) + difference;
  assign retrim_target = (shifted < 0) ? 5'd0 : (shifted > 7'sd31) ? 5'd31 : shifted[4:0];

  assign period_tick  = period == 14'(RETRIM_PERIOD - 1);
  assign start_retrim = state == IDLE && requested != 0 && trim_done && !trim_fail && !override && !abort;

  always_comb begin
    requested = pending;
    if (temperature_change)
      requested = 2'd2;
    else if (period_tick && requested == 0)
      requested = 2'd1;
  end

  assign retrim_running = pass == RETRIM && state != IDLE;
  assign mode = !force_mirror && code_ready && (!trim_fail || override);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= START;
      pass           <= EXCHANGED;
      timer          <= '0;
      rep_code       <= '0;
      az             <= 1'b1;
      strobe         <= 1'b0;
      xchg           <= 1'b0;
      code_exchanged <= '0;
      difference     <= '0;
      previous_code  <= '0;
      previous_fail  <= 1'b0;
      previous_valid <= 1'b0;
      code_ready     <= 1'b0;
      trim_done      <= 1'b0;
      trim_fail      <= 1'b0;
      pending        <= '0;
      period         <= '0;
      // Start the main string at mid-span, so that the tail gate's 10 pF node, which settles in about 140 ns, sits
      // near its trimmed value when the first trim moves the driver to the resistive mode
      main_code      <= 5'd16;
      target         <= 5'd16;
      slew           <= '0;
    end else begin
      // Move the main code one step per microsecond
      if (main_code == target) begin
        slew <= '0;
      end else if (slew != 8'(STEP_CYCLES - 1)) begin
        slew <= slew + 8'd1;
      end else begin
        slew      <= '0;
        main_code <= (target > main_code) ? main_code + 5'd1 : main_code - 5'd1;
      end

      // Retrim periodically while locked
      if (start_retrim || period_tick)
        period <= '0;
      else if (locked && state == IDLE && trim_done && !trim_fail && !override)
        period <= period + 14'd1;
      pending <= start_retrim ? requested - 2'd1 : requested;

      case (state)
        // Leave the trim to the register while it is overridden
        START: begin
          if (!override) begin
            pass     <= EXCHANGED;
            xchg     <= 1'b1;
            rep_code <= '0;
            timer    <= 5'(SETTLE_CYCLES);
            state    <= SETTLE;
          end
        end

        SETTLE: begin
          if (timer != 0) begin
            timer <= timer - 5'd1;
          end else begin
            az    <= 1'b0;
            timer <= 5'(AUTOZERO_CYCLES - 1);
            state <= AUTOZERO;
          end
        end

        AUTOZERO: begin
          if (timer != 0) begin
            timer <= timer - 5'd1;
          end else begin
            strobe <= 1'b1;
            timer  <= 5'(READ_CYCLES - 1);
            state  <= STROBE;
          end
        end

        // Read comp three cycles after strobe and stop on the first code where it is 1
        STROBE: begin
          strobe <= 1'b0;
          if (timer == 0)
            az <= 1'b1;
          if (timer != 0) begin
            timer <= timer - 5'd1;
          end else if (abort) begin
            // Discard the decision, whose stored offset may have drooped while refclk was stopped
          end else if ((comp && rep_code == 5'd0) || (!comp && rep_code == 5'd31)) begin
            // Fail on a flip at code 0 or none by code 31
            state <= IDLE;
            xchg  <= 1'b0;
            if (pass == RETRIM) begin
              if (previous_valid && previous_fail)
                trim_fail <= 1'b1;
              previous_fail  <= 1'b1;
              previous_valid <= 1'b1;
            end else begin
              trim_fail <= 1'b1;
              trim_done <= 1'b1;
            end
          end else if (!comp) begin
            rep_code <= rep_code + 5'd1;
            timer    <= 5'(SETTLE_CYCLES);
            state    <= SETTLE;
          end else begin
            case (pass)
              // Send the start-up code to the main resistor at once
              EXCHANGED: begin
                code_exchanged <= rep_code;
                if (!override) begin
                  main_code  <= rep_code;
                  target     <= rep_code;
                  code_ready <= 1'b1;
                end
                pass     <= STRAIGHT;
                xchg     <= 1'b0;
                rep_code <= '0;
                timer    <= 5'(SETTLE_CYCLES);
                state    <= SETTLE;
              end

              STRAIGHT: begin
                difference     <= $signed({1'b0, code_exchanged}) - $signed({1'b0, rep_code});
                previous_code  <= rep_code;
                previous_fail  <= 1'b0;
                previous_valid <= 1'b1;
                trim_done      <= 1'b1;
                state          <= IDLE;
              end

              // Move the main code only when two successive retrims agree
              default: begin
                if (previous_valid && !previous_fail && previous_code == rep_code && !override)
                  target <= retrim_target;
                previous_code  <= rep_code;
                previous_fail  <= 1'b0;
                previous_valid <= 1'b1;
                state          <= IDLE;
              end
            endcase
          end
        end

        default: begin
          if (start_retrim) begin
            pass     <= RETRIM;
            xchg     <= 1'b0;
            rep_code <= '0;
            timer    <= 5'(SETTLE_CYCLES);
            state    <= SETTLE;
          end
        end
      endcase

      // Drop a pass in progress when the trim is overridden, or when a stopped reference interrupted it, because
      // the comparator's stored offset drooped meanwhile. An unfinished start-up trim starts again afterwards. abort
      // stays high from the second reference edge after the return until the watchdog has seen the reference run.
      if ((override || abort) && state != IDLE) begin
        if (trim_done)
          state <= IDLE;
        else
          state <= START;
        az     <= 1'b1;
        strobe <= 1'b0;
        xchg   <= 1'b0;

        // Rerun an interrupted retrim as a fresh pair, and put the driver back on its mirror for a start-up trim
        if (abort && !override) begin
          if (trim_done) begin
            pending        <= 2'd2;
            previous_valid <= 1'b0;
          end else begin
            code_ready <= 1'b0;
          end
        end
      end

      // Start a fresh pair of retrims on a new temperature code
      if (temperature_change)
        previous_valid <= 1'b0;

      if (code_write) begin
        main_code  <= code_written;
        target     <= code_written;
        slew       <= '0;
        code_ready <= 1'b1;
        trim_done  <= 1'b1;
      end

      // Finish the first trim when the trim is overridden and the mirror forced, because no code is needed then
      if (override && force_mirror)
        trim_done <= 1'b1;

      if (clear) begin
        state          <= START;
        pass           <= EXCHANGED;
        az             <= 1'b1;
        strobe         <= 1'b0;
        xchg           <= 1'b0;
        rep_code       <= '0;
        previous_valid <= 1'b0;
        pending        <= '0;
        period         <= '0;

        // Keep the code and the first trim's result while the trim is overridden, because the trim register still
        // holds the code
        if (!override) begin
          code_ready <= 1'b0;
          trim_done  <= 1'b0;
          trim_fail  <= 1'b0;
        end
      end
    end
  end

endmodule
