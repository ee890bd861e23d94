// barim real-number model

`timescale 1ns / 1ps

module barim_model (
  input  logic clk,
  input  real  u,
  output logic dout
);

  // loop coefficients, from the capacitor ratios
  real k1 = 0.2;
  real a2 = 0.5;
  real b2 = 0.1;
  real reference = 0.5;

  // block figures, replaced by the fitted ones through plusargs
  real gain1 = 1.0e3;
  real delay1 = 0.0;
  real tau1 = 10.0e-9;
  real knee1 = 0.05;
  real power1 = 1.0;
  real gain2 = 1.0e3;
  real delay2 = 0.0;
  real tau2 = 10.0e-9;
  real knee2 = 0.05;
  real power2 = 1.0;
  real window = 240.0e-9;
  real noise = 0.0;
  real osr = 250.0;
  real offset = 0.0;
  real hysteresis = 0.0;
  integer seed = 1;

  // loop state
  real x1 = 0.0;
  real x2 = 0.0;
  real level = 0.0;
  real sample = 0.0;
  real sigma = 0.0;
  real x1_peak = 0.0;
  real x2_peak = 0.0;
  logic decision = 1'b0;

  // read the fitted figures
  initial begin
    void'($value$plusargs("k1=%f", k1));
    void'($value$plusargs("a2=%f", a2));
    void'($value$plusargs("b2=%f", b2));
    void'($value$plusargs("reference=%f", reference));
    void'($value$plusargs("gain1=%f", gain1));
    void'($value$plusargs("delay1=%f", delay1));
    void'($value$plusargs("tau1=%f", tau1));
    void'($value$plusargs("knee1=%f", knee1));
    void'($value$plusargs("power1=%f", power1));
    void'($value$plusargs("gain2=%f", gain2));
    void'($value$plusargs("delay2=%f", delay2));
    void'($value$plusargs("tau2=%f", tau2));
    void'($value$plusargs("knee2=%f", knee2));
    void'($value$plusargs("power2=%f", power2));
    void'($value$plusargs("window=%f", window));
    void'($value$plusargs("noise=%f", noise));
    void'($value$plusargs("osr=%f", osr));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("hysteresis=%f", hysteresis));
    void'($value$plusargs("seed=%d", seed));
    sigma = noise * $sqrt(osr);
    level = -reference;
    dout = 1'b0;
  end

  // Finite gain A turns x + drive into ((1 + 1/A) x + drive) / (1 + (1 + k)/A), where k is
  // the sum of the input capacitances over the integrating one.
  function automatic real charged(input real x, input real drive, input real k, input real gain);
    return ((1.0 + 1.0 / gain) * x + drive) / (1.0 + (1.0 + k) / gain);
  endfunction

  // Above the knee the class-C inverter's current, and so the rate of the output, grows as
  // the error to the power p: de/dt = -(knee / tau) (e / knee)^p. Below it the output settles
  // linearly with tau. Returns the output at the end of a phase of the given length, which is
  // the integration phase less the dead time of its edge, switches and kick.
  function automatic real settled(input real start, input real final_value, input real tau,
                                  input real knee, input real power, input real span);
    real error, size, ratio, slewing, left;
    error = final_value - start;
    size = (error < 0.0) ? -error : error;
    if (size <= knee || power == 1.0) begin
      left = size * $exp(-span / tau);
    end else begin
      ratio = size / knee;
      slewing = tau * (1.0 - ratio ** (1.0 - power)) / (power - 1.0);
      if (slewing >= span)
        left = knee * (ratio ** (1.0 - power) + (power - 1.0) * span / tau) ** (1.0 / (1.0 - power));
      else
        left = knee * $exp(-(span - slewing) / tau);
    end
    return (error < 0.0) ? final_value + left : final_value - left;
  endfunction

  // decide at the end of p1, then integrate the input in int1 on p2
  always @(negedge clk) begin
    if (decision)
      decision = (x2 >= offset - hysteresis / 2.0);
    else
      decision = (x2 > offset + hysteresis / 2.0);
    dout <= decision;
    level = decision ? reference : -reference;
    sample = u + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    x1 = settled(x1, charged(x1, k1 * (sample - level), k1, gain1), tau1, knee1, power1, window - delay1);
    if (x1 > x1_peak) x1_peak = x1;
    if (-x1 > x1_peak) x1_peak = -x1;
  end

  // integrate x1 and the bit's charge from Cd2 in int2 on p1
  always @(posedge clk) begin
    x2 = settled(x2, charged(x2, a2 * x1 - b2 * level, a2 + b2, gain2), tau2, knee2, power2, window - delay2);
    if (x2 > x2_peak) x2_peak = x2;
    if (-x2 > x2_peak) x2_peak = -x2;
  end

endmodule
