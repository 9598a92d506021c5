`timescale 1ns / 1ps

// the analog model at a held code on the pins, at each point of points.txt (iin1 iin2 iin3 in A)
module model_points_tb;

  real iin1 = 100e-6, iin2 = 100e-6, iin3 = 100e-6;
  real iout, ik;
  logic cmp;
  logic [5:0] code;
  int file, count, points;
  real in1, in2, in3, ideal;

  mdiv_analog_model #(
      .PARAMS ("mdiv.params"),
      .STEP_NS(10.0)
  ) dut (
      .iin1,
      .iin2,
      .iin3,
      .iref(50e-6),
      .clk(1'b0),
      .cal(1'b0),
      .cen(1'b1),
      .trim(code),
      .cmp,
      .iout,
      .ik
  );

  initial begin
    if (!$value$plusargs("code=%d", code)) $fatal(1, "model_points_tb: no +code=");
    file = $fopen("points.txt", "r");
    if (file == 0) $fatal(1, "model_points_tb: cannot open points.txt");
    points = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %f\n", in1, in2, in3);
      if (count == -1) break;
      if (count != 3) $fatal(1, "model_points_tb: unreadable line in points.txt");
      iin1 = in1;
      iin2 = in2;
      iin3 = in3;

      // a step of the inputs settles within a few us at the slowest crossover
      #20000;
      ideal = in1 * in2 / in3;
      $display("point %.9g %.9g %.9g %.9g %.6g", in1, in2, in3, iout, 100 * (iout / ideal - 1));
      points++;
    end
    $fclose(file);
    if (points == 0) $fatal(1, "model_points_tb: points.txt holds no point");
    $display("points = %0d", points);
    $finish(0);
  end

endmodule
