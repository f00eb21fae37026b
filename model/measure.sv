// Complex numbers and the parameter file shared by the baseband model and its benches.
package measure;

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;

  // COMPLEX ARITHMETIC
  // Icarus has no unpacked structs, so a complex number is the bit patterns of two reals, real part high.
  typedef bit [127:0] complex_t;

  function automatic complex_t cplx(real re, real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re(complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t cadd(complex_t a, complex_t b);
    return cplx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t csub(complex_t a, complex_t b);
    return cplx(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t cmul(complex_t a, complex_t b);
    return cplx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t cscale(complex_t a, real k);
    return cplx(k * re(a), k * im(a));
  endfunction

  function automatic real cabs2(complex_t a);
    return re(a) * re(a) + im(a) * im(a);
  endfunction

  function automatic real cabs(complex_t a);
    return $sqrt(cabs2(a));
  endfunction

  function automatic complex_t cdiv(complex_t a, complex_t b);
    real denominator = cabs2(b);
    return cplx((re(a) * re(b) + im(a) * im(b)) / denominator, (im(a) * re(b) - re(a) * im(b)) / denominator);
  endfunction

  function automatic complex_t cinv(complex_t a);
    return cdiv(cplx(1.0, 0.0), a);
  endfunction

  function automatic complex_t cexp(complex_t a);
    real magnitude = $exp(re(a));
    return cplx(magnitude * $cos(im(a)), magnitude * $sin(im(a)));
  endfunction

  function automatic complex_t parallel(complex_t a, complex_t b);
    return cdiv(cmul(a, b), cadd(a, b));
  endfunction

  function automatic bit finite(real x);
    return (x == x) && (x - x == 0.0);
  endfunction

  function automatic bit cfinite(complex_t a);
    return finite(re(a)) && finite(im(a));
  endfunction

  // LEVELS
  function automatic real db20(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // Peak differential EMF of an available power into the 100 ohm source
  function automatic real emf_of_dbm(real power_dbm);
    return $sqrt(800.0 * 1.0e-3 * $pow(10.0, power_dbm / 10.0));
  endfunction

  // PARAMETER FILE
  localparam int PARAMETER_COUNT = 29;
  string parameter_names [PARAMETER_COUNT] = '{
    "f_lo", "f_if", "f_b1", "f_b2", "R_S", "L_ch", "R_ch", "gm1", "ro_CG", "gm2", "ro_CS", "C_in", "C_out",
    "beta", "R_SW", "Z_BBtot_re_if", "Z_BBtot_im_if", "Z_BBtot_re_b1", "Z_BBtot_im_b1", "Z_BBtot_re_b2",
    "Z_BBtot_im_b2", "A_TIA_re_if", "A_TIA_im_if", "A_TIA_re_b1", "A_TIA_im_b1", "k3_emf", "k5_emf", "nf_db",
    "seed"};

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (parameter_names[index] == name) return index;
    return -1;
  endfunction

  function automatic bit is_space(byte c);
    // Codes rather than escapes, because Icarus reads "\r" as a plain r.
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  // Decimal number with optional sign, fraction and exponent; nan, inf and hex are refused
  function automatic bit is_number(string text, bit integer_only);
    int position = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (!integer_only && position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (!integer_only && position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  // The whole file is checked on every call, so any caller sees every fault of the file.
  function automatic real parameter_value(string path, string name);
    int handle;
    int line_number = 0;
    int equals;
    int index;
    string line;
    string key;
    string text;
    bit seen [PARAMETER_COUNT];
    real value [PARAMETER_COUNT];
    // Icarus keeps the arrays of an automatic function from one call to the next, so clear them.
    foreach (seen[position]) seen[position] = 0;
    index = parameter_index(name);
    if (index < 0) $fatal(1, "parameter %s is not a model parameter", name);
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "parameter file %s cannot be opened", path);

    while ($fgets(line, handle)) begin
      line_number++;
      line = trim(line);
      if (line.len() == 0 || line[0] == "#") continue;
      equals = -1;
      for (int position = 0; position < line.len() && equals < 0; position++)
        if (line[position] == "=") equals = position;
      if (equals <= 0) $fatal(1, "%s line %0d: no name = value in '%s'", path, line_number, line);
      key = trim(line.substr(0, equals - 1));
      text = "";
      if (equals + 1 < line.len()) text = trim(line.substr(equals + 1, line.len() - 1));
      index = parameter_index(key);
      if (index < 0) $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, key);
      if (seen[index]) $fatal(1, "%s line %0d: parameter %s is repeated", path, line_number, key);
      if (!is_number(text, key == "seed"))
        $fatal(1, "%s line %0d: value of %s is not a number: '%s'", path, line_number, key, text);
      value[index] = text.atoreal();
      if (!finite(value[index]))
        $fatal(1, "%s line %0d: value of %s is not finite: '%s'", path, line_number, key, text);
      seen[index] = 1;
    end
    $fclose(handle);

    for (int missing = 0; missing < PARAMETER_COUNT; missing++)
      if (!seen[missing]) $fatal(1, "%s: parameter %s is missing", path, parameter_names[missing]);
    return value[parameter_index(name)];
  endfunction

  function automatic string parameter_path();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file, give +params=FILE");
    return path;
  endfunction

  // WINDOW
  function automatic longint gcd(longint a, longint b);
    longint remainder;
    while (b != 0) begin
      remainder = a % b;
      a = b;
      b = remainder;
    end
    return a;
  endfunction

endpackage
