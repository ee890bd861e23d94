// decimator testbench on the modulator model

`timescale 1ns / 1ps

module decimator_bench;

  localparam int RATIO = 250;
  localparam int WIDTH = 24;
  localparam int TAPS = 3 * RATIO - 2;
  localparam real AMPLITUDE = 0.2506;      // -6 dBFS against 0.5 V peak differential
  localparam int PERIOD_CLOCKS = 2000;     // 1 kHz
  localparam int SINE_CLOCKS = 6000;
  localparam int LEVEL_CLOCKS = 1000;
  localparam int SHOWN = 10;

  // The word flagged by valid at a rising edge ends with the bit taken four edges before:
  // one edge in each of the three integrators and one in the output register.
  localparam int LATENCY = 4;

  integer words_expected;
  integer clocks;
  integer seed;
  integer edges;
  integer words;
  integer failures;
  longint kernel [TAPS];
  longint box [2 * RATIO - 1];
  longint total;
  logic bits [];

  logic clk;
  logic rst_n;
  real u = 0.0;
  logic dout;
  logic [WIDTH-1:0] data;
  logic valid;

  barim_model model (.clk(clk), .u(u), .dout(dout));

  decimator #(.RATIO(RATIO), .WIDTH(WIDTH)) dut (
    .clk(clk),
    .rst_n(rst_n),
    .bit_in(dout),
    .data(data),
    .valid(valid)
  );

  // 2 MHz clock
  initial begin
    clk = 1'b0;
    forever #250 clk = ~clk;
  end

  // Drive a sine for 24 words, then DC levels for four words each. The last level, 0.6 V,
  // is over full scale and holds on to the end; it saturates the modulator into all ones,
  // so the last words reach the largest output, RATIO^3.
  function automatic real stimulus(input integer index);
    if (index < SINE_CLOCKS)
      return AMPLITUDE * $sin(2.0 * 3.14159265358979 * index / PERIOD_CLOCKS);
    case ((index - SINE_CLOCKS) / LEVEL_CLOCKS)
      0: return 0.4;
      1: return -0.4;
      2: return 0.0;
      default: return 0.6;
    endcase
  endfunction

  // sinc3 reference: the last TAPS bits against the kernel, bits before reset taken as 0
  function automatic longint reference(input integer newest);
    longint sum;
    sum = 0;
    for (int m = 0; m < TAPS; m++)
      if (newest - m >= 0 && bits[newest - m]) sum += kernel[m];
    return sum;
  endfunction

  initial begin
    words_expected = 40;
    void'($value$plusargs("words=%d", words_expected));
    clocks = words_expected * RATIO + RATIO / 2;
    bits = new[clocks];
    seed = 11;
    edges = 0;
    words = 0;
    failures = 0;

    // build the kernel as three boxcars of RATIO ones convolved
    for (int m = 0; m < 2 * RATIO - 1; m++) begin
      box[m] = 0;
      for (int i = 0; i < RATIO; i++)
        if (m - i >= 0 && m - i < RATIO) box[m] += 1;
    end
    total = 0;
    for (int m = 0; m < TAPS; m++) begin
      kernel[m] = 0;
      for (int i = 0; i < RATIO; i++)
        if (m - i >= 0 && m - i < 2 * RATIO - 1) kernel[m] += box[m - i];
      total += kernel[m];
    end
    if (total != longint'(RATIO) ** 3) begin
      $display("error: the kernel sums to %0d, not %0d", total, longint'(RATIO) ** 3);
      failures += 1;
    end

    // release reset between edges
    rst_n = 1'b0;
    #1100 rst_n = 1'b1;

    // No word is skipped: the cleared integrators and combs act as zeros before reset,
    // which is what the reference assumes, so the first two words are exact as well.
    while (edges < clocks) begin
      @(posedge clk);
      if (valid !== 1'b0) begin
        if (valid !== 1'b1 || edges < LATENCY) begin
          failures += 1;
          if (failures <= SHOWN)
            $display("word %0d at clock %0d: valid %b, data %0d", words, edges, valid, data);
        end else if (data !== WIDTH'(reference(edges - LATENCY))) begin
          failures += 1;
          if (failures <= SHOWN)
            $display("word %0d at clock %0d: data %0d, reference %0d", words, edges, data,
                     reference(edges - LATENCY));
        end
        words += 1;
      end

      // record the bit, then move the input with 1 mV rms of dither against idle tones
      bits[edges] = dout;
      u = stimulus(edges) + $dist_normal(seed, 0, 1000) * 1.0e-6;
      edges += 1;
    end

    if (words != words_expected) begin
      $display("error: %0d words came in %0d clocks, %0d expected", words, clocks, words_expected);
      failures += (words > words_expected) ? words - words_expected : words_expected - words;
    end
    $display("clocks = %0d", clocks);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("finished");
    $finish;
  end

endmodule
