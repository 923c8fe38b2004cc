// SPI master for the logic bench, mode 0 at 10 MHz with a settable start phase.
`timescale 1ns/1fs

module fc_tb_spi (
  input  wire timebase,         // the reference grid, which keeps running when ref_clk stops
  output reg  csb,
  output reg  sclk,
  output reg  mosi,
  input  wire miso);

  real half_period = 50.0;       // ns, 10 MHz
  real start_phase = 0.0;        // ns after a rising edge of the timebase
  real idle_gap = 200.0;         // ns with csb high between frames
  real setup = 10.0;             // ns, miso stable before and after the rising sclk edge
  integer timing_errors = 0;

  initial begin
    csb = 1'b1;
    sclk = 1'b0;
    mosi = 1'b0;
  end

  // ONE FRAME
  // Each miso bit is taken before the rising sclk edge and must still hold after it, so a
  // bit launched on the wrong edge or from the logic clock shows up as an error.
  task automatic transfer(input logic [15:0] word, output logic [15:0] reply);
    integer bit_index;
    @(posedge timebase);
    #(start_phase);
    csb = 1'b0;
    mosi = word[15];
    for (bit_index = 15; bit_index >= 0; bit_index = bit_index - 1) begin
      #(half_period - setup);
      reply[bit_index] = miso;
      #(setup);
      sclk = 1'b1;
      #(setup);
      if (miso !== reply[bit_index])
        timing_errors = timing_errors + 1;
      #(half_period - setup);
      sclk = 1'b0;
      if (bit_index > 0)
        mosi = word[bit_index - 1];
    end
    #(half_period);
    csb = 1'b1;
    mosi = 1'b0;
    #(idle_gap);
  endtask

  // REGISTER ACCESS
  task automatic write_register(input logic [3:0] address, input logic [10:0] data,
                                output logic [15:0] reply);
    transfer({1'b0, address, data}, reply);
  endtask

  task automatic read_request(input logic [3:0] address, output logic [15:0] reply);
    transfer({1'b1, address, 11'd0}, reply);
  endtask

  // A read returns its data in the next frame, so a second read of the same address fetches it.
  task automatic read_register(input logic [3:0] address, output logic [15:0] reply);
    logic [15:0] ignored;
    read_request(address, ignored);
    read_request(address, reply);
  endtask

endmodule
