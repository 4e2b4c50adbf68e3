// Model parameters

`timescale 1ns / 1ps

package model_parameters;

  // Read each figure from the file that the block runs wrote. With no file the model is
  // ideal. A file that lacks a figure stops the run, so that a figure is never taken as ideal
  // by mistake.
  function automatic real value(string name, real ideal);
    string path;
    string key;
    real number;
    int file;
    int found;

    if (!$value$plusargs("parameters=%s", path)) path = "model.params";
    file = $fopen(path, "r");
    if (file == 0) return ideal;
    found = 0;
    value = ideal;
    while ($fscanf(file, "%s %f", key, number) == 2) begin
      if (key == name) begin
        value = number;
        found = 1;
      end
    end
    $fclose(file);
    if (!found) $fatal(1, "model: %s has no %s", path, name);
  endfunction

  // Scale of $dist_normal, which draws integers
  localparam real NORMAL_SCALE = 1.0e6;

endpackage
