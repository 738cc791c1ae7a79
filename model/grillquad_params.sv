// ----------------------------------------------------------------------------
// grillquad_params.sv    parameter file reader of the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

package grillquad_params;

  // seconds to delay units of the 1 ps timescale
  localparam real PS = 1e-12;

  // The file is read once a call, because Icarus lacks a dependable
  // associative array of reals. A missing name stops the run.
  function automatic real param(input string name);
    string  file;
    string  line;
    string  key;
    real    value;
    integer handle;
    integer found;

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "model: no +params=FILE given");
    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "model: cannot open %s", file);
    while (!$feof(handle)) begin
      found = $fgets(line, handle);
      if (found > 0 && line.substr(0, 0) != "#")
        if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
          $fclose(handle);
          return value;
        end
    end
    $fclose(handle);
    $fatal(1, "model: no %s in %s", name, file);
    return 0.0;
  endfunction

  // indexed name, such as qvco_a_12
  function automatic real indexed(input string name, input integer index);
    string text;
    text.itoa(index);
    return param({name, "_", text});
  endfunction

  // optional test input given as +name=value
  function automatic real plusarg(input string name, input real default_value);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return default_value;
  endfunction

endpackage
