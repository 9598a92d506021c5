`timescale 1ns / 1ps

module mdiv_analog_model #(
    parameter PARAMS = "mdiv.params",
    parameter real   STEP_NS = 1.0
) (
    input  real        iin1,
    input  real        iin2,
    input  real        iin3,
    input  real        iref,
    input  logic       clk,
    input  logic       cal,
    input  logic       cen,
    input  logic [5:0] trim,
    output logic       cmp,
    output real        iout,
    output real        ik
);

  localparam int POINTS = 8;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real PI = 3.14159265358979;

  // only keeps ln() finite while an input is at zero
  localparam real FLOOR = 1e-12;

  real temp_c, nf, vos_v, centre_v;
  real trim_v[6];
  real table_a[POINTS];
  real ratio[3 * POINTS];
  real loop_fc_hz, loop_pm_deg, loop_fc_cal_hz, loop_pm_cal_deg;
  real ref_ratio, sink_ratio, rk_ohm, cmp_offset_v;
  real vt;

  // parameter file, one 'name = value' a line
  task automatic read_params();
    int file, count, index, seen, expected;
    string name, tail;
    real value;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "mdiv model: cannot open %s", PARAMS);
    seen = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s = %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "mdiv model: unreadable line in %s after %0d values", PARAMS, seen);
      seen++;
      index = -1;
      if ($sscanf(name, "trim_v_%d%s", index, tail) == 1 && index >= 0 && index < 6) trim_v[index] = value;
      else if ($sscanf(name, "table_a_%d%s", index, tail) == 1 && index >= 0 && index < POINTS) table_a[index] = value;
      else if ($sscanf(name, "ratio1_%d%s", index, tail) == 1 && index >= 0 && index < POINTS) ratio[index] = value;
      else if ($sscanf(name, "ratio2_%d%s", index, tail) == 1 && index >= 0 && index < POINTS) ratio[POINTS+index] = value;
      else if ($sscanf(name, "ratio3_%d%s", index, tail) == 1 && index >= 0 && index < POINTS) ratio[2*POINTS+index] = value;
      else if (name == "temp_c") temp_c = value;
      else if (name == "nf") nf = value;
      else if (name == "vos_v") vos_v = value;
      else if (name == "centre_v") centre_v = value;
      else if (name == "loop_fc_hz") loop_fc_hz = value;
      else if (name == "loop_pm_deg") loop_pm_deg = value;
      else if (name == "loop_fc_cal_hz") loop_fc_cal_hz = value;
      else if (name == "loop_pm_cal_deg") loop_pm_cal_deg = value;
      else if (name == "ref_ratio") ref_ratio = value;
      else if (name == "sink_ratio") sink_ratio = value;
      else if (name == "rk_ohm") rk_ohm = value;
      else if (name == "cmp_offset_v") cmp_offset_v = value;
      else $fatal(1, "mdiv model: unknown parameter %s in %s", name, PARAMS);
    end
    $fclose(file);

    expected = 12 + 6 + 4 * POINTS;
    if (seen != expected) $fatal(1, "mdiv model: %s holds %0d values, %0d expected", PARAMS, seen, expected);
    if (nf <= 0.5 || rk_ohm <= 0 || loop_fc_hz <= 0 || loop_fc_cal_hz <= 0 || ref_ratio <= 0 || sink_ratio <= 0)
      $fatal(1, "mdiv model: %s holds a value out of range", PARAMS);
    for (int k = 1; k < POINTS; k++)
      if (table_a[k] <= table_a[k-1]) $fatal(1, "mdiv model: table currents in %s do not rise", PARAMS);
  endtask

  // channel ratio at a current, linear in ln(i) between the table points, held beyond them
  function automatic real channel(input int number, input real current);
    int first;
    real position;
    first = (number - 1) * POINTS;
    if (current <= table_a[0]) return ratio[first];
    for (int k = 1; k < POINTS; k++)
      if (current <= table_a[k]) begin
        position = $ln(current / table_a[k-1]) / $ln(table_a[k] / table_a[k-1]);
        return ratio[first+k-1] + position * (ratio[first+k] - ratio[first+k-1]);
      end
    return ratio[first+POINTS-1];
  endfunction

  function automatic real vtrim(input logic [5:0] code, input logic centre);
    vtrim = centre ? centre_v : 0.0;
    for (int b = 0; b < 6; b++) if (code[b]) vtrim += trim_v[b];
  endfunction

  // iout = iin1*iin2/iin3 * channel ratios * exp((vos - vtrim)/(nf*vt)), or iref * ref_ratio * ... on the reference
  function automatic real target();
    real gain;
    gain = $exp((vos_v - vtrim(trim, cen)) / (nf * vt));
    if (cal) return iref * ref_ratio * gain;
    if (iin3 <= 0) $fatal(1, "mdiv model: iin3 = %g A is outside the model, which has no output clamp", iin3);
    return iin1 * channel(1, iin1) * iin2 * channel(2, iin2) / (iin3 * channel(3, iin3)) * gain;
  endfunction

  // output loop in the log domain: crossover and phase margin from the loop runs
  real level, integral, drive, unity, pole;

  task automatic set_loop();
    real crossover, margin;
    crossover = 2 * PI * (cal ? loop_fc_cal_hz : loop_fc_hz);
    margin = (cal ? loop_pm_cal_deg : loop_pm_deg) * PI / 180;
    pole = (margin < PI / 2 - 1e-3) ? crossover / $tan(PI / 2 - margin) : 1e3 * crossover;
    unity = crossover * $sqrt(1 + (crossover / pole) ** 2);
  endtask

  initial begin
    read_params();
    vt = BOLTZMANN * (temp_c + 273.15) / CHARGE;
    cmp = 1'b0;
    #0;
    level = $ln(target() + FLOOR);
    integral = level;
    forever begin
      #(STEP_NS);
      set_loop();
      drive = $ln(target() + FLOOR);
      integral += unity * STEP_NS * 1e-9 * (drive - level);
      level += (integral - level) * (1 - $exp(-pole * STEP_NS * 1e-9));
    end
  end

  assign iout = cal ? 0.0 : $exp(level);
  assign ik = cal ? $exp(level) - sink_ratio * iref : 0.0;

  // strongarm decision at the falling clock edge, held by the sr latch
  always @(negedge clk) if (cal) cmp <= rk_ohm * ik > cmp_offset_v;

endmodule
