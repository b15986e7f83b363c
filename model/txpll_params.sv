`timescale 1ps/1fs
// Parameter file of the real-number models
package txpll_params;

  // One value by name from the +params=FILE text file of "name value" lines in SI units.
  // Lines starting with # are comments. A missing file, a missing name or a value that is not
  // exactly one number stops the simulation.
  function automatic real value(string name);
    bit found;
    real number = lookup(name, found);
    if (!found) $fatal(1, "parameter %s missing from the parameter file", name);
    return number;
  endfunction

  // A value that older parameter files do not carry, with the value that keeps their runs unchanged
  function automatic real optional_value(string name, real fallback);
    bit found;
    real number = lookup(name, found);
    return found ? number : fallback;
  endfunction

  function automatic real lookup(string name, output bit found);
    string file, line, key, text, extra;
    int handle, count;
    real number, found_value;
    found = 1'b0;
    found_value = 0.0;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "no parameter file given (+params=FILE)");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "parameter file %s cannot be read", file);
    // A sentinel after the line tells a missing or extra word from a whole line.
    while ($fgets(line, handle) != 0) begin
      count = $sscanf({line, " ;"}, "%s %s %s", key, text, extra);
      if (key == ";" || key.substr(0, 0) == "#" || key != name) continue;
      if (count != 3 || extra != ";") $fatal(1, "parameter %s in %s is not one value: %s", name, file, line);
      count = $sscanf({text, " ;"}, "%f %s", number, extra);
      if (count != 2 || extra != ";") $fatal(1, "parameter %s in %s is not a number: %s", name, file, line);
      found = 1'b1;
      found_value = number;
    end
    $fclose(handle);
    return found_value;
  endfunction

  // An optional start value from a plusarg, for runs that begin settled
  function automatic real start_value(string name, real fallback);
    real number;
    if ($value$plusargs({name, "=%g"}, number)) return number;
    return fallback;
  endfunction

endpackage
