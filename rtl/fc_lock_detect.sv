// Lock and loss-of-lock detection on the running sum of window count errors.
module fc_lock_detect #(
  parameter logic [10:0] TARGET         = 11'd512,
  parameter int          LOCK_WINDOWS   = 4,
  parameter int          RELOCK_WINDOWS = 32,   // once lol has risen, at most 63
  parameter int          LOL_LIMIT      = 2,
  parameter int          ARM_WINDOWS    = 8     // windows after the loop closes, at most 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,          // sequence restart
  input  logic        enable,         // loop closed and reference present
  input  logic        holdover,
  input  logic        window_done,
  input  logic [10:0] count,
  output logic        window_start,
  output logic        lock,
  output logic        lol
);

  logic               enable_q;
  logic signed [12:0] sum;
  logic signed [12:0] sum_next;
  logic [5:0]         steady;        // windows in a row within the limit
  logic [5:0]         needed;        // steady windows that declare lock
  logic               held;          // lock declared since the sequence restart
  logic               outside;
  logic               counting;      // a window ends with the loop enabled
  logic               declare;
  logic               armed;         // lock was declared, or ARM_WINDOWS passed without it
  logic [3:0]         acquiring;     // windows counted before arming
  logic               lost;

  // Back-to-back windows make the sum telescope to the last snapshot less the first, so a
  // snapshot that reads one count short in lock never moves it past one.
  assign sum_next     = sum + $signed({2'b00, count}) - $signed({2'b00, TARGET});
  assign outside      = sum_next >= $signed(13'(LOL_LIMIT)) || sum_next <= -$signed(13'(LOL_LIMIT));
  assign window_start = enable & ~enable_q;

  // A loop slipping by a few MHz moves the sum by under two counts in four windows, so it
  // could pass the short qualification between two losses. Once lol has risen, lock returns
  // only after RELOCK_WINDOWS within the limit, which catches slips down to about 0.5 MHz.
  // The first lock of a sequence keeps the short qualification.
  assign needed   = held && lol ? 6'(RELOCK_WINDOWS - 1) : 6'(LOCK_WINDOWS - 1);
  assign counting = enable && !window_start && window_done;
  assign declare  = counting && !outside && steady == needed;
  assign lost     = counting && outside && armed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_q <= 1'b0;
      sum      <= '0;
      steady   <= '0;
      lock     <= 1'b0;
    end else begin
      enable_q <= enable;

      if (!enable || window_start || (counting && outside)) begin
        sum    <= '0;
        steady <= '0;
        lock   <= 1'b0;
      end else if (counting) begin
        sum <= sum_next;
        if (steady != 6'(RELOCK_WINDOWS))
          steady <= steady + 1'b1;
        if (declare)
          lock <= 1'b1;
      end
    end
  end

  // ARMING
  // The PFD is enabled at whatever phase the free-running divider has, and the first windows
  // after the loop closes can be several counts off while the phase pulls in (DR-26). The sum
  // therefore raises lol only once lock has been declared. Normal starts lock 4-6 windows after
  // the loop closes, and a loop still unlocked after ARM_WINDOWS windows is armed as well, so
  // that a failed acquisition is still flagged.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed     <= 1'b0;
      acquiring <= '0;
    end else if (clear) begin
      armed     <= 1'b0;
      acquiring <= '0;
    end else if (declare || (counting && acquiring == 4'(ARM_WINDOWS - 1))) begin
      armed     <= 1'b1;
    end else if (counting && !armed) begin
      acquiring <= acquiring + 1'b1;
    end
  end

  // HELD LOCK
  // Set at the first declared lock; after a loss of lock, lock then needs RELOCK_WINDOWS
  // clean windows (DR-28).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      held <= 1'b0;
    else if (clear)
      held <= 1'b0;
    else if (declare)
      held <= 1'b1;
  end

  // LOL
  // lol stays up until lock is declared again or the sequence restarts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lol <= 1'b0;
    else if (clear)
      lol <= 1'b0;
    else if (holdover || lost)
      lol <= 1'b1;
    else if (declare)
      lol <= 1'b0;
  end

endmodule
