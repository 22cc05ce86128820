// Arkpeak logic: register map, sequencer states and shared constants

package arkpeak_pkg;

  // cfg bus word addresses
  localparam logic [3:0] AddrCtrl    = 4'h0;
  localparam logic [3:0] AddrTaps    = 4'h1;
  localparam logic [3:0] AddrDcc     = 4'h2;
  localparam logic [3:0] AddrTimeout = 4'h3;
  localparam logic [3:0] AddrTrain   = 4'h4;
  localparam logic [3:0] AddrStatus  = 4'h5;
  localparam logic [3:0] AddrCodes   = 4'h6;
  localparam logic [3:0] AddrBest    = 4'h7;

  // register reset values
  localparam logic [3:0]  TapsPreReset        = 4'd0;
  localparam logic [5:0]  TapsMainReset       = 6'd45;
  localparam logic [4:0]  TapsPostReset       = 5'd18;
  localparam logic [5:0]  DccCodeReset        = 6'd32;
  localparam logic [7:0]  DccSettleReset      = 8'd12;
  localparam logic [7:0]  BiasSettleReset     = 8'd32;
  localparam logic [7:0]  DccMaxStepsReset    = 8'd64;
  localparam logic [7:0]  TrainMaxStepsReset  = 8'd255;
  localparam logic [7:0]  TrainFloorReset     = 8'd158;
  localparam logic [15:0] TrainTimeoutReset   = 16'd65535;

  // every trained code set and every accepted TAPS write stays within 63 driver units
  localparam int unsigned TapUnits = 63;

  localparam logic [5:0] DccCodeMax = 6'd63;

  typedef enum logic [3:0] {
    StReset      = 4'd0,
    StBias       = 4'd1,
    StClock      = 4'd2,
    StDcc        = 4'd3,
    StTaps       = 4'd4,
    StTrain      = 4'd5,
    StReady      = 4'd6,
    StFaultClock = 4'd8,
    StFaultDcc   = 4'd9,
    StFaultTrain = 4'd10
  } seq_state_e;

  typedef enum logic [1:0] {
    FaultNone  = 2'd0,
    FaultClock = 2'd1,
    FaultDcc   = 2'd2,
    FaultTrain = 2'd3
  } fault_e;

  // data_select, where 2 and 3 both send the core word
  localparam logic [1:0] SelPrbs7  = 2'd0;
  localparam logic [1:0] SelPrbs31 = 2'd1;

endpackage
