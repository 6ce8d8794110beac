// Shared encodings of the reference-domain logic.
package aclk_pkg;

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    S_RESET      = 4'd0,
    S_BIAS       = 4'd1,
    S_BAND       = 4'd2,
    S_DAC        = 4'd3,
    S_GAIN       = 4'd4,
    S_ACQUIRE    = 4'd5,
    S_LOCKED     = 4'd6,
    S_HOLD       = 4'd7,
    S_STOPPED    = 4'd8,
    S_RING_STOP  = 4'd9,
    S_RING_START = 4'd10,
    S_DISCARD    = 4'd11,
    S_FAIL       = 4'd12,
    S_FEED       = 4'd13,
    S_LOST       = 4'd14
  } state_t;

  // MODES
  localparam logic [1:0] MODE_RUN  = 2'd0;
  localparam logic [1:0] MODE_HOLD = 2'd1;
  localparam logic [1:0] MODE_STOP = 2'd2;

  // REGISTER ADDRESSES
  localparam logic [3:0] ADDR_ID         = 4'h0;
  localparam logic [3:0] ADDR_CTRL       = 4'h1;
  localparam logic [3:0] ADDR_RATIO      = 4'h2;
  localparam logic [3:0] ADDR_BAND       = 4'h3;
  localparam logic [3:0] ADDR_CODE       = 4'h4;
  localparam logic [3:0] ADDR_GAIN       = 4'h5;
  localparam logic [3:0] ADDR_STATUS     = 4'h6;
  localparam logic [3:0] ADDR_STATE      = 4'h7;
  localparam logic [3:0] ADDR_FREEZE_MAX = 4'h8;

  localparam logic [7:0] VERSION = 8'h02;

  // SEARCH WINDOWS
  localparam int BAND_CYCLES = 8;       // count window of a band or DAC trial
  localparam int GAIN_CYCLES = 64;      // each of the two counts of the gain measurement
  localparam int SETTLE      = 3;       // edges from a code or start change to the first clean count

endpackage
