// sinc3 decimator

module decimator #(
  parameter int RATIO = 250,
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             bit_in,
  output logic [WIDTH-1:0] data,
  output logic             valid
);

  localparam int COUNT_WIDTH = $clog2(RATIO);

  // The integrators wrap modulo 2^WIDTH. The combs take the wrap out again, because an
  // all-ones input gives RATIO^3 = 15625000 at most, which fits in 24 bits.
  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2;
  logic [COUNT_WIDTH-1:0] count;
  logic last;

  assign last = (count == COUNT_WIDTH'(RATIO - 1));

  // integrators at the modulator rate
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + WIDTH'(bit_in);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // decimation count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else if (last) count <= '0;
    else count <= count + 1'b1;
  end

  // combs at the output rate
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data <= '0;
      valid <= 1'b0;
    end else begin
      valid <= last;
      if (last) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        data <= comb2 - delay3;
      end
    end
  end

endmodule
