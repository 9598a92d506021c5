// parameter file reader, included in a block model that defines NAMES, POINTS, name_of() and BLOCK;
// one 'name = value' a line, each name exactly once
real values[NAMES];

task automatic read_params(input string path);
  int file, count, slot;
  string name;
  real value;
  bit given[NAMES];

  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "%s model: cannot open %s", BLOCK, path);
  while (!$feof(file)) begin
    count = $fscanf(file, "%s = %f\n", name, value);
    if (count == -1) break;
    if (count != 2) $fatal(1, "%s model: unreadable line in %s", BLOCK, path);
    slot = 0;
    while (slot < NAMES && name_of(slot) != name) slot++;
    if (slot == NAMES) $fatal(1, "%s model: unknown parameter %s in %s", BLOCK, name, path);
    if (given[slot]) $fatal(1, "%s model: %s given twice in %s", BLOCK, name, path);
    given[slot] = 1'b1;
    values[slot] = value;
  end
  $fclose(file);
  for (int k = 0; k < NAMES; k++) if (!given[k]) $fatal(1, "%s model: %s lacks %s", BLOCK, path, name_of(k));
endtask

// linear in ln(i) between the table points, held beyond them
function automatic real between(input real current, input int currents, input int ratios);
  real position;
  if (current <= values[currents]) return values[ratios];
  for (int k = 1; k < POINTS; k++)
    if (current <= values[currents+k]) begin
      position = $ln(current / values[currents+k-1]) / $ln(values[currents+k] / values[currents+k-1]);
      return values[ratios+k-1] + position * (values[ratios+k] - values[ratios+k-1]);
    end
  return values[ratios+POINTS-1];
endfunction

task automatic check_table(input string path, input int currents);
  for (int k = 1; k < POINTS; k++)
    if (values[currents+k] <= values[currents+k-1]) $fatal(1, "%s model: table currents in %s do not rise", BLOCK, path);
  if (values[currents] <= 0) $fatal(1, "%s model: table currents in %s are not positive", BLOCK, path);
endtask
