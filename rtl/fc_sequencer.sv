// Start-up sequencer from oscillator start through band search and tau trim to the closed loop.
module fc_sequencer #(
  parameter int WAIT_CYCLES    = 128,  // 2 us, the clamp's slew from a discharged Cz at ss and -40 C
  parameter int RELEASE_CYCLES = 2     // clamp off ahead of pfd_en
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       power_down,
  input  logic       restart,
  input  logic       cal_skip,
  input  logic       band_force,
  input  logic       code_force,
  input  logic       search_busy,
  input  logic       search_checking,
  input  logic       sar_busy,
  input  logic       holdover_seen,
  output logic [2:0] state,
  output logic       clamp,
  output logic       pfd_enable,
  output logic       sequence_clear,   // band search, SAR and sticky bits back to reset
  output logic       search_start,
  output logic       sar_start,
  output logic       loop_enable,
  output logic       count_enable,
  output logic       div_rst,
  output logic       done
);

  typedef enum logic [2:0] {
    SEQ_OFF     = 3'd0,
    SEQ_WAIT    = 3'd1,
    SEQ_SEARCH  = 3'd2,
    SEQ_CHECK   = 3'd3,
    SEQ_CAL     = 3'd4,
    SEQ_RELEASE = 3'd5,
    SEQ_CLOSED  = 3'd6,
    SEQ_HOLD    = 3'd7
  } seq_state_t;

  seq_state_t current;
  seq_state_t current_next;
  logic [7:0] timer;
  logic       start_both;
  logic       rewait;           // the wait starts again from its first cycle

  assign state          = current;
  assign sequence_clear = current == SEQ_OFF || current == SEQ_WAIT;
  assign loop_enable    = current == SEQ_CLOSED;
  assign count_enable   = current == SEQ_SEARCH || current == SEQ_CHECK || current == SEQ_CLOSED;
  assign done           = current == SEQ_CLOSED || current == SEQ_HOLD;
  assign start_both     = current == SEQ_WAIT && timer == 8'(WAIT_CYCLES - 1);

  // NEXT STATE
  always_comb begin
    current_next = current;

    case (current)
      SEQ_OFF:
        current_next = SEQ_WAIT;

      SEQ_WAIT:
        if (start_both) begin
          if (!band_force)
            current_next = SEQ_SEARCH;
          else if (!(cal_skip || code_force))
            current_next = SEQ_CAL;
          else
            current_next = SEQ_RELEASE;
        end

      // The search and the SAR start together and the state follows whichever is still busy.
      SEQ_SEARCH, SEQ_CHECK, SEQ_CAL:
        if ((search_busy || search_start) && search_checking)
          current_next = SEQ_CHECK;
        else if (search_busy || search_start)
          current_next = SEQ_SEARCH;
        else if (sar_busy || sar_start)
          current_next = SEQ_CAL;
        else
          current_next = SEQ_RELEASE;

      SEQ_RELEASE:
        if (timer == 8'(RELEASE_CYCLES - 1))
          current_next = SEQ_CLOSED;

      SEQ_CLOSED:
        if (holdover_seen)
          current_next = SEQ_HOLD;

      SEQ_HOLD:
        if (!holdover_seen)
          current_next = SEQ_CLOSED;

      default:
        current_next = SEQ_OFF;
    endcase

    if (rewait)
      current_next = SEQ_WAIT;
    if (power_down)
      current_next = SEQ_OFF;
  end

  // A reference lost before the loop closes stops the logic clock in the middle of a count,
  // so the sequence starts again once it is back, with the whole wait.
  assign rewait = restart || (holdover_seen && current != SEQ_CLOSED && current != SEQ_HOLD);

  // Each output is a single flop assigned once per edge, so none of them glitches. On a restart
  // or a power-down the clamp closes one cycle after the PFD is disabled. The divider is held
  // only while the oscillator is powered down. It runs through the wait and the search, so
  // that fb keeps clocking the reference watchdog in every state that can lose the reference.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current      <= SEQ_OFF;
      timer        <= '0;
      clamp        <= 1'b1;
      pfd_enable   <= 1'b0;
      div_rst      <= 1'b1;
      search_start <= 1'b0;
      sar_start    <= 1'b0;
    end else begin
      current      <= current_next;
      timer        <= current_next == current && !rewait ? timer + 1'b1 : '0;
      div_rst      <= current_next == SEQ_OFF;
      clamp        <= current_next != SEQ_RELEASE && current_next != SEQ_CLOSED
                      && current_next != SEQ_HOLD && !pfd_enable;
      pfd_enable   <= current_next == SEQ_CLOSED || current_next == SEQ_HOLD;
      search_start <= start_both && !band_force && !restart && !power_down;
      sar_start    <= start_both && !(cal_skip || code_force) && !restart && !power_down;
    end
  end

endmodule
