`timescale 1ns/1ps

module waltz_model #(
  parameter integer SEED = 1
) (
  input  logic clk,
  input  logic en,
  input  real  u,
  input  logic replay,
  input  logic up_in,
  input  logic dn_in,
  input  logic load,
  input  real  x1_load,
  input  real  x2_load,
  output logic up,
  output logic dn,
  output real  x1,
  output real  x2
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam integer RESET_CLOCKS = 4;
  localparam integer FIRST_STROBE = 2;
  localparam integer KEYS = 27;

  // timing
  real tclk_ns = 195.3125;
  real gap_ns = 3.0;
  real vref = 0.9;

  // first integrator: capacitor ratios, amplifier, offset
  real k1 = 0.5;
  real cp1 = 0.05;
  real gain1 = 5000.0;
  real tau1_ns = 7.0;
  real slew1_v_per_ns = 0.05;
  real residual1 = 0.0;
  real offset1 = 0.0;
  real xmax1 = 1.2;

  // second integrator
  real k2 = 0.5;
  real cp2 = 0.05;
  real gain2 = 5000.0;
  real tau2_ns = 10.0;
  real slew2_v_per_ns = 0.02;
  real residual2 = 0.0;
  real xmax2 = 1.2;

  // adder and comparators, in units of the input
  real weight1 = 1.528;
  real weight2 = 1.888;
  real threshold = 0.45;
  real offset_high = 0.0;
  real offset_low = 0.0;

  // noise, rms per clock
  real temp_c = 27.0;
  real noise1 = 0.0;
  real noise2 = 0.0;
  real noise_adder = 0.0;

  // state
  real state1, state2;
  real sample_u, sample_noise1;
  integer clocks;
  integer v;
  logic [63:0] random_state;

  // seeded gaussian: xorshift64* and Box-Muller
  function automatic real uniform();
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    return ((random_state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0 + 1.0e-17;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // change reached at the end of a phase: slew at rate sr until the
  // remaining error is sr*tau, then exponential settling; the residual is
  // the slower tail that the transistor step still shows at the phase end
  function automatic real settled(input real step, input real sr, input real tau, input real th);
    real size, slewing;
    size = (step < 0.0) ? -step : step;
    if (size <= sr * tau) return step * (1.0 - $exp(-th / tau));
    slewing = size / sr - tau;
    if (slewing >= th) return (step < 0.0) ? -sr * th : sr * th;
    return (step < 0.0) ? -(size - sr * tau * $exp(-(th - slewing) / tau))
                        :  (size - sr * tau * $exp(-(th - slewing) / tau));
  endfunction

  // one integrating phase of a stage with gain k, finite amplifier gain and
  // settling; seen is the output at the end of the phase, and state what it
  // holds once the charge left on the sampling capacitor is gone and the rest
  // has settled out on the integrating capacitor
  task automatic integrate(inout real state, output real seen, input real charge,
                           input real k, input real cp, input real gain, input real sr,
                           input real tau, input real residual, input real limit);
    real target, step, reached;
    target = (state * (1.0 + (1.0 + cp) / gain) + k * charge) / (1.0 + (1.0 + k + cp) / gain);
    step = target - state;
    reached = settled(step, sr, tau, tclk_ns / 2.0 - gap_ns) * (1.0 - residual);
    seen = clip(state + reached, limit);
    state = clip(target - (step - reached) * k / (1.0 + k + cp), limit);
  endtask

  // parameter file: one "name value" per line, every key required
  task automatic read_parameters(input string path);
    integer file, count, status;
    logic [8*32-1:0] name;
    real value;
    logic [KEYS-1:0] seen;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "waltz_model: cannot open %s", path);
    seen = '0;
    count = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%s %f\n", name, value);
      if (status != 2) begin
        if ($feof(file) && status <= 0) break;
        $fatal(1, "waltz_model: unreadable line %0d in %s", count + 1, path);
      end
      count = count + 1;
      case (name)
        "tclk_ns":        begin tclk_ns = value;        seen[0] = 1; end
        "gap_ns":         begin gap_ns = value;         seen[1] = 1; end
        "vref":           begin vref = value;           seen[2] = 1; end
        "k1":             begin k1 = value;             seen[3] = 1; end
        "cp1":            begin cp1 = value;            seen[4] = 1; end
        "gain1":          begin gain1 = value;          seen[5] = 1; end
        "tau1_ns":        begin tau1_ns = value;        seen[6] = 1; end
        "slew1_v_per_ns": begin slew1_v_per_ns = value; seen[7] = 1; end
        "offset1":        begin offset1 = value;        seen[8] = 1; end
        "xmax1":          begin xmax1 = value;          seen[9] = 1; end
        "k2":             begin k2 = value;             seen[10] = 1; end
        "cp2":            begin cp2 = value;            seen[11] = 1; end
        "gain2":          begin gain2 = value;          seen[12] = 1; end
        "tau2_ns":        begin tau2_ns = value;        seen[13] = 1; end
        "slew2_v_per_ns": begin slew2_v_per_ns = value; seen[14] = 1; end
        "xmax2":          begin xmax2 = value;          seen[15] = 1; end
        "weight1":        begin weight1 = value;        seen[16] = 1; end
        "weight2":        begin weight2 = value;        seen[17] = 1; end
        "threshold":      begin threshold = value;      seen[18] = 1; end
        "offset_high":    begin offset_high = value;    seen[19] = 1; end
        "offset_low":     begin offset_low = value;     seen[20] = 1; end
        "temp_c":         begin temp_c = value;         seen[21] = 1; end
        "noise1":         begin noise1 = value;         seen[22] = 1; end
        "noise2":         begin noise2 = value;         seen[23] = 1; end
        "noise_adder":    begin noise_adder = value;    seen[24] = 1; end
        "residual1":      begin residual1 = value;      seen[25] = 1; end
        "residual2":      begin residual2 = value;      seen[26] = 1; end
        default: $fatal(1, "waltz_model: unknown parameter %0s in %s", name, path);
      endcase
    end
    $fclose(file);
    if (seen !== {KEYS{1'b1}}) $fatal(1, "waltz_model: %s lacks parameters (mask %b)", path, seen);
  endtask

  // noise transfer function from the capacitor ratios:
  // (1 - z^-1)^2 / (1 + (a1 + a2 - 2) z^-1 + (1 - a1) z^-2)
  task automatic print_ntf();
    real a1, a2, b, c, discriminant, radius;
    a1 = weight1 * k1;
    a2 = weight2 * k1 * k2;
    b = a1 + a2 - 2.0;
    c = 1.0 - a1;
    discriminant = b * b - 4.0 * c;
    if (discriminant < 0.0) radius = $sqrt(c);
    else radius = ((b < 0.0 ? -b : b) + $sqrt(discriminant)) / 2.0;
    $display("ntf_a1 = %.5f", a1);
    $display("ntf_a2 = %.5f", a2);
    $display("ntf_pole_radius = %.4f", radius);
    $display("ntf_out_of_band_gain = %.4f", 4.0 / (1.0 - b + c));
  endtask

  string parameter_file;
  integer seed;

  initial begin
    seed = SEED;
    void'($value$plusargs("seed=%d", seed));
    random_state = 64'h9E3779B97F4A7C15 ^ seed;
    if ($value$plusargs("model_params=%s", parameter_file)) read_parameters(parameter_file);
    print_ntf();
    state1 = 0.0;
    state2 = 0.0;
    x1 = 0.0;
    x2 = 0.0;
    up = 1'b0;
    dn = 1'b0;
    clocks = 0;
  end

  // phase 1: the second integrator integrates the x1 that Cs2 took at
  // the end of phase 2, and x1 settles to its held state
  always @(posedge clk or negedge en) begin
    if (!en) begin
      clocks = 0;
      state1 = 0.0;
      state2 = 0.0;
      x1 = 0.0;
      x2 = 0.0;
      up <= 1'b0;
      dn <= 1'b0;
    end else begin
      real sampled_x1;
      clocks = clocks + 1;
      if (load) begin
        state1 = x1_load;
        state2 = x2_load;
        x1 = x1_load;
        x2 = x2_load;
      end
      sampled_x1 = x1 + noise2 * gaussian();
      x1 = state1;
      if (clocks > RESET_CLOCKS)
        integrate(state2, x2, sampled_x1, k2, cp2, gain2, slew2_v_per_ns, tau2_ns, residual2, xmax2);
    end
  end

  // end of phase 1: strobe, then phase 2 of the first integrator
  always @(negedge clk) begin
    if (en) begin
      real sum;
      sample_u = u;
      sample_noise1 = noise1 * gaussian();
      sum = sample_u + weight1 * x1 + weight2 * x2 + noise_adder * gaussian();
      if (clocks < FIRST_STROBE) v = 0;
      else if (replay) v = (up_in && !dn_in) ? 1 : ((dn_in && !up_in) ? -1 : 0);
      else if (sum > threshold + offset_high) v = 1;
      else if (sum < -threshold + offset_low) v = -1;
      else v = 0;
      up <= (v == 1);
      dn <= (v == -1);

      if (clocks > RESET_CLOCKS)
        integrate(state1, x1, sample_u + offset1 + sample_noise1 - vref * v,
                  k1, cp1, gain1, slew1_v_per_ns, tau1_ns, residual1, xmax1);
    end
  end

endmodule
