// Phase-step run of the frond-clock model alone, with a preset band and code.
`timescale 1ns/1fs

module fc_step_top;

  reg ref_clk = 1'b0;
  reg pfd_en = 1'b0;
  reg [3:0] band = 4'd0;
  reg [5:0] code = 6'd0;
  wire fb, tap250, cmp;
  int limit_holds = 0;

  fc_pll_model model (
    .ref_clk(ref_clk), .pd(1'b0), .clamp(1'b0), .pfd_en(pfd_en), .div_rst(1'b0),
    .limit_en(1'b1), .band(band), .code(code),
    .cal_en(1'b0), .charge(1'b0), .discharge(1'b0), .sample(1'b0), .latch(1'b0),
    .fb(fb), .tap250(tap250), .cmp(cmp));

  // lock is held high, as in a locked part, so the dn limiter is armed
  always @(posedge model.limit_hold) limit_holds++;

  initial begin
    int band_arg, code_arg, cycles, k;
    real ref_first, period, edge_ns;

    if (!$value$plusargs("band=%d", band_arg)) $fatal(1, "fc_step_top: no +band=");
    if (!$value$plusargs("code=%d", code_arg)) $fatal(1, "fc_step_top: no +code=");
    if (!$value$plusargs("ref_first=%g", ref_first)) $fatal(1, "fc_step_top: no +ref_first=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "fc_step_top: no +cycles=");
    if (band_arg < 0 || band_arg > 15 || code_arg < 0 || code_arg > 63 || cycles < 1
        || ref_first <= 0.0)
      $fatal(1, "fc_step_top: band, code, ref_first or cycles out of range");
    band = band_arg;
    code = code_arg;

    wait (model.ready === 1'b1);
    period = 1e9 / model.fref;

    // pfd_en 2 ns ahead of the first reference edge
    edge_ns = ref_first * 1e9 - 2.0;
    if (edge_ns > $realtime) #(edge_ns - $realtime);
    pfd_en = 1'b1;

    // edges placed on absolute times to avoid rounding drift
    for (k = 0; k < cycles; k++) begin
      edge_ns = ref_first * 1e9 + k * period;
      #(edge_ns - $realtime) ref_clk = 1'b1;
      #(edge_ns + 0.5 * period - $realtime) ref_clk = 1'b0;
    end
    #(0.5 * period);
    $display("limit_holds = %0d", limit_holds);
    $finish;
  end

endmodule
