// Reference watchdog on the feedback clock, released by the logic clock once the reference is back.
module fc_ref_watchdog #(
  parameter int MISS_LIMIT     = 2,   // fb cycles without a reference edge
  parameter int RELEASE_CYCLES = 16   // logic cycles of returned reference
) (
  input  logic fb,
  input  logic clk,
  input  logic rst_n,            // logic-domain reset, synchronised
  input  logic async_rst_n,
  input  logic [1:0] ref_gray,   // Gray count of reference rising edges
  input  logic div_rst,          // divider held, fb stopped
  output logic holdover,         // fb domain
  output logic holdover_seen,    // logic domain
  output logic unconfirmed       // logic domain, set while the watch cannot see the reference
);

  logic       fb_rst_n;
  logic       watch_rst_n;
  logic [1:0] ref_fall;
  logic [1:0] ref_now;
  logic       ref_edge;
  logic [1:0] misses;
  logic [1:0] primed;            // two real samples taken since the watch was cleared
  logic       release_fb;
  logic       release_request;
  logic [4:0] release_timer;
  logic       watching;          // logic domain copy of primed[1]
  logic [4:0] confirm_timer;

  // FB DOMAIN
  fc_sync2 u_fb_reset (.clk(fb), .rst_n(async_rst_n), .d(1'b1), .q(fb_rst_n));
  fc_sync2 u_release  (.clk(fb), .rst_n(fb_rst_n), .d(release_request), .q(release_fb));

  // The watch is cleared while the divider is held, because the first fb edges after its
  // release would compare against a sample taken before it stopped.
  assign watch_rst_n = fb_rst_n & ~div_rst;

  // In lock fb rises within tens of picoseconds of the reference, so the reference count is
  // sampled on the falling edge of fb and has the following half cycle to resolve. One bit
  // changes an edge, so a sample in the aperture reads the old or the new count.
  always_ff @(negedge fb or negedge watch_rst_n) begin
    if (!watch_rst_n)
      ref_fall <= 2'b00;
    else
      ref_fall <= ref_gray;
  end

  assign ref_edge = ref_fall != ref_now;

  always_ff @(posedge fb or negedge watch_rst_n) begin
    if (!watch_rst_n) begin
      ref_now  <= 2'b00;
      primed   <= '0;
      misses   <= '0;
      holdover <= 1'b0;
    end else begin
      ref_now  <= ref_fall;
      primed   <= {primed[0], 1'b1};

      if (ref_edge || !primed[1])
        misses <= '0;
      else if (misses != 2'(MISS_LIMIT))
        misses <= misses + 1'b1;

      if (primed[1] && !ref_edge && misses == 2'(MISS_LIMIT - 1))
        holdover <= 1'b1;
      else if (release_fb && ref_edge)
        holdover <= 1'b0;
    end
  end

  // LOGIC DOMAIN
  fc_sync2 u_seen  (.clk(clk), .rst_n(rst_n), .d(holdover), .q(holdover_seen));
  fc_sync2 u_watch (.clk(clk), .rst_n(rst_n), .d(primed[1]), .q(watching));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_timer   <= '0;
      release_request <= 1'b0;
    end else if (!holdover_seen) begin
      release_timer   <= '0;
      release_request <= 1'b0;
    end else if (release_timer != 5'(RELEASE_CYCLES)) begin
      release_timer <= release_timer + 1'b1;
    end else begin
      release_request <= 1'b1;
    end
  end

  // UNCONFIRMED REFERENCE
  // Nothing clocks the watch in reset, with pd high or before fb runs, and with no reference
  // the logic clock and its reset release stop as well. The flag is therefore set by the
  // asynchronous reset and while the watch is cleared, and falls only after the logic has
  // counted RELEASE_CYCLES of reference with the watch running.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      confirm_timer <= '0;
      unconfirmed   <= 1'b1;
    end else if (!watching) begin
      confirm_timer <= '0;
      unconfirmed   <= 1'b1;
    end else if (confirm_timer != 5'(RELEASE_CYCLES)) begin
      confirm_timer <= confirm_timer + 1'b1;
    end else begin
      unconfirmed <= 1'b0;
    end
  end

endmodule
