// Control logic of the frond-clock PLL.
module fc_ctrl (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       tap250,
  input  logic       rst_n,
  input  logic       spi_csb,
  input  logic       spi_sclk,
  input  logic       spi_mosi,
  output logic       spi_miso,
  output logic [3:0] band,
  output logic [5:0] code,
  output logic       clamp,
  output logic       pfd_en,
  output logic       div_rst,
  output logic       cal_en,
  output logic       charge,
  output logic       discharge,
  output logic       sample,
  output logic       latch,
  input  logic       cmp,
  output logic       pd,
  output logic       lock,
  output logic       lol,
  output logic       ref_lost
);

  localparam int         GRAY_BITS  = 10;
  localparam logic [3:0] RESET_BAND = 4'd8;
  localparam logic [5:0] RESET_CODE = 6'd32;

  logic                 clk;              // ref_clk / 2
  logic [1:0]           ref_gray;
  logic                 logic_rst_n;
  logic [GRAY_BITS-1:0] gray_rise;
  logic [GRAY_BITS-1:0] gray_fall;

  logic        cal_skip;
  logic        band_force;
  logic        code_force;
  logic        restart;
  logic        power_down;
  logic [3:0]  band_set;
  logic [5:0]  code_set;

  logic [2:0]  state;
  logic        clamp_on;
  logic        pfd_enable;
  logic        sequence_clear;
  logic        search_start;
  logic        sar_start;
  logic        loop_enable;
  logic        count_enable;
  logic        done;

  logic [3:0]  search_band;
  logic        search_busy;
  logic        search_checking;
  logic        search_fail;
  logic        count_start;
  logic        window_start;
  logic        window_done;
  logic [10:0] window_count;
  logic [10:0] last_count;

  logic [5:0]  sar_code;
  logic        sar_busy;
  logic        sar_fail;

  logic        lock_found;
  logic        lol_found;
  logic        holdover;
  logic        holdover_seen;
  logic        unconfirmed;
  logic        cal_fail;
  logic        band_fail;
  logic [10:0] status;

  // LOGIC CLOCK
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      clk <= 1'b0;
    else
      clk <= ~clk;
  end

  // A two-bit Gray count of reference edges for the watchdog, kept off the logic clock net. A
  // single toggle reads as no edge when a slow fb cycle holds two reference edges.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ref_gray <= 2'b00;
    else
      ref_gray <= {ref_gray[0], ~ref_gray[1]};
  end

  fc_sync2 u_reset (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(logic_rst_n));

  // FINE COUNTERS
  fc_gray_count #(.WIDTH(GRAY_BITS), .FALLING(1'b0)) u_count_rise (
    .clk(tap250), .rst_n(rst_n), .gray(gray_rise));

  fc_gray_count #(.WIDTH(GRAY_BITS), .FALLING(1'b1)) u_count_fall (
    .clk(tap250), .rst_n(rst_n), .gray(gray_fall));

  fc_freq_count #(.GRAY_BITS(GRAY_BITS)) u_freq_count (
    .clk(clk),
    .rst_n(logic_rst_n),
    .enable(count_enable),
    .start(count_start | window_start),
    .gray_rise(gray_rise),
    .gray_fall(gray_fall),
    .window_done(window_done),
    .count(window_count));

  // REGISTERS
  fc_spi_regs #(.RESET_BAND(RESET_BAND), .RESET_CODE(RESET_CODE)) u_spi_regs (
    .clk(clk),
    .rst_n(logic_rst_n),
    .async_rst_n(rst_n),
    .spi_csb(spi_csb),
    .spi_sclk(spi_sclk),
    .spi_mosi(spi_mosi),
    .spi_miso(spi_miso),
    .cal_skip(cal_skip),
    .band_force(band_force),
    .code_force(code_force),
    .restart(restart),
    .power_down(power_down),
    .band_set(band_set),
    .code_set(code_set),
    .status(status),
    .band_now(band),
    .code_now(code),
    .count_now(last_count));

  assign status = {state, 2'b00, done, band_fail, cal_fail, holdover_seen, lol_found, lock_found};

  // SEQUENCE
  fc_sequencer u_sequencer (
    .clk(clk),
    .rst_n(logic_rst_n),
    .power_down(power_down),
    .restart(restart),
    .cal_skip(cal_skip),
    .band_force(band_force),
    .code_force(code_force),
    .search_busy(search_busy),
    .search_checking(search_checking),
    .sar_busy(sar_busy),
    .holdover_seen(holdover_seen),
    .state(state),
    .clamp(clamp_on),
    .pfd_enable(pfd_enable),
    .sequence_clear(sequence_clear),
    .search_start(search_start),
    .sar_start(sar_start),
    .loop_enable(loop_enable),
    .count_enable(count_enable),
    .div_rst(div_rst),
    .done(done));

  fc_band_search #(.RESET_BAND(RESET_BAND)) u_band_search (
    .clk(clk),
    .rst_n(logic_rst_n),
    .clear(sequence_clear),
    .start(search_start),
    .window_done(window_done),
    .count(window_count),
    .band(search_band),
    .count_start(count_start),
    .busy(search_busy),
    .checking(search_checking),
    .fail(search_fail));

  fc_tau_sar #(.RESET_CODE(RESET_CODE)) u_tau_sar (
    .clk(clk),
    .rst_n(logic_rst_n),
    .clear(sequence_clear),
    .start(sar_start),
    .cmp(cmp),
    .code(sar_code),
    .busy(sar_busy),
    .cal_en(cal_en),
    .charge(charge),
    .discharge(discharge),
    .sample(sample),
    .latch(latch),
    .fail(sar_fail));

  // STICKY BITS AND LAST COUNT
  always_ff @(posedge clk or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      cal_fail   <= 1'b0;
      band_fail  <= 1'b0;
      last_count <= '0;
    end else begin
      if (sequence_clear) begin
        cal_fail  <= 1'b0;
        band_fail <= 1'b0;
      end else begin
        cal_fail  <= cal_fail | sar_fail;
        band_fail <= band_fail | search_fail;
      end
      if (window_done)
        last_count <= window_count;
    end
  end

  // LOCK AND REFERENCE
  fc_lock_detect u_lock_detect (
    .clk(clk),
    .rst_n(logic_rst_n),
    .clear(sequence_clear),
    .enable(loop_enable),
    .holdover(holdover_seen),
    .window_done(window_done),
    .count(window_count),
    .window_start(window_start),
    .lock(lock_found),
    .lol(lol_found));

  fc_ref_watchdog u_ref_watchdog (
    .fb(fb),
    .clk(clk),
    .rst_n(logic_rst_n),
    .async_rst_n(rst_n),
    .ref_gray(ref_gray),
    .div_rst(div_rst),
    .holdover(holdover),
    .holdover_seen(holdover_seen),
    .unconfirmed(unconfirmed));

  // OUTPUTS
  // Lock and the PFD are gated in the fb domain as well, because the logic clock stops with
  // the reference.
  assign band     = band_force ? band_set : search_band;
  assign code     = code_force ? code_set : sar_code;
  assign clamp    = clamp_on;
  assign pfd_en   = pfd_enable & ~clamp_on & ~holdover;
  assign pd       = ~logic_rst_n | power_down;
  assign lock     = lock_found & ~holdover;
  assign lol      = lol_found | holdover;
  assign ref_lost = holdover | unconfirmed;

endmodule
