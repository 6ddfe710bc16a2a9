// Register map and receive job modes of span_ctrl
package span_pkg;

  // registers below the lane space
  localparam logic [7:0] AddrControl   = 8'h00;
  localparam logic [7:0] AddrState     = 8'h01;
  localparam logic [7:0] AddrCalFail   = 8'h02;
  localparam logic [7:0] AddrTrainFail = 8'h03;
  localparam logic [7:0] AddrValidFull = 8'h04;
  localparam logic [7:0] AddrValidHalf = 8'h05;

  // lane register offsets
  localparam logic [2:0] LaneTrim   = 3'd0;
  localparam logic [2:0] LaneFull   = 3'd1;
  localparam logic [2:0] LaneHalf   = 3'd2;
  localparam logic [2:0] LaneGain   = 3'd3;
  localparam logic [2:0] LaneCode   = 3'd4;
  localparam logic [2:0] LaneWake   = 3'd5;
  localparam logic [2:0] LaneStatus = 3'd7;

  // receive job modes
  localparam logic [1:0] ModeErrors = 2'd0;
  localparam logic [1:0] ModeOnes   = 2'd1;
  localparam logic [1:0] ModeWake   = 2'd2;

endpackage
