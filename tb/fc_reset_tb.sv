// Reset test of fc_ctrl in Icarus with random inputs around the reset.
`timescale 1ns/1fs

module fc_reset_tb;

  localparam integer OUTPUT_BITS = 23;

  reg ref_clk = 1'b0;
  reg fb = 1'b0;
  reg tap250 = 1'b0;
  reg rst_n;
  reg spi_csb = 1'b1;
  reg spi_sclk = 1'b0;
  reg spi_mosi = 1'b0;
  reg cmp = 1'b0;
  wire spi_miso;
  wire [3:0] band;
  wire [5:0] code;
  wire clamp, pfd_en, div_rst, cal_en, charge, discharge, sample, latch, pd;
  wire lock, lol, ref_lost;

  fc_ctrl dut (
    .ref_clk(ref_clk), .fb(fb), .tap250(tap250), .rst_n(rst_n),
    .spi_csb(spi_csb), .spi_sclk(spi_sclk), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .band(band), .code(code), .clamp(clamp), .pfd_en(pfd_en), .div_rst(div_rst),
    .cal_en(cal_en), .charge(charge), .discharge(discharge), .sample(sample), .latch(latch),
    .cmp(cmp), .pd(pd), .lock(lock), .lol(lol), .ref_lost(ref_lost));

  // Outputs are counted bit by bit, 23 in all.
  wire [OUTPUT_BITS-1:0] outputs = {spi_miso, band, code, clamp, pfd_en, div_rst, cal_en,
                                    charge, discharge, sample, latch, pd, lock, lol, ref_lost};
  string output_names [0:OUTPUT_BITS-1];
  reg [OUTPUT_BITS-1:0] unknown = 0;

  integer seed = 1;                        // fixed, so every run draws the same inputs

  // RANDOM INPUTS
  // fb, tap250, cmp and the SPI pins change at random times on a 1 ns grid.
  always #4 ref_clk = ~ref_clk;
  always begin
    #(1 + {$random(seed)} % 7);
    fb = $random(seed);
    tap250 = $random(seed);
    cmp = $random(seed);
    spi_csb = $random(seed);
    spi_sclk = $random(seed);
    spi_mosi = $random(seed);
  end

  task automatic look(input string moment);
    integer index;
    for (index = 0; index < OUTPUT_BITS; index = index + 1)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        if (!unknown[index])
          $display("  %s is %b %s", output_names[index], outputs[index], moment);
        unknown[index] = 1'b1;
      end
  endtask

  initial begin
    integer index, cycle;
    output_names[0] = "ref_lost";
    output_names[1] = "lol";
    output_names[2] = "lock";
    output_names[3] = "pd";
    output_names[4] = "latch";
    output_names[5] = "sample";
    output_names[6] = "discharge";
    output_names[7] = "charge";
    output_names[8] = "cal_en";
    output_names[9] = "div_rst";
    output_names[10] = "pfd_en";
    output_names[11] = "clamp";
    for (index = 0; index < 6; index = index + 1)
      output_names[12 + index] = $sformatf("code[%0d]", index);
    for (index = 0; index < 4; index = index + 1)
      output_names[18 + index] = $sformatf("band[%0d]", index);
    output_names[22] = "spi_miso";

    // rst_n low for four logic cycles
    // rst_n starts unknown and falls at 1 ns, so that every flop sees the edge of its
    // asynchronous reset.
    #1 rst_n = 1'b0;
    #(4 * 16 - 2);
    look("at the end of reset");
    #1 rst_n = 1'b1;

    // after release, at each logic cycle for 64 cycles
    for (cycle = 0; cycle < 64; cycle = cycle + 1) begin
      #16;
      look($sformatf("%0d logic cycles after release", cycle + 1));
    end
    $display("RESET_UNKNOWN %0d", $countones(unknown));
    $finish;
  end

endmodule
