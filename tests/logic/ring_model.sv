// Behavioural ring, header-gate filter and Gray counter for the logic testbenches.
module ring_model (
  input  logic [7:0] code,
  input  logic [2:0] sel_req,
  input  logic       start,
  input  logic       cnt_rst,
  output logic [4:0] g
);

  // SETTINGS
  real ratio          = 16.0;   // counts per reference cycle at code_zero
  real gain           = 0.06;   // K, counts per reference cycle per LSB
  real code_zero      = 128.0;
  real offset         = 0.0;    // relative frequency error, -0.01 is 1 % slow
  real droop          = 0.0;    // relative frequency change of a supply droop
  real noise          = 0.0;    // peak relative noise, new each reference cycle
  real start_delay_ns = 1.0;
  real filter_ns      = 3.0;    // DAC RC
  // Added to the Gray count from the counter reset on, so the loop never sees it but every
  // g bit moves by that many ring edges against the reference.
  integer count_offset = 0;

  // BANDS
  // With banded set, band b counts top[b] - slope[b] code a reference cycle, and the other
  // settings above except the offset, droop and noise are unused.
  logic banded = 1'b0;
  real  top [3];
  real  slope [3];
  // Below code kink, band 2 gains kink_slope more counts an LSB, a fast corner's steep end.
  real  kink = 0.0;
  real  kink_slope = 0.0;

  // STATE
  real         phase;
  real         gate;            // filtered code
  real         frequency;       // counts per reference cycle now
  real         noise_now;
  logic        running;
  logic [2:0]  band_sel;
  integer      base;
  integer      band_changes_running;
  real         start_time;
  logic        start_armed;
  integer      seed;

  localparam real STEP_NS = 0.5;
  localparam real REF_NS  = 20.0;

  function automatic logic [4:0] to_gray(input integer value);
    logic [4:0] b;
    b = value[4:0];
    return b ^ (b >> 1);
  endfunction

  function automatic integer band_index(input logic [2:0] selected);
    return selected[2] ? 2 : selected[1] ? 1 : 0;
  endfunction

  initial begin
    phase = 0.0;
    gate = 255.0;
    frequency = 0.0;
    noise_now = 0.0;
    running = 1'b0;
    band_sel = 3'b000;
    base = 0;
    band_changes_running = 0;
    start_armed = 1'b0;
    start_time = 0.0;
    seed = 12345;
    g = 5'b0;
  end

  // Steps sit a quarter step off the reference edges, so g never moves on an edge.
  initial begin
    #0.25;
    forever begin
      gate = gate + (real'(code) - gate) * STEP_NS / filter_ns;
      if (banded)
        frequency = (top[band_index(band_sel)] - slope[band_index(band_sel)] * gate
                     + ((band_index(band_sel) == 2 && gate < kink) ? kink_slope * (kink - gate) : 0.0))
                    * (1.0 + offset + droop + noise_now);
      else
        frequency = ratio * (1.0 + offset + droop + noise_now) - gain * (gate - code_zero);

      if (sel_req == 3'b000) begin
        running = 1'b0;
        start_armed = 1'b0;
      end else if (running && sel_req != band_sel) begin
        band_changes_running = band_changes_running + 1;
        band_sel = sel_req;
      end
      if (!running && !start_armed && start && sel_req != 3'b000) begin
        start_armed = 1'b1;
        start_time = $realtime + start_delay_ns;
        band_sel = sel_req;
      end
      if (start_armed && $realtime >= start_time) begin
        running = 1'b1;
        start_armed = 1'b0;
      end

      if (running) phase = phase + frequency * STEP_NS / REF_NS;
      if (cnt_rst) base = $rtoi($floor(phase));
      g = to_gray($rtoi($floor(phase)) - base + count_offset);
      #(STEP_NS);
    end
  end

  task automatic restart();
    phase = 0.0;
    gate = 255.0;
    running = 1'b0;
    start_armed = 1'b0;
    band_sel = 3'b000;
    base = 0;
    band_changes_running = 0;
    banded = 1'b0;
    kink = 0.0;
    kink_slope = 0.0;
    offset = 0.0;
    droop = 0.0;
    noise = 0.0;
    noise_now = 0.0;
    count_offset = 0;
  endtask

  // NOISE
  // A fixed-seed generator of its own, so every simulator draws the same values.
  task automatic new_noise();
    seed = (seed * 1103515245 + 12345) & 32'h7fff_ffff;
    noise_now = noise * (2.0 * real'(seed % 65536) / 65535.0 - 1.0);
  endtask

endmodule
