// Logic of the adaptive clock with a small register host, for d_cosim in ngspice.
module aclk_cosim
  import aclk_pkg::*;
#(
  parameter int RATIO       = 16,
  parameter int BAND        = 2,
  parameter int CODE        = 128,
  parameter int GAIN        = 50,
  parameter int FREEZE_MAX  = 255,
  parameter int BIAS_CYCLES = 32
) (
  input  logic [6:0]  in_vec,     // ref_clk rst_n g4 g3 g2 g1 g0
  output logic [13:0] out_vec     // code7..code0 sel2 sel1 sel0 start cnt_rst lock
);

  logic       ref_clk, rst_n;
  logic [4:0] g;
  logic [7:0] code;
  logic [2:0] sel_req;
  logic       start, cnt_rst, lock;

  assign {ref_clk, rst_n, g} = in_vec;
  assign out_vec = {code, sel_req, start, cnt_rst, lock};

  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;

  aclk_logic #(.BIAS_CYCLES(BIAS_CYCLES)) u_logic (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .g         (g),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .code      (code),
    .sel_req   (sel_req),
    .start     (start),
    .cnt_rst   (cnt_rst),
    .lock      (lock)
  );

  // HOST
  // Waits until ID reads the version, because the logic holds its registers in reset for
  // two edges after rst_n rises and drops any write made then. It then writes the presets,
  // reads each one back and writes the warm start. BAND and CODE read the band and code in
  // use, so they are read back once the warm start has loaded them and before the loop
  // moves the code.
  typedef enum logic [3:0] {
    H_WAIT_ID, H_WRITE, H_READ_ADDRESS, H_READ_WAIT, H_READ_CHECK, H_WARM, H_POLL_WAIT, H_POLL,
    H_BAND_WAIT, H_BAND_CHECK, H_CODE_CHECK, H_CTRL_WAIT, H_CTRL_CHECK, H_DONE
  } host_t;

  localparam int WRITES = 5;
  localparam int READS  = 3;               // RATIO, GAIN and FREEZE_MAX read back as written

  host_t      host;
  logic [2:0] host_index;
  logic       host_failed;
  logic       check_due;                   // a read-back is compared on this edge
  logic [7:0] check_expected;
  logic [7:0] check_mask;
  string      check_name;

  function automatic logic [3:0] write_address(input logic [2:0] index);
    case (index)
      3'd0:    return ADDR_RATIO;
      3'd1:    return ADDR_GAIN;
      3'd2:    return ADDR_FREEZE_MAX;
      3'd3:    return ADDR_BAND;
      default: return ADDR_CODE;
    endcase
  endfunction

  function automatic logic [7:0] write_value(input logic [2:0] index);
    case (index)
      3'd0:    return 8'(RATIO);
      3'd1:    return 8'(GAIN);
      3'd2:    return 8'(FREEZE_MAX);
      3'd3:    return 8'(BAND);
      default: return 8'(CODE);
    endcase
  endfunction

  assign check_due = (host == H_READ_CHECK) || (host == H_BAND_CHECK) || (host == H_CODE_CHECK)
                  || (host == H_CTRL_CHECK);

  always_comb begin
    check_mask = 8'hff;
    case (host)
      H_BAND_CHECK: begin check_expected = 8'(BAND); check_name = "BAND"; end
      H_CODE_CHECK: begin check_expected = 8'(CODE); check_name = "CODE"; end
      H_CTRL_CHECK: begin check_expected = 8'h00; check_mask = 8'h03; check_name = "CTRL"; end   // mode field
      default: begin
        check_expected = write_value(host_index);
        case (host_index)
          3'd0:    check_name = "RATIO";
          3'd1:    check_name = "GAIN";
          default: check_name = "FREEZE_MAX";
        endcase
      end
    endcase
  end

  // Read data lags the address by one edge, so a check comes two edges after its address.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      host        <= H_WAIT_ID;
      host_index  <= '0;
      host_failed <= 1'b0;
      reg_we      <= 1'b0;
      reg_addr    <= ADDR_ID;
      reg_wdata   <= '0;
    end else begin
      reg_we <= 1'b0;
      if (check_due && ((reg_rdata ^ check_expected) & check_mask) != 8'h00) host_failed <= 1'b1;
      case (host)
        H_WAIT_ID: if (reg_rdata == VERSION) host <= H_WRITE;

        // PRESETS
        H_WRITE: begin
          reg_we    <= 1'b1;
          reg_addr  <= write_address(host_index);
          reg_wdata <= write_value(host_index);
          if (host_index == 3'(WRITES - 1)) begin host_index <= '0; host <= H_READ_ADDRESS; end
          else host_index <= host_index + 3'd1;
        end

        H_READ_ADDRESS: begin reg_addr <= write_address(host_index); host <= H_READ_WAIT; end
        H_READ_WAIT:    host <= H_READ_CHECK;
        H_READ_CHECK: begin
          if (host_index == 3'(READS - 1)) host <= H_WARM;
          else begin host_index <= host_index + 3'd1; host <= H_READ_ADDRESS; end
        end

        // WARM START
        // RING_START lasts one cycle and comes two edges after the warm start is taken at
        // the earliest, so STATE is polled from the edge after the write.
        H_WARM: begin
          reg_we    <= 1'b1;
          reg_addr  <= ADDR_CTRL;
          reg_wdata <= 8'h04;
          host      <= H_POLL_WAIT;
        end

        H_POLL_WAIT: begin reg_addr <= ADDR_STATE; host <= H_POLL; end

        H_POLL: begin
          if (reg_rdata[3:0] == S_RING_START) begin
            reg_addr <= ADDR_BAND;
            host     <= H_BAND_WAIT;
          end
        end

        H_BAND_WAIT:  begin reg_addr <= ADDR_CODE; host <= H_BAND_CHECK; end
        H_BAND_CHECK: begin reg_addr <= ADDR_CTRL; host <= H_CODE_CHECK; end
        H_CODE_CHECK: host <= H_CTRL_WAIT;
        H_CTRL_WAIT:  host <= H_CTRL_CHECK;
        H_CTRL_CHECK: begin reg_addr <= ADDR_STATUS; host <= H_DONE; end

        default: reg_addr <= ADDR_STATUS;
      endcase
    end
  end

  // TRACE
  // One line per rising edge of ref_clk. Lines before the warm start are held until
  // its edge is known, because their cycle numbers count back from it. The file is
  // written from C++, because the library that vlnggen links frees the Verilated
  // context after setup, and $fopen keeps its handles there.
`systemc_implementation
#include <cstdio>
static void aclk_cosim_trace_put(const std::string& text) {
    static std::FILE* file = std::fopen("logic_trace.txt", "w");
    if (file) {
        std::fputs(text.c_str(), file);
        std::fflush(file);
    }
}
`verilog

  localparam int HELD_MAX = 16384;

  int          edge_count;
  int          warm_edge;
  logic        warm_seen;
  logic        held_written;
  int          held_count;
  logic [4:0]  count_used;
  logic [3:0]  held_state [HELD_MAX];
  logic        held_lock [HELD_MAX];
  logic        held_gear [HELD_MAX];
  logic        held_freeze [HELD_MAX];
  logic [7:0]  held_e [HELD_MAX];
  logic [4:0]  held_count_used [HELD_MAX];
  logic [7:0]  held_code [HELD_MAX];
  logic [23:0] held_integrator [HELD_MAX];

  function automatic string state_name(input logic [3:0] value);
    case (value)
      S_RESET:      return "RESET";
      S_BIAS:       return "BIAS";
      S_BAND:       return "BAND";
      S_DAC:        return "DAC";
      S_GAIN:       return "GAIN";
      S_ACQUIRE:    return "ACQUIRE";
      S_LOCKED:     return "LOCKED";
      S_HOLD:       return "HOLD";
      S_STOPPED:    return "STOPPED";
      S_RING_STOP:  return "RING_STOP";
      S_RING_START: return "RING_START";
      S_DISCARD:    return "DISCARD";
      S_FAIL:       return "FAIL";
      S_FEED:       return "FEED";
      S_LOST:       return "LOST";
      default:      return "UNKNOWN";
    endcase
  endfunction

  function automatic string trace_line(input int edge_number, input int cycle, input logic [3:0] state_value,
                                       input logic lock_value, input logic gear_value, input logic freeze_value,
                                       input logic [7:0] e_value, input logic [4:0] count_value,
                                       input logic [7:0] code_value, input logic [23:0] integrator_value);
    return $sformatf("%0d %0d %s %0d %0d %0d %0d %0d %0d %0.5f\n", edge_number, cycle, state_name(state_value),
                     lock_value, gear_value, freeze_value, $signed(e_value), count_value, code_value,
                     real'(integrator_value) / 65536.0);
  endfunction

  initial begin : trace_header
    string text;
    edge_count   = 0;
    warm_edge    = 0;
    warm_seen    = 1'b0;
    held_written = 1'b0;
    held_count   = 0;
    count_used   = '0;
    text = "edge cycle state lock gear freeze e count code integrator\n";
    $c("aclk_cosim_trace_put(", text, ");");
  end

  always @(posedge ref_clk) begin
    edge_count <= edge_count + 1;
    count_used <= u_logic.count;
    // Cycle 0 is the edge before the sequencer takes the warm start, which is the edge
    // that wrote CTRL unless the write came during BIAS.
    if (!warm_seen && u_logic.warm_taken) begin
      warm_seen <= 1'b1;
      warm_edge <= edge_count;
    end
  end

  // HOST LINES
  always @(posedge ref_clk) begin : host_lines
    string text;
    if (check_due && ((reg_rdata ^ check_expected) & check_mask) != 8'h00) begin
      text = $sformatf("host: mismatch %s wrote 0x%02x read 0x%02x\n", check_name, check_expected & check_mask,
                       reg_rdata & check_mask);
      $c("aclk_cosim_trace_put(", text, ");");
    end
    if (host == H_CTRL_CHECK && !host_failed && ((reg_rdata ^ check_expected) & check_mask) == 8'h00) begin
      text = "host: ok\n";
      $c("aclk_cosim_trace_put(", text, ");");
    end
  end

  // Sampled at the falling edge, so each line shows what its rising edge stored.
  always @(negedge ref_clk) begin : trace_writer
    string text;
    if (edge_count > 0) begin
      if (!warm_seen) begin
        if (held_count < HELD_MAX) begin
          held_state[held_count]      <= u_logic.state;
          held_lock[held_count]       <= lock;
          held_gear[held_count]       <= u_logic.narrow;
          held_freeze[held_count]     <= u_logic.freeze;
          held_e[held_count]          <= u_logic.u_pi.e;
          held_count_used[held_count] <= count_used;
          held_code[held_count]       <= code;
          held_integrator[held_count] <= u_logic.u_pi.integrator;
        end
        held_count <= held_count + 1;
      end else begin
        text = "";
        if (!held_written) begin
          if (held_count > HELD_MAX)
            text = $sformatf("trace_error: %0d edges before the warm start, more than %0d can be held\n",
                             held_count, HELD_MAX);
          else
            for (int i = 0; i < held_count; i++)
              text = {text, trace_line(i + 1, i + 1 - warm_edge, held_state[i], held_lock[i], held_gear[i],
                                       held_freeze[i], held_e[i], held_count_used[i], held_code[i],
                                       held_integrator[i])};
          held_written <= 1'b1;
        end
        text = {text, trace_line(edge_count, edge_count - warm_edge, u_logic.state, lock, u_logic.narrow,
                                 u_logic.freeze, u_logic.u_pi.e, count_used, code, u_logic.u_pi.integrator)};
        $c("aclk_cosim_trace_put(", text, ");");
      end
    end
  end

endmodule
