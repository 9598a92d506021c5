`timescale 1ns / 1ps

module logic_case #(
    parameter int INDEX = 0
) (
    output int   misses,
    output int   residual_mlsb,
    output logic beyond,
    output logic finished
);

  // at a 10 ns step the loop settles to 0.02% of a trim step by the falling edge, as at 1 ns
  localparam real STEP_NS = 10.0;

  localparam real HALF = 500.0;
  localparam real PERIOD = 1000.0;
  localparam real RELEASE = 1250.0;
  localparam real DONE_AFTER = 12000.0;
  localparam real STOP = 5000.0;
  localparam int FIRST_DECISION = 3;
  localparam int FINAL_EDGE = 8;
  localparam int DONE_EDGE = 9;

  localparam real IIN1 = 80e-6;
  localparam real IIN2 = 30e-6;
  localparam real IIN3 = 60e-6;
  localparam real IREF = 50e-6;
  localparam real PRODUCT = IIN1 * IIN2 / IIN3;
  localparam logic [5:0] MID_CODE = 6'd32;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  // residual allowed after calibration, in lsb, and the tolerance on the product with cal_en low
  localparam real MARGIN_LSB = 0.125;
  localparam real PINS_TOLERANCE = 1e-3;

  // failed checks, each counted once a case
  localparam int DONE = 0;
  localparam int CODE = 1;
  localparam int RESIDUAL = 2;
  localparam int RANGE_END = 3;
  localparam int HELD = 4;
  localparam int REFERENCE = 5;
  localparam int MID = 6;
  localparam int EARLY = 7;
  localparam int MODE = 8;
  localparam int STOPPED = 9;
  localparam int PINS = 10;
  localparam int UNKNOWN = 11;

  function automatic logic [8*16-1:0] file_name(input int index);
    return {"case_", 8'(48 + index / 1000 % 10), 8'(48 + index / 100 % 10), 8'(48 + index / 10 % 10),
            8'(48 + index % 10), ".params"};
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_en = 1'b1;
  real iout, ik;
  logic cal_done;
  logic [5:0] trim;

  mdiv_model #(
      .PARAMS (file_name(INDEX)),
      .STEP_NS(STEP_NS)
  ) dut (
      .iin1(IIN1),
      .iin2(IIN2),
      .iin3(IIN3),
      .iref(IREF),
      .clk,
      .rst_n,
      .cal_en,
      .iout,
      .ik,
      .cal_done,
      .trim
  );

  string name, kind, failed;

  // rising edge that a reset pulse or a stop follows, and the pulse width in ns or the level held
  int after_edge, extra;
  real temp_c, nf, vos_v, centre_v, ref_ratio, sink_ratio, rk_ohm, cmp_offset_v;
  real trim_v[6];
  real vt, limit;
  bit reported[12];

  // case line and model parameters
  task automatic read_case();
    int file, count, bit_index, seen;
    string key;
    real value;

    file = $fopen("cases.txt", "r");
    if (file == 0) $fatal(1, "logic bench: cannot open cases.txt");
    for (int line = 0; line <= INDEX; line++) begin
      count = $fscanf(file, "%s %s %d %d\n", name, kind, after_edge, extra);
      if (count != 4) $fatal(1, "logic bench: cases.txt has no readable line %0d", line + 1);
    end
    $fclose(file);
    if (kind != "sweep" && kind != "reset" && kind != "calen" && kind != "stop")
      $fatal(1, "logic bench: unknown kind %s in %s", kind, name);

    file = $fopen(file_name(INDEX), "r");
    if (file == 0) $fatal(1, "logic bench: cannot open the parameters of %s", name);
    seen = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s = %f\n", key, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "logic bench: unreadable parameter line for %s", name);
      if ($sscanf(key, "trim_v_%d", bit_index) == 1 && bit_index >= 0 && bit_index < 6) begin
        trim_v[bit_index] = value;
        seen++;
      end else if (key == "temp_c") begin
        temp_c = value;
        seen++;
      end else if (key == "nf") begin
        nf = value;
        seen++;
      end else if (key == "vos_v") begin
        vos_v = value;
        seen++;
      end else if (key == "centre_v") begin
        centre_v = value;
        seen++;
      end else if (key == "ref_ratio") begin
        ref_ratio = value;
        seen++;
      end else if (key == "sink_ratio") begin
        sink_ratio = value;
        seen++;
      end else if (key == "rk_ohm") begin
        rk_ohm = value;
        seen++;
      end else if (key == "cmp_offset_v") begin
        cmp_offset_v = value;
        seen++;
      end
    end
    $fclose(file);
    if (seen != 14) $fatal(1, "logic bench: %0d of the 14 parameters that the checks need in %s", seen, name);
  endtask

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real gain(input logic [5:0] code, input bit centre);
    real volts;
    volts = vos_v - (centre ? centre_v : 0.0);
    for (int b = 0; b < 6; b++) if (code[b]) volts -= trim_v[b];
    return $exp(volts / (nf * vt));
  endfunction

  // the search keeps a bit while rk*ik stays at or below the comparator threshold
  function automatic bit keeps(input real ratio);
    return rk_ohm * IREF * (ref_ratio * ratio - sink_ratio) <= cmp_offset_v;
  endfunction

  // largest code that the search keeps, -1 when even code 0 is too high
  function automatic int ideal_code();
    ideal_code = -1;
    for (int code = 0; code < 64; code++) if (keeps(gain(6'(code), 1'b0))) ideal_code = code;
  endfunction

  task automatic miss(input int check, input string detail);
    if (!reported[check]) begin
      reported[check] = 1'b1;
      misses++;
      if (failed.len() == 0) failed = detail;
      else failed = {failed, "; ", detail};
    end
  endtask

  task automatic at(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // rising edge 0 is the last one before the release, edge 1 the first after it
  function automatic real rising(input int number);
    return HALF + number * PERIOD;
  endfunction

  task automatic run_clock();
    int number;
    number = 0;
    #(HALF);
    forever begin
      clk = 1'b1;
      if (kind == "stop" && number == after_edge && extra == 1) #(STOP);
      #(HALF) clk = 1'b0;
      if (kind == "stop" && number == after_edge && extra == 0) #(STOP);
      #(HALF);
      number++;
    end
  endtask

  // code, residual and cal_done 12 us after the last release
  task automatic check_result();
    int code, ideal, end_code;
    real error;

    ideal = ideal_code();
    if (ideal < 0) end_code = 0;
    else if (ideal == 63 && keeps(gain(6'd63, 1'b0) * $exp(magnitude(trim_v[0]) / (nf * vt)))) end_code = 63;
    else end_code = -1;

    error = iout / PRODUCT - 1;
    if (cal_done !== 1'b1) miss(DONE, "cal_done low 12 us after release");
    if ($isunknown(trim)) begin
      miss(UNKNOWN, "trim unknown");
      return;
    end
    code = trim;
    if (end_code >= 0) begin
      if (code != end_code) miss(RANGE_END, $sformatf("beyond the range at code %0d, not %0d", code, end_code));
      else begin
        beyond = 1'b1;
        $display("beyond range %s code %0d residual %+.3f%%", name, code, 100 * error);
      end
    end else begin
      if (code > ideal + 1 || code < ideal - 1) miss(CODE, $sformatf("code %0d against %0d", code, ideal));
      if (magnitude(error) > limit)
        miss(RESIDUAL, $sformatf("iout error %+.3f%% against %.3f%%", 100 * error, 100 * limit));
      if (iout > 0)
        residual_mlsb = $rtoi(1e3 * magnitude($ln(iout / PRODUCT)) * nf * vt / magnitude(trim_v[0])) + 1;
    end
  endtask

  task automatic check_sweep();
    at(RELEASE + DONE_AFTER);
    check_result();
  endtask

  // a reset pulse 250 ns after a rising edge, then the search again from the mid code
  task automatic check_reset();
    real fall, restart, third;
    fall = rising(after_edge) + 250;
    restart = fall + extra;
    at(fall);
    rst_n = 1'b0;
    for (real t = fall + 25; t < restart; t += 50) begin
      at(t);
      if (trim !== MID_CODE) miss(MID, $sformatf("code %0d in reset", trim));
      if (cal_done !== 1'b0) miss(EARLY, "cal_done high in reset");
      if (dut.cal !== 1'b1) miss(MODE, "inputs off the reference in reset");
      if (dut.cal === 1'b1 && iout != 0.0) miss(REFERENCE, "iout with the inputs on the reference");
    end
    at(restart);
    rst_n = 1'b1;

    third = rising($rtoi((restart - HALF) / PERIOD) + FIRST_DECISION);
    for (real t = restart + 10; t < third; t += 100) begin
      at(t);
      if (trim !== MID_CODE) miss(MID, $sformatf("code %0d before the first decision", trim));
      if (cal_done !== 1'b0) miss(EARLY, "cal_done high before the first decision");
    end
    at(restart + DONE_AFTER);
    check_result();
  endtask

  // cal_en low: mid code, inputs on the pins throughout, cal_done three rising edges after release
  // The checks start at 1 us, because cal_en falls at time 0 in no set order with the model's start.
  task automatic check_cal_en_low();
    real expected;
    expected = PRODUCT * gain(MID_CODE, 1'b0);
    for (real t = 1050; t < RELEASE + DONE_AFTER; t += 100) begin
      at(t);
      if (trim !== MID_CODE) miss(MID, $sformatf("code %0d with cal_en low", trim));
      if (dut.cal !== 1'b0 || dut.cen !== 1'b0) miss(MODE, "cal or cen high with cal_en low");
      if (ik != 0.0) miss(REFERENCE, "current at k with cal_en low");
      if (magnitude(iout / expected - 1) > PINS_TOLERANCE)
        miss(PINS, $sformatf("iout %.4g uA against %.4g uA", 1e6 * iout, 1e6 * expected));
      if (cal_done !== 1'($realtime > rising(FIRST_DECISION)))
        miss(EARLY, $sformatf("cal_done %b at %0.0f ns", cal_done, $realtime));
    end
  endtask

  // clock held after a rising edge (high) or after the falling edge that follows it (low)
  task automatic check_stop();
    real start;
    logic [5:0] held;
    start = rising(after_edge) + (extra == 1 ? 0.0 : HALF);
    at(start + 50);
    held = trim;
    for (real t = start + 100; t < start + STOP; t += 100) begin
      at(t);
      if (trim !== held) miss(STOPPED, "code moved with the clock stopped");
      if (after_edge < FIRST_DECISION && trim !== MID_CODE)
        miss(MID, $sformatf("code %0d before the first decision", trim));
      if (cal_done !== 1'(after_edge >= DONE_EDGE))
        miss(EARLY, $sformatf("cal_done %b with the clock stopped", cal_done));
      if (dut.cal !== 1'(after_edge < FINAL_EDGE))
        miss(MODE, $sformatf("cal %b with the clock stopped", dut.cal));
      if (dut.cal === 1'b1 && iout != 0.0) miss(REFERENCE, "iout with the inputs on the reference");
      if (after_edge >= FINAL_EDGE && t > start + 1000 && magnitude(iout / PRODUCT - 1) > limit)
        miss(PINS, $sformatf("iout error %+.3f%% with the clock stopped", 100 * (iout / PRODUCT - 1)));
    end
    at(RELEASE + DONE_AFTER + STOP);
    check_result();
  endtask

  // code held once done, no output current while the inputs are on the reference
  always @(trim) if (rst_n && cal_done === 1'b1) miss(HELD, "code moved after cal_done");

  always @(clk) if (dut.cal === 1'b1 && iout != 0.0) miss(REFERENCE, "iout with the inputs on the reference");

  initial begin
    misses = 0;
    residual_mlsb = 0;
    beyond = 1'b0;
    finished = 1'b0;
    failed = "";
    read_case();
    vt = BOLTZMANN * (temp_c + 273.15) / CHARGE;
    limit = $exp((0.5 + MARGIN_LSB) * magnitude(trim_v[0]) / (nf * vt)) - 1;
    if (kind == "calen") cal_en = 1'b0;

    fork
      run_clock();
      #(RELEASE) rst_n = 1'b1;
    join_none

    if (kind == "sweep") check_sweep();
    else if (kind == "reset") check_reset();
    else if (kind == "calen") check_cal_en_low();
    else check_stop();

    if (failed.len() > 0) $display("miss %s: %s", name, failed);
    finished = 1'b1;
  end

endmodule

module logic_tb #(
    parameter int CASES = 1
);

  wire [32*CASES-1:0] counts;
  wire [32*CASES-1:0] residuals;
  wire [CASES-1:0] beyond;
  wire [CASES-1:0] finished;

  for (genvar k = 0; k < CASES; k++) begin : cases
    logic_case #(.INDEX(k)) run (
        .misses(counts[32*k+:32]),
        .residual_mlsb(residuals[32*k+:32]),
        .beyond(beyond[k]),
        .finished(finished[k])
    );
  end

  initial begin
    int failures, outside, largest;
    wait (&finished === 1'b1);
    failures = 0;
    outside = 0;
    largest = 0;
    for (int k = 0; k < CASES; k++) begin
      failures += counts[32*k+:32];
      outside += beyond[k];
      if (residuals[32*k+:32] > largest) largest = residuals[32*k+:32];
    end
    $display("cases = %0d", CASES);
    $display("beyond_range = %0d", outside);
    $display("residual_max_lsb = %.3f", largest / 1e3);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #60000;
    $fatal(1, "logic bench: cases still running at 60 us");
  end

endmodule
