`timescale 1ns/1ps

package tatrom_params;

  // each call reads the whole file, so a garbled line fails whichever name is asked for
  function automatic real value(input string name);
    string file_name;
    string line;
    string key;
    string rest;
    real number;
    real result;
    integer handle;
    integer fields;
    integer line_number;
    integer found;
    begin
      if (!$value$plusargs("model_params=%s", file_name))
        $fatal(1, "tatrom_params: no +model_params=FILE for %s", name);
      handle = $fopen(file_name, "r");
      if (handle == 0)
        $fatal(1, "tatrom_params: cannot open %s", file_name);
      found = 0;
      number = 0.0;
      result = 0.0;
      line_number = 0;
      while (!$feof(handle)) begin
        line = "";
        if ($fgets(line, handle) == 0)
          break;
        line_number = line_number + 1;
        key = "";
        rest = "";
        fields = $sscanf(line, "%s", key);
        if (fields < 1 || key.len() == 0 || key.substr(0, 0) == "#")
          continue;
        fields = $sscanf(line, "%s %f %s", key, number, rest);
        if (fields != 2)
          $fatal(1, "tatrom_params: %s:%0d: not a name and a number: %s", file_name, line_number, line);
        if (key == name) begin
          if (found)
            $fatal(1, "tatrom_params: %s:%0d: %s given twice", file_name, line_number, name);
          found = 1;
          result = number;
        end
      end
      $fclose(handle);
      if (!found)
        $fatal(1, "tatrom_params: no %s in %s", name, file_name);
      return result;
    end
  endfunction

endpackage
