// Cold start of the frond-clock control logic closed around the analog model.
`timescale 1ns/1fs

module fc_model_top;

  localparam real SPI_HALF = 50.0;  // ns, 10 MHz sclk

  reg ref_clk = 1'b0;
  // rst_n and spi_csb are set 1 ps in, so that the asynchronous resets and clears see an edge
  reg rst_n, spi_csb;
  reg spi_sclk = 1'b0, spi_mosi = 1'b0;
  wire spi_miso;
  wire [3:0] band;
  wire [5:0] code;
  wire clamp, pfd_en, div_rst, cal_en, charge, discharge, sample, latch, cmp, pd;
  wire lock, lol, ref_lost, fb, tap250;

  fc_ctrl ctrl (
    .ref_clk(ref_clk), .fb(fb), .tap250(tap250), .rst_n(rst_n),
    .spi_csb(spi_csb), .spi_sclk(spi_sclk), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .band(band), .code(code), .clamp(clamp), .pfd_en(pfd_en), .div_rst(div_rst),
    .cal_en(cal_en), .charge(charge), .discharge(discharge), .sample(sample), .latch(latch),
    .cmp(cmp), .pd(pd), .lock(lock), .lol(lol), .ref_lost(ref_lost));

  fc_pll_model model (
    .ref_clk(ref_clk), .pd(pd), .clamp(clamp), .pfd_en(pfd_en), .div_rst(div_rst),
    .limit_en(lock), .band(band), .code(code),
    .cal_en(cal_en), .charge(charge), .discharge(discharge), .sample(sample), .latch(latch),
    .fb(fb), .tap250(tap250), .cmp(cmp));

  // REFERENCE
  real period;
  initial begin
    int k;
    wait (model.ready === 1'b1);
    period = 1e9 / model.fref;
    for (k = 1; ; k++) begin
      #(k * period - 0.5 * period - $realtime) ref_clk = 1'b1;
      #(k * period - $realtime) ref_clk = 1'b0;
    end
  end

  // SPI, mode 0
  task automatic spi_frame(input logic [15:0] word_out, output logic [15:0] word_in);
    int i;
    spi_csb = 1'b0;
    for (i = 15; i >= 0; i--) begin
      spi_mosi = word_out[i];
      #(SPI_HALF) spi_sclk = 1'b1;
      word_in[i] = spi_miso;
      #(SPI_HALF) spi_sclk = 1'b0;
    end
    #(SPI_HALF) spi_csb = 1'b1;
    spi_mosi = 1'b0;
    #(4 * SPI_HALF);
  endtask

  // RUN
  initial begin
    real rst_release, stop_us;
    logic [15:0] reply;
    logic [3:0] band_end;
    logic [5:0] code_end;
    logic lock_end, lol_end;

    if (!$value$plusargs("rst_release=%g", rst_release)) rst_release = 100e-9;
    if (!$value$plusargs("stop_us=%g", stop_us)) $fatal(1, "fc_model_top: no +stop_us=");
    if (rst_release < 2e-12 || stop_us * 1e-6 <= rst_release)
      $fatal(1, "fc_model_top: stop_us must come after rst_release");

    #0.001;
    rst_n = 1'b0;
    spi_csb = 1'b1;
    #(rst_release * 1e9 - $realtime) rst_n = 1'b1;
    #(stop_us * 1e3 - $realtime);
    band_end = band;
    code_end = code;
    lock_end = lock;
    lol_end = lol;

    // The sticky bits are read over the SPI, since they have no port.
    spi_frame({1'b1, 4'd3, 11'd0}, reply);
    spi_frame({1'b1, 4'd3, 11'd0}, reply);
    if ($isunknown(reply) || reply[15:11] != {4'd3, 1'b0})
      $fatal(1, "fc_model_top: STATUS read returned %b", reply);

    $display("band = %0d", band_end);
    $display("code = %0d", code_end);
    $display("lock = %0d", lock_end);
    $display("lol = %0d", lol_end);
    $display("cal_fail = %0d", reply[3]);
    $display("band_fail = %0d", reply[4]);
    $display("done = %0d", reply[5]);
    $finish;
  end

endmodule
