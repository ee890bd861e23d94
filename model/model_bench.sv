// barim model bench

`timescale 1ns / 1ps

module model_bench;

  localparam real PI = 3.14159265358979;

  integer clocks = 32768;
  integer cycles = 17;
  real amplitude = 0.125;
  real level = 0.0;
  string bits_path = "bits.txt";
  integer bits_file;
  integer count = 0;

  logic clk = 1'b0;
  real u = 0.0;
  logic dout;

  barim_model model (.clk(clk), .u(u), .dout(dout));

  // 2 MHz clock, p1 while it is high
  always #250 clk = ~clk;

  initial begin
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("bits=%s", bits_path));
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) begin
      $display("error: cannot write %s", bits_path);
      $finish;
    end
    u = level;
  end

  // record the bit at each rising edge, where the decimator takes it, then move the input
  always @(posedge clk) begin
    if (count == clocks) begin
      $fclose(bits_file);
      $display("clocks = %0d", clocks);
      $display("x1_peak = %g", model.x1_peak);
      $display("x2_peak = %g", model.x2_peak);
      $finish;
    end else begin
      $fwrite(bits_file, "%0d\n", dout);
      u = level + amplitude * $sin(2.0 * PI * cycles * count / clocks);
      count = count + 1;
    end
  end

endmodule
