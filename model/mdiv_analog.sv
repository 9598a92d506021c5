`timescale 1ns / 1ps

module mdiv_analog_model #(
    // untyped, since icarus cannot pass a string-typed parameter down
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

  localparam int POINTS = 6;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real PI = 3.14159265358979;

  // only keeps ln() finite while an input is at zero
  localparam real FLOOR = 1e-12;

  real temp_c, nf, vos_v, centre_v, series_ohm;
  real trim_v[6];
  real table_a[POINTS];
  real ratio[3 * POINTS];
  real loop_fc_hz, loop_pm_deg, loop_fc_cal_hz, loop_pm_cal_deg;
  real ref_ratio, sink_ratio, rk_ohm, cmp_offset_v;
  real vt;

  // parameter file, one 'name = value' a line, each name exactly once
  localparam int NAMES = 13 + 6 + 4 * POINTS;

  function automatic string name_of(input int slot);
    case (slot)
      0: return "temp_c";
      1: return "nf";
      2: return "vos_v";
      3: return "centre_v";
      4: return "loop_fc_hz";
      5: return "loop_pm_deg";
      6: return "loop_fc_cal_hz";
      7: return "loop_pm_cal_deg";
      8: return "ref_ratio";
      9: return "sink_ratio";
      10: return "rk_ohm";
      11: return "cmp_offset_v";
      12: return "series_ohm";
      default:
        if (slot < 19) return $sformatf("trim_v_%0d", slot - 13);
        else if (slot < 19 + POINTS) return $sformatf("table_a_%0d", slot - 19);
        else return $sformatf("ratio%0d_%0d", (slot - 19) / POINTS, (slot - 19) % POINTS);
    endcase
  endfunction

  task automatic read_params();
    int file, count, slot;
    string name;
    real value;
    real values[NAMES];
    bit given[NAMES];

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "mdiv model: cannot open %s", PARAMS);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s = %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "mdiv model: unreadable line in %s", PARAMS);
      slot = 0;
      while (slot < NAMES && name_of(slot) != name) slot++;
      if (slot == NAMES) $fatal(1, "mdiv model: unknown parameter %s in %s", name, PARAMS);
      if (given[slot]) $fatal(1, "mdiv model: %s given twice in %s", name, PARAMS);
      given[slot] = 1'b1;
      values[slot] = value;
    end
    $fclose(file);
    for (int k = 0; k < NAMES; k++) if (!given[k]) $fatal(1, "mdiv model: %s lacks %s", PARAMS, name_of(k));

    temp_c = values[0];
    nf = values[1];
    vos_v = values[2];
    centre_v = values[3];
    loop_fc_hz = values[4];
    loop_pm_deg = values[5];
    loop_fc_cal_hz = values[6];
    loop_pm_cal_deg = values[7];
    ref_ratio = values[8];
    sink_ratio = values[9];
    rk_ohm = values[10];
    cmp_offset_v = values[11];
    series_ohm = values[12];
    for (int b = 0; b < 6; b++) trim_v[b] = values[13+b];
    for (int k = 0; k < POINTS; k++) table_a[k] = values[19+k];
    for (int k = 0; k < 3 * POINTS; k++) ratio[k] = values[19+POINTS+k];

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

  // iout = iin1*iin2/iin3 * channel ratios * exp((vos - vtrim + series)/(nf*vt)), or iref * ref_ratio * ... on
  // the reference, where the series term is zero; series = r*(iin1 - iin3)*(1 - iin2/iin3) is the drop of the
  // quad's effective series resistance r, summed around the two stacks
  function automatic real target();
    real gain, series;
    gain = $exp((vos_v - vtrim(trim, cen)) / (nf * vt));
    if (cal) return iref * ref_ratio * gain;
    if (iin3 <= 0) $fatal(1, "mdiv model: iin3 = %g A is outside the model, which has no output clamp", iin3);
    series = series_ohm * (iin1 - iin3) * (1 - iin2 / iin3);
    return iin1 * channel(1, iin1) * iin2 * channel(2, iin2) / (iin3 * channel(3, iin3)) * gain
           * $exp(series / (nf * vt));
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
