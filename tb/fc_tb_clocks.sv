// Reference with stop and restart, and a bench divider that can stand in for the model's.
`timescale 1ns/1fs

module fc_tb_reference (
  output reg ref_clk,
  output reg grid);              // never stops, for timing the host's SPI frames

  real period = 8.0;             // ns, 125 MHz
  real first_rise = 8.0;
  reg  running = 1'b1;
  reg  stuck_high = 1'b0;        // stopped after a rise, so ref stays high
  real last_rise = 0.0;

  // Rising edges stay on the grid first_rise + k * period, across a stop and a restart.
  initial begin
    ref_clk = 1'b0;
    grid = 1'b0;
    #(first_rise);
    forever begin
      grid = 1'b1;
      if (running) begin
        ref_clk = 1'b1;
        last_rise = $realtime;
      end
      #(period / 2);
      grid = 1'b0;
      if (!stuck_high)
        ref_clk = 1'b0;
      #(period / 2);
    end
  end

  // STOP AND RESTART
  // Both return the time of the first grid edge that is dropped or sent again.
  task automatic stop(output real missing_edge);
    @(negedge grid);
    running = 1'b0;
    missing_edge = $realtime + period / 2;
  endtask

  task automatic stop_high(output real missing_edge);
    @(posedge grid);
    running = 1'b0;
    stuck_high = 1'b1;
    missing_edge = $realtime + period;
  endtask

  task automatic restart(output real first_edge);
    @(negedge grid);
    running = 1'b1;
    stuck_high = 1'b0;
    ref_clk = 1'b0;
    first_edge = $realtime + period / 2;
  endtask

endmodule


module fc_tb_divider (
  output reg fb,
  output reg tap250);

  real vco_hz = 4.0e9;
  real offset = 0.0;             // ns, fb rising edge less the reference grid's
  real jitter = 0.0;             // ns, each edge moved at random within plus or minus this
  integer seed = 7;
  reg  running = 1'b0;
  real ideal;

  // This divider keeps its phase through div_rst, so fb stays where offset puts it.
  // tap250 toggles every 8 oscillator cycles and fb on each rising tap250 edge.
  initial begin
    fb = 1'b0;
    tap250 = 1'b0;
    wait (running);
    ideal = $realtime;
    forever begin
      tap250 = ~tap250;
      if (tap250)
        fb = ~fb;
      ideal = ideal + 8.0e9 / vco_hz;
      #(ideal + jitter * $random(seed) / 2147483648.0 - $realtime);
    end
  end

  // START AND PHASE
  task automatic start(input real grid_first_rise, input real grid_period);
    real target;
    target = grid_first_rise + offset;
    while (target < $realtime)
      target = target + grid_period;
    #(target - $realtime);
    running = 1'b1;
  endtask

  task automatic shift(input real delta);
    offset = offset + delta;
    ideal = ideal + delta;
  endtask

endmodule
