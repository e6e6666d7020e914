// rnm_pkg -- shared services of ustapll's real-number model (model/*_rnm.sv).
//
// Parameter file (`+params=FILE`): the model's parameters measured at one corner, one `key = value` a
// line, `#` comments, values in SI units named in the key (the project's model parameter file,
// keys corner, source, vdd_v, f_ref_hz, vco_*, pump_*, pfd_*, lpf_*, preset_*, lead_delay_s,
// ch_delay_s). The file is read once, at time 0, by the first block that asks for a value; a missing
// file, an unparsed line, a duplicate key or a missing key is fatal. No measured value is typed into the
// model: every block takes its figures from this file.
//
// Assertions: every block reports a broken limit with fail(); each firing counts, the first
// MaxMessages are printed, and the bench prints `assertion_failures = N` at the end. Checks run only
// while checks_on = 1 (pll_rnm sets it from rst_n: a block in reset is not judged). Checks that hold
// only at lock also look at locked (pll_rnm sets it from the logic's lock output).
`timescale 1ns / 1fs

// Present simulation time in seconds (the model's time unit is 1 ns). Written as a division:
// the product of $realtime and 1e-9 comes out as 0 in Verilator 5.046 (the fraction is lost).
`define RNM_NOW_S ($realtime / 1e9)

package rnm_pkg;

  localparam int MaxMessages = 20;

  real   p_num[string];
  string p_word[string];
  bit    p_loaded = 1'b0;
  string p_file = "";

  int unsigned fail_count = 0;
  int unsigned fail_by_block[string];
  bit checks_on = 1'b0;
  bit locked = 1'b0;


  function automatic void fail(string block, string msg);
    fail_count++;
    if (fail_by_block.exists(block)) fail_by_block[block]++;
    else fail_by_block[block] = 1;
    if (fail_count <= MaxMessages)
      $display("assertion %s: %s", block, msg);
  endfunction

  // 1 when a check is judged and broken: `if (bad(ok)) fail(block, message)` (the message is only
  // formatted when the check fires).
  function automatic bit bad(bit ok);
    return checks_on && !ok;
  endfunction

  function automatic string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return (i == 0) ? "" : line.substr(0, i - 1);
    return line;
  endfunction

  // Whitespace-separated tokens of a line.
  function automatic void tokens(string line, ref string tok[$]);
    string cur = "";
    tok.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (cur.len() > 0) tok.push_back(cur);
        cur = "";
      end else begin
        cur = {cur, string'(line[i])};
      end
    end
    if (cur.len() > 0) tok.push_back(cur);
  endfunction

  // A decimal number in C syntax (digits, sign, point, exponent) and nothing else.
  function automatic bit is_number(string s);
    bit digit = 1'b0;
    for (int i = 0; i < s.len(); i++) begin
      if (s[i] >= "0" && s[i] <= "9") digit = 1'b1;
      else if (!(s[i] == "+" || s[i] == "-" || s[i] == "." || s[i] == "e" || s[i] == "E")) return 1'b0;
    end
    return digit;
  endfunction

  function automatic void load();
    int fd, lineno;
    string line, body, key, val;
    string tok[$];
    real v;
    if (p_loaded) return;
    p_loaded = 1'b1;
    if (!$value$plusargs("params=%s", p_file)) $fatal(1, "rnm_pkg: no parameter file (+params=FILE)");
    fd = $fopen(p_file, "r");
    if (fd == 0) $fatal(1, "rnm_pkg: cannot open the parameter file %s", p_file);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      body = strip_comment(line);
      // `key = value` with or without spaces around '='
      for (int i = 0; i < body.len(); i++) if (body[i] == "=") body[i] = " ";
      tokens(body, tok);
      if (tok.size() == 0) continue;
      if (tok.size() != 2) $fatal(1, "rnm_pkg: %s:%0d: not a `key = value` line: %s", p_file, lineno, line);
      key = tok[0];
      val = tok[1];
      if (p_num.exists(key) || p_word.exists(key))
        $fatal(1, "rnm_pkg: %s:%0d: duplicate key %s", p_file, lineno, key);
      if (key == "corner" || key == "source") begin
        p_word[key] = val;
      end else begin
        if (!is_number(val) || $sscanf(val, "%f", v) != 1)
          $fatal(1, "rnm_pkg: %s:%0d: %s = %s is not a number", p_file, lineno, key, val);
        p_num[key] = v;
      end
    end
    $fclose(fd);
    if (p_num.num() == 0) $fatal(1, "rnm_pkg: the parameter file %s holds no value", p_file);
  endfunction

  function automatic bit has(string key);
    load();
    return p_num.exists(key);
  endfunction

  function automatic real get(string key);
    load();
    if (!p_num.exists(key)) $fatal(1, "rnm_pkg: the parameter file %s has no key %s", p_file, key);
    return p_num[key];
  endfunction

  function automatic int get_int(string key);
    real v = get(key);
    if (v != $floor(v)) $fatal(1, "rnm_pkg: %s = %g is not a whole number", key, v);
    return int'(v);
  endfunction

  function automatic string word(string key);
    load();
    if (!p_word.exists(key)) return "unknown";
    return p_word[key];
  endfunction

  // A plusarg whole number (name=value), or the default when it is not given.
  function automatic int plus_int(string name, int dflt);
    int v;
    string fmt = {name, "=%d"};
    if ($value$plusargs(fmt, v)) return v;
    return dflt;
  endfunction

  // A plusarg real (name=value), or the default when it is not given.
  function automatic real plus_real(string name, real dflt);
    real v;
    string fmt = {name, "=%f"};
    if ($value$plusargs(fmt, v)) return v;
    return dflt;
  endfunction

  function automatic bit plus_given(string name);
    string s;
    string fmt = {name, "=%s"};
    return $value$plusargs(fmt, s);
  endfunction

  function automatic real fabs(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Piecewise-linear y(x) through (xs[i], ys[i]), xs rising; clamped to the end values outside.
  function automatic real interp(real x, real xs[], real ys[]);
    int n = xs.size();
    if (n == 0) $fatal(1, "rnm_pkg: interpolation over an empty table");
    if (n == 1 || x <= xs[0]) return ys[0];
    if (x >= xs[n-1]) return ys[n-1];
    for (int i = 1; i < n; i++)
      if (x <= xs[i]) return ys[i-1] + (ys[i] - ys[i-1]) * (x - xs[i-1]) / (xs[i] - xs[i-1]);
    return ys[n-1];
  endfunction

  // Monotone cubic y(x) through (xs[i], ys[i]), xs rising (piecewise cubic Hermite with the
  // Fritsch-Carlson slopes: the weighted harmonic mean of the neighbouring secants inside, the
  // three-point formula at the ends, as scipy.interpolate.PchipInterpolator); its slope is continuous,
  // so a gain read from it has no step at a table point. Outside the table: the end values.
  function automatic real secant(real xs[], real ys[], int i);
    return (ys[i+1] - ys[i]) / (xs[i+1] - xs[i]);
  endfunction

  function automatic real pchip_slope(real xs[], real ys[], int i);
    int n = xs.size();
    real h0, h1, d0, d1, w1, w2, d;
    if (n == 2) return secant(xs, ys, 0);
    if (i == 0 || i == n - 1) begin
      if (i == 0) begin
        h0 = xs[1] - xs[0]; h1 = xs[2] - xs[1]; d0 = secant(xs, ys, 0); d1 = secant(xs, ys, 1);
      end else begin
        h0 = xs[n-1] - xs[n-2]; h1 = xs[n-2] - xs[n-3]; d0 = secant(xs, ys, n-2); d1 = secant(xs, ys, n-3);
      end
      d = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
      if ((d > 0.0) != (d0 > 0.0) || d0 == 0.0) return 0.0;
      if (((d0 > 0.0) != (d1 > 0.0)) && fabs(d) > fabs(3.0 * d0)) return 3.0 * d0;
      return d;
    end
    h0 = xs[i] - xs[i-1]; h1 = xs[i+1] - xs[i];
    d0 = secant(xs, ys, i-1); d1 = secant(xs, ys, i);
    if (d0 == 0.0 || d1 == 0.0 || ((d0 > 0.0) != (d1 > 0.0))) return 0.0;
    w1 = 2.0 * h1 + h0; w2 = h1 + 2.0 * h0;
    return (w1 + w2) / (w1 / d0 + w2 / d1);
  endfunction

  function automatic real pchip(real x, real xs[], real ys[]);
    int n = xs.size();
    int i;
    real h, t, m0, m1, t2, t3;
    if (n < 2) return interp(x, xs, ys);
    if (x <= xs[0]) return ys[0];
    if (x >= xs[n-1]) return ys[n-1];
    i = 0;
    while (i < n - 2 && x > xs[i+1]) i++;
    h = xs[i+1] - xs[i];
    t = (x - xs[i]) / h;
    m0 = pchip_slope(xs, ys, i) * h;
    m1 = pchip_slope(xs, ys, i + 1) * h;
    t2 = t * t; t3 = t2 * t;
    return (2.0*t3 - 3.0*t2 + 1.0) * ys[i] + (t3 - 2.0*t2 + t) * m0 + (-2.0*t3 + 3.0*t2) * ys[i+1]
         + (t3 - t2) * m1;
  endfunction

  // The table stem0 .. stem(n-1) of the parameter file.
  typedef real real_da[];

  function automatic real_da table_of(string stem, int n);
    real_da out = new[n];
    for (int i = 0; i < n; i++) out[i] = get($sformatf("%s%0d", stem, i));
    return out;
  endfunction

  function automatic void print_failures();
    $display("assertion_failures = %0d", fail_count);
    foreach (fail_by_block[b]) $display("note: assertions of %s fired %0d times", b, fail_by_block[b]);
  endfunction

endpackage
