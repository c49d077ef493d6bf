// Plusargs of the mixer model

package luzsh_args_pkg;

  // A NaN fails both comparisons. In Verilator 5.046 x != x came out false for a NaN, so
  // that test is not used.
  function automatic bit is_finite(real value);
    return value >= -1.0e308 && value <= 1.0e308;
  endfunction

  // Checked ahead of the conversion, since %g and %d read "abc" as 0 and stop quietly at
  // the first stray character.
  function automatic bit is_number(string text, bit whole);
    if (text.len() == 0) return 0;
    for (int index = 0; index < text.len(); index++) begin
      if (text[index] inside {["0":"9"], "-", "+"}) continue;
      if (!whole && text[index] inside {".", "e", "E"}) continue;
      return 0;
    end
    return 1;
  endfunction

  function automatic void check_text(string name, bit whole);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing plusarg +%s", name);
    if (whole && !is_number(text, 1))
      $fatal(1, "plusarg +%s=%s is not an integer", name, text);
    if (!is_number(text, 0))
      $fatal(1, "plusarg +%s=%s is not a number", name, text);
  endfunction

  function automatic real real_arg(string name);
    real value;
    check_text(name, 0);
    void'($value$plusargs({name, "=%g"}, value));
    if (!is_finite(value))
      $fatal(1, "plusarg +%s is not a finite number", name);
    return value;
  endfunction

  function automatic int integer_arg(string name);
    int value;
    check_text(name, 1);
    void'($value$plusargs({name, "=%d"}, value));
    return value;
  endfunction

  function automatic string string_arg(string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value) || value == "")
      $fatal(1, "missing plusarg +%s", name);
    return value;
  endfunction

endpackage
