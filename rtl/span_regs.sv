// Register port on clk: control bits, status, and every lane's codes. The port's
// inputs are registered first, so a write takes effect one clk edge later than
// the strobe's own edge. Each lane registers its own read data, so reg_rdata
// follows the read strobe by three edges.
module span_regs #(
  parameter int LANES     = 16,
  parameter int DLY_BITS  = 8,
  parameter int TRIM_BITS = 6
) (
  input  logic                      clk,
  input  logic                      rst_n,

  input  logic [7:0]                reg_addr,
  input  logic [15:0]               reg_wdata,
  input  logic                      reg_write,
  input  logic                      reg_read,
  output logic [15:0]               reg_rdata,

  output logic                      rate_request,
  output logic                      idle_request,
  output logic                      retrain,
  output logic [LANES-1:0]          write_trim,
  output logic [LANES-1:0]          write_full,
  output logic [LANES-1:0]          write_half,
  output logic [LANES-1:0]          write_gain,
  output logic [15:0]               write_data,

  input  logic [2:0]                state_code,
  input  logic                      half_rate,
  input  logic [LANES-1:0]          cal_fail,
  input  logic [LANES-1:0]          train_fail,
  input  logic [LANES-1:0]          valid_full,
  input  logic [LANES-1:0]          valid_half,
  output logic [2:0]                read_offset,
  input  logic [16*LANES-1:0]       lane_values,
  input  logic [LANES-1:0]          tx_en,
  input  logic [LANES-1:0]          rx_en,
  input  logic [LANES-1:0]          cal,
  input  logic [LANES-1:0]          clk_en
);

  import span_pkg::*;

  // The port's inputs come from outside with most of the word period used, and
  // the read multiplexer and write decode span all 16 lanes, so the port is
  // registered before either.
  logic [7:0]  address_q;
  logic [15:0] wdata_q;
  logic        write_q;
  logic        read_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      address_q <= '0;
      wdata_q   <= '0;
      write_q   <= 1'b0;
      read_q    <= 1'b0;
    end else begin
      address_q <= reg_addr;
      wdata_q   <= reg_wdata;
      write_q   <= reg_write;
      read_q    <= reg_read;
    end
  end

  assign write_data = wdata_q;

  // lane registers at 0x80 + 8 * lane + offset
  logic       lane_space;
  logic [3:0] lane;
  logic [2:0] offset;

  assign lane_space = address_q[7];
  assign lane       = address_q[6:3];
  assign offset     = address_q[2:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rate_request <= 1'b0;
      idle_request <= 1'b0;
      retrain      <= 1'b0;
    end else begin
      retrain <= 1'b0;
      if (write_q && address_q == AddrControl) begin
        rate_request <= wdata_q[0];
        idle_request <= wdata_q[1];
        retrain      <= wdata_q[2];
      end
    end
  end

  always_comb begin
    write_trim = '0;
    write_full = '0;
    write_half = '0;
    write_gain = '0;
    if (write_q && lane_space && int'(lane) < LANES) begin
      case (offset)
        LaneTrim: write_trim[lane] = 1'b1;
        LaneFull: write_full[lane] = 1'b1;
        LaneHalf: write_half[lane] = 1'b1;
        LaneGain: write_gain[lane] = 1'b1;
        default: ;
      endcase
    end
  end

  // Every lane register but the status is read inside its lane
  assign read_offset = offset;

  // address of the read, a word later, beside the lanes' registered read data
  logic       read_pending_q;
  logic [7:0] read_address_q;
  logic       read_lane_space;
  logic [3:0] read_lane;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_pending_q <= 1'b0;
      read_address_q <= '0;
    end else begin
      read_pending_q <= read_q;
      read_address_q <= address_q;
    end
  end

  assign read_lane_space = read_address_q[7];
  assign read_lane       = read_address_q[6:3];

  logic [15:0] read_value;

  always_comb begin
    read_value = '0;
    if (read_lane_space) begin
      if (int'(read_lane) < LANES) begin
        case (read_address_q[2:0])
          LaneStatus: read_value[5:0] = {clk_en[read_lane], cal[read_lane], rx_en[read_lane],
                                         tx_en[read_lane], train_fail[read_lane], cal_fail[read_lane]};
          default:    read_value = lane_values[16*read_lane +: 16];
        endcase
      end
    end else begin
      case (read_address_q)
        AddrControl:   read_value[1:0] = {idle_request, rate_request};
        AddrState:     read_value[3:0] = {half_rate, state_code};
        AddrCalFail:   read_value[LANES-1:0] = cal_fail;
        AddrTrainFail: read_value[LANES-1:0] = train_fail;
        AddrValidFull: read_value[LANES-1:0] = valid_full;
        AddrValidHalf: read_value[LANES-1:0] = valid_half;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else if (read_pending_q) begin
      reg_rdata <= read_value;
    end
  end

endmodule
