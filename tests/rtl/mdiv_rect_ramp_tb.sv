`timescale 1ns / 1ps

module mdiv_rect_ramp_tb;

  // 0.1 a/s, from +2 ua through zero to -2 ua and back, a new value every 10 ns
  localparam real SLOPE = 0.1;

  real pin = 2e-6;
  real out;
  logic s;

  mdiv_rect_model #(.STEP_NS(10.0)) dut (
      .pin,
      .out,
      .s
  );

  always @(posedge s) $display("sign_on_a = %.6g", pin);
  always @(negedge s) if ($time > 0) $display("sign_off_a = %.6g", pin);

  // time from the zero crossing until the new half conducts
  task automatic ramp(input real direction, input string name);
    real crossed;
    bit on;
    crossed = -1;
    on = 0;
    for (int k = 1; k <= 4000; k++) begin
      pin = -direction * 2e-6 + direction * SLOPE * k * 10e-9;
      if (crossed < 0 && direction * pin > 0) crossed = $realtime;
      #10;
      if (crossed >= 0 && !on && out > 0) begin
        $display("%s = %.6g", name, ($realtime - crossed) * 1e-9);
        on = 1;
      end
    end
  endtask

  initial begin
    #1000;
    ramp(-1, "negative_on_s");
    ramp(1, "positive_on_s");
    $display("out_a = %.9g", out);
    $finish(0);
  end

endmodule
