`timescale 1ns/1ps

module replay_tb;

  real tclk_ns = 195.3125;
  real input_v = 0.45;
  integer clocks = 64;
  integer start = 16;
  string replay_path = "";
  string out_path = "model_x1.txt";
  string waves_path = "";

  logic clk = 1'b0;
  logic en = 1'b0;
  logic replay = 1'b0;
  logic up_in = 1'b0, dn_in = 1'b0;
  logic load = 1'b0;
  real x1_load = 0.0, x2_load = 0.0;
  real u;
  logic up, dn;
  real x1, x2;

  integer decision [1:1024];
  real x1_run [1:1024];
  real x2_run [1:1024];
  integer file, out, waves, clock, status, number, level;
  real first, second;

  waltz_model model (
    .clk(clk), .en(en), .u(u),
    .replay(replay), .up_in(up_in), .dn_in(dn_in),
    .load(load), .x1_load(x1_load), .x2_load(x2_load),
    .up(up), .dn(dn), .x1(x1), .x2(x2)
  );

  // replay file: clock, its decision, x1 and x2 just before its rising edge
  task automatic read_replay();
    file = $fopen(replay_path, "r");
    if (file == 0) $fatal(1, "replay_tb: cannot open %s", replay_path);
    for (clock = 1; clock <= clocks; clock = clock + 1) begin
      status = $fscanf(file, "%d %d %f %f\n", number, level, first, second);
      if (status != 4 || number != clock) $fatal(1, "replay_tb: bad line for clock %0d in %s", clock, replay_path);
      decision[clock] = level;
      x1_run[clock] = first;
      x2_run[clock] = second;
    end
    $fclose(file);
  endtask

  initial begin
    void'($value$plusargs("tclk_ns=%f", tclk_ns));
    void'($value$plusargs("input_v=%f", input_v));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("start=%d", start));
    void'($value$plusargs("out=%s", out_path));
    u = input_v;
    if ($value$plusargs("replay=%s", replay_path)) begin
      replay = 1'b1;
      read_replay();
    end
    if ($value$plusargs("waves=%s", waves_path)) begin
      waves = $fopen(waves_path, "w");
      $fdisplay(waves, "time clk en up dn x1 x2");
    end
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "replay_tb: cannot write %s", out_path);

    #(tclk_ns / 4.0) en = 1'b1;
    #(tclk_ns / 4.0);
    for (clock = 1; clock <= clocks + 1; clock = clock + 1) begin
      if (replay && clock == start) begin
        load = 1'b1;
        x1_load = x1_run[start];
        x2_load = x2_run[start];
      end
      clk = 1'b1;
      #1 load = 1'b0;
      if (replay && clock <= clocks) begin
        up_in = (decision[clock] == 1);
        dn_in = (decision[clock] == -1);
      end
      #(tclk_ns / 2.0 - 1.0) clk = 1'b0;
      #(tclk_ns / 2.0 - 1.0);
      if (clock >= start && clock <= clocks) $fdisplay(out, "%0d %.9e %.9e", clock + 1, x1, x2);
      #1;
    end
    $fclose(out);
    if (waves_path != "") $fclose(waves);
    $finish;
  end

  // waveform of a free run, in the transistor run's columns, for tests of the pairing
  always #0.5 if (waves_path != "")
    $fdisplay(waves, "%.6e %0d %0d %0d %0d %.9e %.9e", $realtime * 1e-9, clk ? 1 : 0, en ? 1 : 0,
              up ? 1 : 0, dn ? 1 : 0, x1, x2);

endmodule
