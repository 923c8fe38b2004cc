// Successive-approximation trim of the filter time constant against the reference.
module fc_tau_sar #(
  parameter logic [5:0] RESET_CODE = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       busy,
  output logic       cal_en,
  output logic       charge,
  output logic       discharge,
  output logic       sample,
  output logic       latch,
  output logic       fail
);

  logic [2:0] cycle;            // position in the period T of 8 logic cycles
  logic [2:0] cycle_next;
  logic [5:0] weight;           // bit under test, zero before the first trial
  logic [5:0] decided;
  logic       finishing;        // last bit decided on this edge

  assign cycle_next = cycle + 1'b1;
  assign finishing  = cycle_next == 3'd2 && weight == 6'b000001;

  // cmp high means tau is long, so the bit under test is dropped.
  assign decided = cmp ? code & ~weight : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= '0;
      weight    <= '0;
      code      <= RESET_CODE;
      busy      <= 1'b0;
      cal_en    <= 1'b0;
      charge    <= 1'b0;
      discharge <= 1'b0;
      sample    <= 1'b0;
      latch     <= 1'b0;
      fail      <= 1'b0;
    end else if (clear) begin
      cycle     <= '0;
      weight    <= '0;
      code      <= RESET_CODE;
      busy      <= 1'b0;
      cal_en    <= 1'b0;
      charge    <= 1'b0;
      discharge <= 1'b0;
      sample    <= 1'b0;
      latch     <= 1'b0;
      fail      <= 1'b0;
    end else if (!busy) begin
      fail <= 1'b0;
      if (start) begin
        cycle     <= 3'd0;
        weight    <= '0;
        busy      <= 1'b1;
        cal_en    <= 1'b1;
        charge    <= 1'b0;
        discharge <= 1'b0;
        sample    <= 1'b0;
        latch     <= 1'b0;
      end
    end else begin
      cycle <= cycle_next;

      // EDGE SCHEDULE
      charge    <= cycle_next >= 3'd4;
      latch     <= cycle_next == 3'd1;
      sample    <= cycle_next >= 3'd2 && !finishing;
      discharge <= cycle_next == 3'd2 && !finishing;
      cal_en    <= !finishing;
      busy      <= !finishing;
      fail      <= finishing && (decided == 6'd0 || decided == 6'd63);

      // TRIALS
      // The comparator holds its result from the latch pulse, so it is read as cycle 2 begins,
      // and the next trial is applied on the same edge while the replica is discharged.
      if (cycle_next == 3'd2) begin
        if (weight == 6'd0) begin
          code   <= 6'b100000;
          weight <= 6'b100000;
        end else if (finishing) begin
          code <= decided;
        end else begin
          code   <= decided | (weight >> 1);
          weight <= weight >> 1;
        end
      end
    end
  end

endmodule
