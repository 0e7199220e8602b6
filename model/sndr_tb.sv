`timescale 1ns/1ps

module sndr_tb;

  parameter integer SEED = 1;

  real tclk_ns = 195.3125;
  real amplitude = 0.45;
  integer signal_bin = 37;
  integer points = 65536;
  integer settle = 1024;
  string bits_path = "bits.txt";
  integer overload_clocks = 0;
  real overload_v = 1.08;
  real x1_limit = 1.0e9, x2_limit = 1.0e9;
  integer last_over = 0;

  logic clk = 1'b0;
  logic en = 1'b0;
  real u = 0.0;
  logic up, dn;
  real x1, x2;
  real x1_peak = 0.0, x2_peak = 0.0;
  integer file, clock;

  waltz_model #(.SEED(SEED)) model (
    .clk(clk), .en(en), .u(u),
    .replay(1'b0), .up_in(1'b0), .dn_in(1'b0),
    .load(1'b0), .x1_load(0.0), .x2_load(0.0),
    .up(up), .dn(dn), .x1(x1), .x2(x2)
  );

  initial begin
    void'($value$plusargs("tclk_ns=%f", tclk_ns));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("bin=%d", signal_bin));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("bits=%s", bits_path));
    void'($value$plusargs("overload_clocks=%d", overload_clocks));
    void'($value$plusargs("overload_v=%f", overload_v));
    void'($value$plusargs("x1_limit=%f", x1_limit));
    void'($value$plusargs("x2_limit=%f", x2_limit));
    file = $fopen(bits_path, "w");
    if (file == 0) $fatal(1, "sndr_tb: cannot write %s", bits_path);

    #(tclk_ns / 4.0) en = 1'b1;
    for (clock = 1; clock <= settle + points; clock = clock + 1) begin
      clk = 1'b1;
      #(tclk_ns / 2.0);
      if (clock <= overload_clocks) u = overload_v;
      else u = amplitude * $sin(6.283185307179586 * signal_bin * clock / points);
      clk = 1'b0;
      #(tclk_ns / 2.0);
      if (clock > overload_clocks && ((x1 < 0 ? -x1 : x1) > x1_limit || (x2 < 0 ? -x2 : x2) > x2_limit))
        last_over = clock;
      if (clock > settle) begin
        $fdisplay(file, "%0d", integer'(up) - integer'(dn));
        if ((x1 < 0 ? -x1 : x1) > x1_peak) x1_peak = (x1 < 0 ? -x1 : x1);
        if ((x2 < 0 ? -x2 : x2) > x2_peak) x2_peak = (x2 < 0 ? -x2 : x2);
      end
    end
    $fclose(file);
    $display("x1_peak_v = %.4f", x1_peak);
    $display("x2_peak_v = %.4f", x2_peak);
    if (overload_clocks > 0) $display("recovery_clocks = %0d", last_over > overload_clocks ? last_over - overload_clocks : 0);
    $finish;
  end

endmodule
