// Fine frequency count of the divider tap over windows of 128 reference cycles.
module fc_freq_count #(
  parameter int GRAY_BITS     = 10,
  parameter int WINDOW_CYCLES = 64
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 enable,
  input  logic                 start,        // first cycle of a new window
  input  logic [GRAY_BITS-1:0] gray_rise,
  input  logic [GRAY_BITS-1:0] gray_fall,
  output logic                 window_done,
  output logic [10:0]          count
);

  localparam int TIMER_BITS = $clog2(WINDOW_CYCLES);

  logic [GRAY_BITS-1:0]  rise_sync;
  logic [GRAY_BITS-1:0]  fall_sync;
  logic [GRAY_BITS-1:0]  rise_now;
  logic [GRAY_BITS-1:0]  fall_now;
  logic [GRAY_BITS-1:0]  rise_base;
  logic [GRAY_BITS-1:0]  fall_base;
  logic [GRAY_BITS-1:0]  rise_delta;
  logic [GRAY_BITS-1:0]  fall_delta;
  logic [TIMER_BITS-1:0] timer;
  logic                  running;
  logic                  start_delayed;

  function automatic logic [GRAY_BITS-1:0] gray_to_binary(input logic [GRAY_BITS-1:0] value);
    logic [GRAY_BITS-1:0] result;
    result[GRAY_BITS-1] = value[GRAY_BITS-1];
    for (int i = GRAY_BITS - 2; i >= 0; i--)
      result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  // CROSSING FROM TAP250
  fc_sync2 #(.WIDTH(GRAY_BITS)) u_rise_sync (.clk(clk), .rst_n(rst_n), .d(gray_rise), .q(rise_sync));
  fc_sync2 #(.WIDTH(GRAY_BITS)) u_fall_sync (.clk(clk), .rst_n(rst_n), .d(gray_fall), .q(fall_sync));

  assign rise_now   = gray_to_binary(rise_sync);
  assign fall_now   = gray_to_binary(fall_sync);
  assign rise_delta = rise_now - rise_base;
  assign fall_delta = fall_now - fall_base;

  // WINDOWS
  // The synchroniser shows the counters as they were two edges ago, so the base is taken one
  // cycle after start (the value sampled on the edge that began the window) and each window
  // closes 64 cycles later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_base     <= '0;
      fall_base     <= '0;
      timer         <= '0;
      running       <= 1'b0;
      start_delayed <= 1'b0;
      window_done   <= 1'b0;
      count         <= '0;
    end else begin
      window_done   <= 1'b0;
      start_delayed <= start & enable;

      if (running) begin
        timer <= timer + 1'b1;
        if (timer == TIMER_BITS'(WINDOW_CYCLES - 1)) begin
          window_done <= 1'b1;
          count       <= 11'(rise_delta) + 11'(fall_delta);
          rise_base   <= rise_now;
          fall_base   <= fall_now;
          timer       <= '0;
        end
      end

      if (start_delayed) begin
        rise_base <= rise_now;
        fall_base <= fall_now;
        timer     <= '0;
        running   <= 1'b1;
      end

      if (start || !enable) begin
        running     <= 1'b0;
        window_done <= 1'b0;
      end
    end
  end

endmodule
