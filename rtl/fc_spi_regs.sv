// SPI slave (mode 0, 16-bit frames) and the control and status registers.
module fc_spi_regs #(
  parameter logic [3:0] RESET_BAND = 4'd8,
  parameter logic [5:0] RESET_CODE = 6'd32
) (
  input  logic        clk,
  input  logic        rst_n,            // logic-domain reset, synchronised
  input  logic        async_rst_n,
  input  logic        spi_csb,
  input  logic        spi_sclk,
  input  logic        spi_mosi,
  output logic        spi_miso,
  output logic        cal_skip,
  output logic        band_force,
  output logic        code_force,
  output logic        restart,          // one-cycle pulse
  output logic        power_down,
  output logic [3:0]  band_set,
  output logic [5:0]  code_set,
  input  logic [10:0] status,
  input  logic [3:0]  band_now,
  input  logic [5:0]  code_now,
  input  logic [10:0] count_now
);

  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_BAND_SET = 4'd1;
  localparam logic [3:0] ADDR_CODE_SET = 4'd2;
  localparam logic [3:0] ADDR_STATUS   = 4'd3;
  localparam logic [3:0] ADDR_BAND     = 4'd4;
  localparam logic [3:0] ADDR_CODE     = 4'd5;
  localparam logic [3:0] ADDR_COUNT    = 4'd6;

  logic        frame_clear;
  logic [14:0] shift_in;
  logic [3:0]  bit_count;
  logic [3:0]  out_index;
  logic [15:0] frame;
  logic        request;
  logic        request_seen;
  logic        acknowledge;
  logic        acknowledge_sclk;
  logic [15:0] read_word;
  logic        frame_read;
  logic [3:0]  frame_address;
  logic [10:0] frame_data;
  logic [10:0] read_data;

  // SCLK DOMAIN
  // Written out in full, this clear is unknown while rst_n is and rises when rst_n falls, so
  // simulation sees the edge even with csb already high.
  assign frame_clear = ~async_rst_n | (spi_csb & async_rst_n);

  always_ff @(posedge spi_sclk or posedge frame_clear) begin
    if (frame_clear) begin
      shift_in  <= '0;
      bit_count <= '0;
    end else begin
      shift_in  <= {shift_in[13:0], spi_mosi};
      bit_count <= bit_count + 1'b1;
    end
  end

  fc_sync2 u_acknowledge (.clk(spi_sclk), .rst_n(async_rst_n), .d(acknowledge), .q(acknowledge_sclk));

  // A frame is taken only once the logic has acknowledged the one before, so the frame
  // register never moves while the logic clock may be reading it.
  always_ff @(posedge spi_sclk or negedge async_rst_n) begin
    if (!async_rst_n) begin
      frame   <= '0;
      request <= 1'b0;
    end else if (!spi_csb && bit_count == 4'd15 && acknowledge_sclk == request) begin
      frame   <= {shift_in, spi_mosi};
      request <= ~request;
    end
  end

  always_ff @(negedge spi_sclk or posedge frame_clear) begin
    if (frame_clear)
      out_index <= '0;
    else
      out_index <= out_index + 1'b1;
  end

  // read_word changes only after a frame ends, so it is steady while the next one is shifted.
  assign spi_miso = read_word[4'd15 - out_index];

  // LOGIC DOMAIN
  fc_sync2 u_request (.clk(clk), .rst_n(rst_n), .d(request), .q(request_seen));

  assign frame_read    = frame[15];
  assign frame_address = frame[14:11];
  assign frame_data    = frame[10:0];

  always_comb begin
    case (frame_address)
      ADDR_CTRL:     read_data = {6'd0, power_down, 1'b0, code_force, band_force, cal_skip};
      ADDR_BAND_SET: read_data = {7'd0, band_set};
      ADDR_CODE_SET: read_data = {5'd0, code_set};
      ADDR_STATUS:   read_data = status;
      ADDR_BAND:     read_data = {7'd0, band_now};
      ADDR_CODE:     read_data = {5'd0, code_now};
      ADDR_COUNT:    read_data = count_now;
      default:       read_data = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acknowledge <= 1'b0;
      read_word   <= '0;
      cal_skip    <= 1'b0;
      band_force  <= 1'b0;
      code_force  <= 1'b0;
      restart     <= 1'b0;
      power_down  <= 1'b0;
      band_set    <= RESET_BAND;
      code_set    <= RESET_CODE;
    end else begin
      restart <= 1'b0;

      if (request_seen != acknowledge) begin
        acknowledge <= request_seen;
        if (frame_read) begin
          read_word <= {frame_address, 1'b0, read_data};
        end else begin
          case (frame_address)
            ADDR_CTRL: begin
              cal_skip   <= frame_data[0];
              band_force <= frame_data[1];
              code_force <= frame_data[2];
              restart    <= frame_data[3];
              power_down <= frame_data[4];
            end
            ADDR_BAND_SET: band_set <= frame_data[3:0];
            ADDR_CODE_SET: code_set <= frame_data[5:0];
            default: ;
          endcase
        end
      end
    end
  end

endmodule
