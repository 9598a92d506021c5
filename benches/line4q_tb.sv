`timescale 1ns / 1ps

module line4q_tb;

  localparam real PEAK = 200e-6;
  localparam real LINE_HZ = 50.0;
  localparam real PI = 3.14159265358979;

  // error amplifier and feedforward currents, held over the line cycle
  localparam real IY = 60e-6;
  localparam real IZ = 100e-6;
  localparam real START_NS = 20000.0;

  real ix = 0.0;
  real iout, ik;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_done, sx, sy;
  logic [5:0] trim;
  int file;

  always #500 clk = ~clk;

  // a 20 ns loop step, about a fifth of the loop's time constant
  mdiv4q_model #(.STEP_NS(20.0)) dut (
      .ix,
      .iy(IY),
      .iz(IZ),
      .iref(50e-6),
      .clk,
      .rst_n,
      .cal_en(1'b1),
      .iout,
      .ik,
      .cal_done,
      .trim,
      .sx,
      .sy
  );

  initial begin
    #4000 rst_n = 1'b1;
    #(START_NS - 4000);
    if (cal_done !== 1'b1) $fatal(1, "line4q: calibration not done at the start of the line cycle");
    $display("trim_code = %0d", trim);

    // one line period from a rising zero crossing, one sample a microsecond
    file = $fopen("line4q.txt", "w");
    for (int k = 0; k < 20000; k++) begin
      ix = PEAK * $sin(2 * PI * LINE_HZ * k * 1e-6);
      #1000 $fdisplay(file, "%.9g %.9g %.9g %.9g %.9g", k * 1e-6, ix, IY, IZ, iout);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
