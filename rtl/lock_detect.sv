// Lock detector
`timescale 1ns/1ps

module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        trim_ready,
  input  logic        abort,
  input  logic [11:0] edges,
  input  logic [7:0]  window_length,
  input  logic [7:0]  window_count,
  output logic        lock,
  output logic        loss,
  output logic        timeout,
  output logic        count_valid,
  output logic [11:0] count
);

  localparam logic signed [7:0] SUM_LIMIT = 8'sd3;

  // Windows beyond the window count in which the count must first agree, before the pump's band is given up
  localparam int TIMEOUT_WINDOWS = 16;

  logic               started;
  logic [7:0]         timer;
  logic [7:0]         length;
  logic [7:0]         agreed;
  logic               acquired;
  logic [8:0]         unsettled;
  logic [11:0]        start;
  logic [11:0]        window;
  logic signed [12:0] difference;
  logic signed [7:0]  sum;
  logic signed [7:0]  next_sum;
  logic               close;
  logic               far;
  logic               drifted;
  logic               agrees;

  assign window     = edges - start;
  assign difference = $signed({1'b0, window}) - $signed({5'd0, length});
  assign close      = difference >= -13'sd1 && difference <= 13'sd1;
  assign far        = !close;
  assign next_sum   = sum + 8'(difference);
  assign drifted    = next_sum >= SUM_LIMIT || next_sum <= -SUM_LIMIT;
  assign agrees     = close && agreed + 9'd1 >= {1'b0, window_count};

  // Windows run back to back, so the sum since lock telescopes to the whole count error
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started     <= 1'b0;
      timer       <= '0;
      length      <= '0;
      agreed      <= '0;
      acquired    <= 1'b0;
      unsettled   <= '0;
      start       <= '0;
      sum         <= '0;
      lock        <= 1'b0;
      loss        <= 1'b0;
      timeout     <= 1'b0;
      count_valid <= 1'b0;
      count       <= '0;
    end else begin
      loss        <= 1'b0;
      timeout     <= 1'b0;
      count_valid <= 1'b0;

      if (!active || abort) begin
        // A stopped reference counts as a loss of lock
        started   <= 1'b0;
        agreed    <= '0;
        acquired  <= 1'b0;
        unsettled <= '0;
        sum       <= '0;
        lock      <= 1'b0;
        loss      <= abort && lock;
      end else if (!started || timer == 0) begin
        started <= 1'b1;
        start   <= edges;
        length  <= window_length;
        timer   <= window_length - 8'd1;

        if (started) begin
          count_valid <= 1'b1;
          count       <= window;

          if (lock) begin
            // Lose lock on one window off by two or on the sum since lock
            sum <= next_sum;
            if (far || drifted) begin
              lock   <= 1'b0;
              loss   <= 1'b1;
              agreed <= '0;
            end
          end else begin
            agreed <= !close ? 8'd0 : (agreed == 8'hff) ? agreed : agreed + 8'd1;
            if (far)
              acquired <= 1'b0;
            if (agrees) begin
              acquired <= 1'b1;
              if (trim_ready) begin
                lock <= 1'b1;
                sum  <= '0;
              end
            end

            // Give up a band whose count has not agreed in time. Once it has, lock waits for the trim, and a window
            // off by two starts the count again where it stood.
            if (!acquired) begin
              unsettled <= unsettled + 9'd1;
              if (!agrees && unsettled + 9'd1 >= {1'b0, window_count} + 9'(TIMEOUT_WINDOWS))
                timeout <= 1'b1;
            end
          end
        end
      end else begin
        timer <= timer - 8'd1;
      end
    end
  end

endmodule
