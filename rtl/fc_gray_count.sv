// Free-running Gray counter on one edge of the divider tap.
module fc_gray_count #(
  parameter int WIDTH   = 10,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  // The Gray word is taken from the next binary value, so both registers move on the same edge.
  assign binary_next = binary + 1'b1;

  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
          binary <= '0;
          gray   <= '0;
        end else begin
          binary <= binary_next;
          gray   <= binary_next ^ (binary_next >> 1);
        end
      end
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          binary <= '0;
          gray   <= '0;
        end else begin
          binary <= binary_next;
          gray   <= binary_next ^ (binary_next >> 1);
        end
      end
    end
  endgenerate

endmodule
