`timescale 1ns / 1ps

module mdiv4q_model_static_tb;

  real ix, iy;
  real iout, ik;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_done, sx, sy;
  logic [5:0] trim;

  always #500 clk = ~clk;

  mdiv4q_model #(.STEP_NS(10.0)) dut (
      .ix,
      .iy,
      .iz(60e-6),
      .iref(50e-6),
      .clk,
      .rst_n,
      .cal_en(1'b0),
      .iout,
      .ik,
      .cal_done,
      .trim,
      .sx,
      .sy
  );

  // calibration off: the mid code from reset on, the inputs on the pins
  initial begin
    if (!$value$plusargs("ix=%f", ix) || !$value$plusargs("iy=%f", iy)) $fatal(1, "give +ix= and +iy=");
    #2000 rst_n = 1'b1;
    #18000;
    $display("cal_done = %0d", cal_done);
    $display("sx = %0d", sx);
    $display("sy = %0d", sy);
    $display("iout_a = %.9g", iout);
    $finish(0);
  end

endmodule
