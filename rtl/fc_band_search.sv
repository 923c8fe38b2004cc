// Binary band search and nearest-band check on the fine frequency count.
module fc_band_search #(
  parameter int          SETTLE_CYCLES = 8,       // 16 reference cycles
  parameter logic [10:0] TARGET        = 11'd512, // count at 4.0 GHz
  parameter logic [3:0]  RESET_BAND    = 4'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic        window_done,
  input  logic [10:0] count,
  output logic [3:0]  band,
  output logic        count_start,
  output logic        busy,
  output logic        checking,
  output logic        fail
);

  typedef enum logic [1:0] {
    STEP_IDLE,
    STEP_SETTLE,
    STEP_COUNT
  } step_t;

  typedef enum logic [1:0] {
    PASS_SEARCH,
    PASS_FINAL,
    PASS_NEIGHBOUR
  } pass_t;

  step_t       step;
  pass_t       pass;
  logic [3:0]  weight;          // bit under test
  logic [3:0]  settle_timer;
  logic [3:0]  final_band;
  logic [10:0] final_error;
  logic [10:0] error;
  logic        fast;            // count above target
  logic        slow;            // count below target
  logic [3:0]  kept;
  logic        finish;          // this window ends the search

  assign fast  = count > TARGET;
  assign slow  = count < TARGET;
  assign error = fast ? count - TARGET : TARGET - count;
  assign kept  = fast ? band : band & ~weight;

  // The check ends after the neighbour, or at once when the final band is on target or has no
  // neighbour across it.
  always_comb begin
    case (pass)
      PASS_SEARCH: finish = 1'b0;
      PASS_FINAL:  finish = !(fast && band != 4'd15) && !(slow && band != 4'd0);
      default:     finish = 1'b1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= STEP_IDLE;
      pass         <= PASS_SEARCH;
      weight       <= 4'b0000;
      settle_timer <= '0;
      final_band   <= RESET_BAND;
      final_error  <= '0;
      band         <= RESET_BAND;
      count_start  <= 1'b0;
      busy         <= 1'b0;
      checking     <= 1'b0;
      fail         <= 1'b0;
    end else if (clear) begin
      step         <= STEP_IDLE;
      pass         <= PASS_SEARCH;
      weight       <= 4'b0000;
      settle_timer <= '0;
      band         <= RESET_BAND;
      count_start  <= 1'b0;
      busy         <= 1'b0;
      checking     <= 1'b0;
      fail         <= 1'b0;
    end else begin
      count_start <= 1'b0;
      fail        <= 1'b0;

      case (step)
        STEP_IDLE: begin
          if (start) begin
            pass         <= PASS_SEARCH;
            weight       <= 4'b1000;
            band         <= 4'b1000;
            settle_timer <= '0;
            busy         <= 1'b1;
            checking     <= 1'b0;
            step         <= STEP_SETTLE;
          end
        end

        // The window opens once the bank has settled.
        STEP_SETTLE: begin
          settle_timer <= settle_timer + 1'b1;
          if (settle_timer == 4'(SETTLE_CYCLES - 1)) begin
            count_start <= 1'b1;
            step        <= STEP_COUNT;
          end
        end

        STEP_COUNT: begin
          if (window_done) begin
            settle_timer <= '0;
            busy         <= ~finish;
            if (finish)
              step <= STEP_IDLE;
            else
              step <= STEP_SETTLE;

            case (pass)
              // BINARY STEPS
              // Frequency falls as the band rises, so a count above target keeps the bit.
              PASS_SEARCH: begin
                if (weight == 4'b0001) begin
                  band     <= kept;
                  pass     <= PASS_FINAL;
                  checking <= 1'b1;
                end else begin
                  band   <= kept | (weight >> 1);
                  weight <= weight >> 1;
                end
              end

              // NEAREST-BAND CHECK
              PASS_FINAL: begin
                final_band  <= band;
                final_error <= error;
                fail        <= finish && (fast || slow);
                checking    <= ~finish;
                pass        <= PASS_NEIGHBOUR;
                if (fast && band != 4'd15)
                  band <= band + 1'b1;
                else if (slow && band != 4'd0)
                  band <= band - 1'b1;
              end

              default: begin
                checking <= 1'b0;
                if (error >= final_error)
                  band <= final_band;
              end
            endcase
          end
        end

        default: step <= STEP_IDLE;
      endcase
    end
  end

endmodule
