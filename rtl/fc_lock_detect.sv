// Lock and loss-of-lock detection on the running sum of window count errors.
module fc_lock_detect #(
  parameter logic [10:0] TARGET       = 11'd512,
  parameter int          LOCK_WINDOWS = 4,
  parameter int          LOL_LIMIT    = 2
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
  logic [2:0]         steady;        // windows in a row within the limit
  logic               outside;
  logic               counting;      // a window ends with the loop enabled
  logic               declare;

  // Back-to-back windows make the sum telescope to the last snapshot less the first, so a
  // snapshot that reads one count short in lock never moves it past one.
  assign sum_next     = sum + $signed({2'b00, count}) - $signed({2'b00, TARGET});
  assign outside      = sum_next >= $signed(13'(LOL_LIMIT)) || sum_next <= -$signed(13'(LOL_LIMIT));
  assign window_start = enable & ~enable_q;

  assign counting = enable && !window_start && window_done;
  assign declare  = counting && !outside && steady == 3'(LOCK_WINDOWS - 1);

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
        if (steady != 3'(LOCK_WINDOWS))
          steady <= steady + 1'b1;
        if (declare)
          lock <= 1'b1;
      end
    end
  end

  // lol stays up until lock is declared again or the sequence restarts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lol <= 1'b0;
    else if (clear)
      lol <= 1'b0;
    else if (holdover || (counting && outside))
      lol <= 1'b1;
    else if (declare)
      lol <= 1'b0;
  end

endmodule
