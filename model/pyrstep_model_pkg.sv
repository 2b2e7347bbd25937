`timescale 1ps/1fs

package pyrstep_model_pkg;

  // every fitted constant comes from a plusarg, so one build serves every corner and case
  function automatic real parameter_real(string name, real low, real high);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model parameter %s not given", name);
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "model parameter %s = '%s' is not a number", name, text);
    if (!(value >= low && value <= high))
      $fatal(1, "model parameter %s = %g outside %g to %g", name, value, low, high);
    return value;
  endfunction

  function automatic int parameter_int(string name, int low, int high);
    string text;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model parameter %s not given", name);
    if ($sscanf(text, "%d", value) != 1)
      $fatal(1, "model parameter %s = '%s' is not an integer", name, text);
    if (value < low || value > high)
      $fatal(1, "model parameter %s = %0d outside %0d to %0d", name, value, low, high);
    return value;
  endfunction

  function automatic real optional_real(string name, real fallback, real low, real high);
    if (!$test$plusargs({name, "="}))
      return fallback;
    return parameter_real(name, low, high);
  endfunction

  function automatic int optional_int(string name, int fallback, int low, int high);
    if (!$test$plusargs({name, "="}))
      return fallback;
    return parameter_int(name, low, high);
  endfunction

endpackage
