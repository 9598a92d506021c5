`timescale 1ns / 1ps

module model4q_tb;

  real iout, ik, total;
  int samples;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_done, sx, sy;
  logic [5:0] trim;

  // the transistor bench's timing: clock rising at 0.5 us, reset released at 4 us
  always #500 clk = ~clk;

  mdiv4q_model dut (
      .ix(-100e-6),
      .iy(100e-6),
      .iz(100e-6),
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

    // iout averaged from 16.5 to 17 us
    #12500;
    total = 0;
    samples = 0;
    repeat (500) begin
      #1 total += iout;
      samples++;
    end
    $display("trim_code = %0d", trim);
    $display("cal_done = %0d", cal_done);
    $display("sx = %0d", sx);
    $display("sy = %0d", sy);
    $display("iout_a = %.9g", total / samples);
    $finish(0);
  end

endmodule
