// Register port in the reference clock domain.
module regs
  import aclk_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] ratio,
  output logic       ratio_write,
  output logic [1:0] mode,
  output logic       warm_request,
  input  logic       warm_taken,
  output logic [1:0] band_preset,
  output logic [7:0] code_preset,
  output logic [7:0] gain,
  input  logic       gain_write,       // K measured by the search
  input  logic [7:0] gain_value,
  output logic [7:0] freeze_max,
  input  logic       lock,
  input  logic       lol_event,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic       droop_event,
  input  logic       range_event,
  input  state_t     state,
  input  logic       narrow,
  input  logic       freeze,
  input  logic       disarmed,
  input  logic       saved_kept,
  input  logic [1:0] band,
  input  logic [7:0] code
);

  logic lol_flag;
  logic droop_flag;
  logic lor_flag;
  logic range_flag;
  logic bad_ratio;
  logic clear_flags;
  logic ratio_valid;
  logic shared_clk;

  assign ratio_valid = (reg_wdata >= 8'd8) && (reg_wdata <= 8'd16);
  assign ratio_write = reg_we && (reg_addr == ADDR_RATIO) && ratio_valid && (reg_wdata[4:0] != ratio);
  assign clear_flags = reg_we && (reg_addr == ADDR_CTRL) && reg_wdata[3];

  // WRITES
  logic write_active;

  assign write_active = reg_we || gain_write || warm_taken;

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio        <= 5'd16;
      mode         <= MODE_RUN;
      warm_request <= 1'b0;
      band_preset  <= 2'd0;
      code_preset  <= 8'd128;
      gain         <= 8'd64;
      freeze_max   <= 8'd255;
    end else begin
      if (warm_taken) warm_request <= 1'b0;
      if (gain_write) gain <= gain_value;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            if (reg_wdata[1:0] != 2'd3) mode <= reg_wdata[1:0];
            if (reg_wdata[2]) warm_request <= 1'b1;
          end
          ADDR_RATIO:      if (ratio_valid) ratio <= reg_wdata[4:0];
          ADDR_BAND:       if (reg_wdata <= 8'd2) band_preset <= reg_wdata[1:0];
          ADDR_CODE:       code_preset <= reg_wdata;
          ADDR_GAIN:       if (!gain_write) gain <= reg_wdata;
          ADDR_FREEZE_MAX: freeze_max <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // STICKY FLAGS
  // An event on the same edge as a clear wins, so no event is lost. The flags need the clock only
  // when one of them changes.
  logic [4:0] flags, flags_new;
  logic       flags_change;

  assign flags     = {lor_flag, range_flag, lol_flag, droop_flag, bad_ratio};
  assign flags_new = {lor         || (lor_flag   && !clear_flags),
                      range_event || (range_flag && !clear_flags),
                      lol_event   || (lol_flag   && !clear_flags),
                      droop_event || (droop_flag && !clear_flags),
                      (reg_we && (reg_addr == ADDR_RATIO) && !ratio_valid) || (bad_ratio && !clear_flags)};
  assign flags_change = flags_new != flags;

  always_ff @(posedge shared_clk or negedge rst_n) begin
    if (!rst_n) begin
      lol_flag   <= 1'b0;
      droop_flag <= 1'b0;
      bad_ratio  <= 1'b0;
      lor_flag   <= 1'b0;
      range_flag <= 1'b0;
    end else begin
      {lor_flag, range_flag, lol_flag, droop_flag, bad_ratio} <= flags_new;
    end
  end

  // READS
  // The read data need the clock only when the value read changes.
  logic [7:0] read_value;
  logic       read_change;

  always_comb begin
    case (reg_addr)
      ADDR_ID:         read_value = VERSION;
      ADDR_CTRL:       read_value = {5'b0, warm_request, mode};
      ADDR_RATIO:      read_value = {3'b0, ratio};
      ADDR_BAND:       read_value = {6'b0, band};
      ADDR_CODE:       read_value = code;
      ADDR_GAIN:       read_value = gain;
      ADDR_STATUS:     read_value = {1'b0, range_flag, bad_ratio, droop_flag, cal_fail, lor_flag, lol_flag, lock};
      ADDR_STATE:      read_value = {saved_kept, disarmed, freeze, narrow, state};
      ADDR_FREEZE_MAX: read_value = freeze_max;
      default:         read_value = 8'h00;
    endcase
  end

  assign read_change = read_value != reg_rdata;

  always_ff @(posedge shared_clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_value;

  // SHARED CLOCK GATE
  // The registers that sit idle in lock share one gate, open whenever any group of them can
  // change. Each group holds its value on an edge that is not its own.
  clock_gate u_shared_gate (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (write_active
                || flags_change
                || read_change),
    .gated_clk (shared_clk)
  );

endmodule
