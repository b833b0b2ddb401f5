// Bandpass delta-sigma modulator, real-number model

module bpdsm;

  localparam int STEPS = 64;             // fine steps a clock period
  localparam int MAX_SEGMENTS = STEPS + 2;
  localparam real PI = 3.14159265358979323846;
  localparam real IMPULSE_C = 1e-12;     // ring-down charge

  // parameter file
  real   par [string];
  bit    known [string];

  // plusargs
  string params_path, out_path, ringdown_path;
  real   amp, ftone, phase;
  longint n_record, n_settle, seed;

  // resonator
  real w0, damping, omega;
  real tap_c, tap_s, vo_c, vo_s, swing;
  real x1, x2;

  // one clock period, split at the fine grid and at the pulse edges
  int  n_segments;
  real seg_start [MAX_SEGMENTS];
  real seg_len   [MAX_SEGMENTS];
  bit  seg_pulse [MAX_SEGMENTS];
  bit  seg_draw  [MAX_SEGMENTS];
  real p11 [MAX_SEGMENTS], p12 [MAX_SEGMENTS], p21 [MAX_SEGMENTS], p22 [MAX_SEGMENTS];
  real g1 [MAX_SEGMENTS], g2 [MAX_SEGMENTS];

  // noise generator
  longint unsigned rng;
  bit  have_spare;
  real spare;

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trim(string s);
    int a = 0, b = s.len() - 1;
    while (a <= b && (s[a] == " " || s[a] == "\t" || s[a] == "\n" || s[a] == "\r")) a++;
    while (b >= a && (s[b] == " " || s[b] == "\t" || s[b] == "\n" || s[b] == "\r")) b--;
    return a > b ? "" : s.substr(a, b);
  endfunction

  // Accept [sign] digits [. digits] [e [sign] digits] and nothing else.
  function automatic bit is_real(string s);
    int i = 0, digits = 0, exp_digits = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && is_digit(s[i])) begin i++; exp_digits++; end
      if (exp_digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  function automatic real to_real(string what, string s);
    real r;
    if (!is_real(s)) $fatal(1, "bpdsm: %s = '%s' is not a number", what, s);
    r = s.atoreal();
    if (r - r != 0.0) $fatal(1, "bpdsm: %s = '%s' is not finite", what, s);
    return r;
  endfunction

  function automatic longint to_count(string what, string s);
    longint v = 0;
    if (s.len() == 0 || s.len() > 18) $fatal(1, "bpdsm: %s = '%s' is not a count", what, s);
    for (int i = 0; i < s.len(); i++) begin
      if (!is_digit(s[i])) $fatal(1, "bpdsm: %s = '%s' is not a count", what, s);
      v = v * 10 + longint'(s[i]) - 48;
    end
    return v;
  endfunction

  function automatic string plusarg(string name);
    string s;
    if (!$value$plusargs({name, "=%s"}, s)) $fatal(1, "bpdsm: plusarg +%s= is missing", name);
    return s;
  endfunction

  function automatic void declare_names();
    string names [$] = '{"fs_hz", "f0_hz", "q", "zt_ohm", "tap_phase_deg", "r_in_ohm", "zo_ohm",
                         "vo_phase_deg", "vo_swing_v", "ota_a0_db", "kick_v", "t_d_s", "pulse_s",
                         "vn_in_vrthz"};
    foreach (names[i]) known[names[i]] = 1;
    for (int k = 0; k < 7; k++) begin
      known[$sformatf("thr%0d_v", k)] = 1;
      known[$sformatf("iu%0d_a", k)] = 1;
    end
  endfunction

  // Read `name = value` lines; every known name once, nothing else.
  function automatic void read_params(string path);
    int fd, eq, line_no = 0;
    string line, name, value, missing = "";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bpdsm: cannot open parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      line_no++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin line = i == 0 ? "" : line.substr(0, i - 1); break; end
      line = trim(line);
      if (line.len() == 0) continue;
      eq = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "=") begin eq = i; break; end
      if (eq < 1 || eq == line.len() - 1)
        $fatal(1, "bpdsm: %s:%0d: expected 'name = value', got '%s'", path, line_no, line);
      name = trim(line.substr(0, eq - 1));
      value = trim(line.substr(eq + 1, line.len() - 1));
      if (!known.exists(name)) $fatal(1, "bpdsm: %s:%0d: unknown parameter %s", path, line_no, name);
      if (par.exists(name)) $fatal(1, "bpdsm: %s:%0d: parameter %s given twice", path, line_no, name);
      par[name] = to_real(name, value);
    end
    $fclose(fd);
    foreach (known[k]) if (!par.exists(k)) missing = {missing, " ", k};
    if (missing.len() > 0) $fatal(1, "bpdsm: %s lacks parameter(s):%s", path, missing);
  endfunction

  function automatic void require_positive(string name);
    if (!(par[name] > 0.0)) $fatal(1, "bpdsm: %s = %g must be positive", name, par[name]);
  endfunction

  // Check the values the loop cannot run with.
  function automatic void check_params();
    string positive [$] = '{"fs_hz", "f0_hz", "zt_ohm", "r_in_ohm", "zo_ohm", "vo_swing_v", "pulse_s"};
    real period;
    if (par["q"] <= 0.0)
      $fatal(1, "bpdsm: q = %g refused: Q <= 0 is a lossless or growing resonator", par["q"]);
    if (par["q"] <= 0.5)
      $fatal(1, "bpdsm: q = %g refused: Q <= 0.5 does not ring", par["q"]);
    foreach (positive[i]) require_positive(positive[i]);
    // a dead cell (no current) is a circuit fault the model must show, not a parameter it refuses
    for (int k = 0; k < 7; k++)
      if (par[$sformatf("iu%0d_a", k)] < 0.0)
        $fatal(1, "bpdsm: iu%0d_a = %g is negative", k, par[$sformatf("iu%0d_a", k)]);
    period = 1.0 / par["fs_hz"];
    if (par["f0_hz"] >= par["fs_hz"] / 2.0)
      $fatal(1, "bpdsm: f0_hz = %g must lie below fs_hz / 2", par["f0_hz"]);
    if (par["t_d_s"] < 0.0 || par["t_d_s"] + par["pulse_s"] > period)
      $fatal(1, "bpdsm: t_d_s = %g and pulse_s = %g must keep the pulse inside one period (%g s)",
             par["t_d_s"], par["pulse_s"], period);
    if (par["vn_in_vrthz"] < 0.0) $fatal(1, "bpdsm: vn_in_vrthz = %g is negative", par["vn_in_vrthz"]);
  endfunction

  // Exact step of the resonator over h with its input u held:
  //   dx1/dt = -(w0/Q) x1 - w0 x2 + u,  dx2/dt = w0 x1
  //   x(h) = P x(0) + G u,  P = expm(M h),  G = M^-1 (P - I) [1 0]'
  function automatic void step_matrices(int j, real h);
    real e = $exp(-damping * h / 2.0), c = $cos(omega * h), s = $sin(omega * h) / omega;
    p11[j] = e * (c - damping / 2.0 * s);
    p12[j] = -e * w0 * s;
    p21[j] = e * w0 * s;
    p22[j] = e * (c + damping / 2.0 * s);
    g1[j]  = p21[j] / w0;
    g2[j]  = (1.0 - p11[j]) / w0 - damping * p21[j] / (w0 * w0);
  endfunction

  // Split the period at the fine grid and at the pulse edges.
  function automatic void build_segments(real period, real t_on, real t_off);
    real h = period / STEPS, tol = h * 1e-6, mid, edges [$];
    for (int i = 0; i <= STEPS; i++) edges.push_back(i * h);
    edges.push_back(t_on);
    edges.push_back(t_off);
    edges.sort();
    n_segments = 0;
    for (int i = 1; i < edges.size(); i++) begin
      if (edges[i] - edges[i - 1] <= tol) continue;
      mid = (edges[i] + edges[i - 1]) / 2.0;
      seg_start[n_segments] = edges[i - 1];
      seg_len[n_segments] = edges[i] - edges[i - 1];
      seg_pulse[n_segments] = mid > t_on && mid < t_off;
      seg_draw[n_segments] = $floor(mid / h) * h > edges[i - 1] - tol;
      step_matrices(n_segments, seg_len[n_segments]);
      n_segments++;
    end
  endfunction

  // Draw a Gaussian: xorshift64* uniforms, Box-Muller pairs.
  function automatic real uniform();
    rng ^= rng >> 12;
    rng ^= rng << 25;
    rng ^= rng >> 27;
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real r, t;
    if (have_spare) begin have_spare = 0; return spare; end
    r = $sqrt(-2.0 * $ln(uniform()));
    t = 2.0 * PI * uniform();
    spare = r * $sin(t);
    have_spare = 1;
    return r * $cos(t);
  endfunction

  function automatic void seed_noise(longint unsigned k);
    longint unsigned z = k + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    rng = z ^ (z >> 31);
    if (rng == 0) rng = 64'h9E3779B97F4A7C15;
    have_spare = 0;
  endfunction

  // tap = zt (w0/Q) (cos ph_t x1 - sin ph_t x2)
  function automatic real tap();
    return tap_c * x1 - tap_s * x2;
  endfunction

  // Step the states over segment j; where |V_o| passes the OTA's swing, scale them back to it.
  function automatic void advance(int j, real u);
    real y1 = p11[j] * x1 + p12[j] * x2 + g1[j] * u;
    real y2 = p21[j] * x1 + p22[j] * x2 + g2[j] * u;
    real vo = vo_c * y1 - vo_s * y2;
    if (vo > swing || vo < -swing) begin
      y1 = y1 * swing / (vo > 0.0 ? vo : -vo);
      y2 = y2 * swing / (vo > 0.0 ? vo : -vo);
    end
    x1 = y1;
    x2 = y2;
  endfunction

  // Ring-down: no loop, no tone, no noise; 1 pC over the first fine step.
  function automatic void ring_down(string path, real h);
    int fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "bpdsm: cannot write %s", path);
    step_matrices(0, h);
    $fwrite(fd, "%.17e %.17e\n", 0.0, tap());
    for (longint i = 1; i <= n_record * STEPS; i++) begin
      advance(0, i == 1 ? IMPULSE_C / h : 0.0);
      $fwrite(fd, "%.17e %.17e\n", i * h, tap());
    end
    $fclose(fd);
  endfunction

  // Run the loop and record the decisions and the tap at each sampling edge.
  function automatic void run_loop(string path, real period);
    int fd, d, d_prev = 0;
    real v, i_dac, t_mid, sigma, v_noise = 0.0, w_tone = 2.0 * PI * ftone, thr [7], iu [7];
    logic [6:0] q;
    for (int k = 0; k < 7; k++) begin
      thr[k] = par[$sformatf("thr%0d_v", k)];
      iu[k] = par[$sformatf("iu%0d_a", k)];
    end
    build_segments(period, par["t_d_s"], par["t_d_s"] + par["pulse_s"]);
    seed_noise(seed);
    // density vn held for a fine step h: sigma = vn / sqrt(2 h)
    sigma = par["vn_in_vrthz"] * $sqrt(STEPS / (2.0 * period));
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "bpdsm: cannot write %s", path);
    for (longint n = 0; n < n_settle + n_record; n++) begin

      // sample: v = tap + kick d[n-1], bit k = v > thr_k, d = 2 popcount - 7
      v = tap() + par["kick_v"] * d_prev;
      d = -7;
      i_dac = 0.0;
      for (int k = 0; k < 7; k++) begin
        q[k] = v > thr[k];
        d += q[k] ? 2 : 0;
        i_dac += q[k] ? iu[k] : -iu[k];
      end
      if (n >= n_settle) $fwrite(fd, "%b %.9e\n", q, v);

      // integrate the period: i_x = (v_in + v_noise) / r_in - p(t) sum s_k iu_k
      for (int j = 0; j < n_segments; j++) begin
        if (seg_draw[j]) v_noise = sigma * gauss();
        // hold the tone at the segment's midpoint
        t_mid = n * period + seg_start[j] + seg_len[j] / 2.0;
        advance(j, (amp * $sin(w_tone * t_mid + phase) + v_noise) / par["r_in_ohm"]
                   - (seg_pulse[j] ? i_dac : 0.0));
      end
      d_prev = d;
    end
    $fclose(fd);
  endfunction

  initial begin
    real period;

    // read plusargs and parameters
    params_path = plusarg("params");
    out_path = plusarg("out");
    amp = to_real("+amp", plusarg("amp"));
    ftone = to_real("+ftone", plusarg("ftone"));
    phase = to_real("+phase", plusarg("phase"));
    n_record = to_count("+n", plusarg("n"));
    n_settle = to_count("+settle", plusarg("settle"));
    seed = to_count("+seed", plusarg("seed"));
    if (n_record < 1) $fatal(1, "bpdsm: +n must be at least 1");
    if (amp < 0.0) $fatal(1, "bpdsm: +amp = %g is negative", amp);
    declare_names();
    read_params(params_path);
    check_params();

    // resonator, tap and OTA output
    period = 1.0 / par["fs_hz"];
    w0 = 2.0 * PI * par["f0_hz"];
    damping = w0 / par["q"];
    omega = w0 * $sqrt(1.0 - 1.0 / (4.0 * par["q"] * par["q"]));
    tap_c = par["zt_ohm"] * damping * $cos(par["tap_phase_deg"] * PI / 180.0);
    tap_s = par["zt_ohm"] * damping * $sin(par["tap_phase_deg"] * PI / 180.0);
    vo_c = par["zo_ohm"] * damping * $cos(par["vo_phase_deg"] * PI / 180.0);
    vo_s = par["zo_ohm"] * damping * $sin(par["vo_phase_deg"] * PI / 180.0);
    swing = par["vo_swing_v"];
    x1 = 0.0;
    x2 = 0.0;

    if ($value$plusargs("ringdown=%s", ringdown_path)) ring_down(ringdown_path, period / STEPS);
    else run_loop(out_path, period);
    $finish;
  end

endmodule
