// Real-number model of the frond-clock PFD, pump, filter, oscillator, dividers and calibrator.
`timescale 1ns/1fs

module fc_pll_model (
  input  wire ref_clk, pd, clamp, pfd_en, div_rst,
  input  wire [3:0] band, input wire [5:0] code,
  input  wire cal_en, charge, discharge, sample, latch,
  output reg  fb, tap250, cmp);

  localparam int MAX_POINTS = 64;
  localparam int MAX_VALUES = 16 * MAX_POINTS;
  localparam int LOG_DEPTH = 16;

  // PARAMETERS
  real vdd, fref, n_div, t_reset, static_offset;
  real dn_limit;      // widest dn the PFD's limiter passes without a reference edge (s)
  real icp_up, icp_dn;
  real icp_vctrl [0:MAX_POINTS-1];
  real icp_up_table [0:MAX_POINTS-1];
  real icp_dn_table [0:MAX_POINTS-1];
  int  icp_points;  // 0 when the scalar currents are used
  real r_table [0:63];
  real tau_table [0:63];
  real cz, c2, vmid, freq_shift, v_a, cmp_offset;
  real vco_vctrl [0:MAX_POINTS-1];
  real vco_freq [0:MAX_VALUES-1];  // band-major, vco_points a band
  int  vco_points;
  real start_vcz, start_vctrl, start_first_fb;
  reg  ready = 1'b0;

  // STATE
  real vctrl, vcz, freq, vhold;
  real t_state;       // time of vctrl, vcz and phase (s)
  real phase;         // oscillator cycles since the last divider tick
  real quarter;       // oscillator cycles a divider tick
  real icp_net, r_filter, pfd_ref_delay, pfd_fb_delay;
  int  tick_count, tick_generation, tick_request;
  int  reset_generation, reset_request;
  int  limit_generation, limit_request;
  real limit_due = -1.0;
  bit  limit_hold;    // limiter holding the PFD in reset until ref is high with fb low
  real tick_due = -1.0, reset_due = -1.0;  // ns, -1 when none is pending
  int  band_state;
  bit  clamp_state, pd_state, div_rst_state;
  reg  up = 1'b0, dn = 1'b0;
  reg  ref_pfd = 1'b0, fb_pfd = 1'b0;
  real vp, vp_time;
  bit  charging;
  int  replica_code;

  // PARAMETER FILE
  // Each line holds a key, a value count and the values. Lines starting with # are comments.
  reg [8*32-1:0] word;  // a case on a string fails in Icarus 13

  task automatic expect_count(input string key, input int count, input int wanted);
    if (count != wanted)
      $fatal(1, "fc_pll_model: %s has %0d values, %0d expected", key, count, wanted);
  endtask

  task automatic load_params;
    string path, key, rest;
    int fd, rc, count, i, found_count;
    real value;
    real values [0:MAX_VALUES-1];
    bit have_vdd, have_fref, have_n_div, have_t_reset, have_static_offset, have_icp_up;
    bit have_icp_dn, have_icp_vctrl, have_icp_up_table, have_icp_dn_table, have_r_table;
    bit have_tau_table, have_cz, have_c2, have_vmid, have_v_a, have_cmp_offset;
    bit have_vco_vctrl, have_vco_freq, have_start_vcz, have_start_vctrl;
    int icp_up_count, icp_dn_count, vco_freq_count;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "fc_pll_model: no +model_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fc_pll_model: cannot open %s", path);

    freq_shift = 0.0;
    dn_limit = 0.55e-9;  // dn at the loss of the reference, bench clamp at tt
    start_first_fb = -1.0;
    icp_points = 0;
    found_count = 0;
    forever begin
      rc = $fscanf(fd, "%s", word);
      if (rc != 1) break;
      key = $sformatf("%0s", word);
      if (key.substr(0, 0) == "#") begin
        rc = $fgets(rest, fd);
        continue;
      end
      rc = $fscanf(fd, "%d", count);
      if (rc != 1 || count < 1 || count > MAX_VALUES)
        $fatal(1, "fc_pll_model: %s: bad value count in %s", key, path);
      for (i = 0; i < count; i++) begin
        rc = $fscanf(fd, "%g", value);
        if (rc != 1) $fatal(1, "fc_pll_model: %s: value %0d unreadable in %s", key, i, path);
        values[i] = value;
      end
      found_count++;

      case (word)
        "vdd":           begin expect_count(key, count, 1); vdd = values[0]; have_vdd = 1; end
        "fref":          begin expect_count(key, count, 1); fref = values[0]; have_fref = 1; end
        "n_div":         begin expect_count(key, count, 1); n_div = values[0]; have_n_div = 1; end
        "t_reset":       begin expect_count(key, count, 1); t_reset = values[0]; have_t_reset = 1; end
        "static_offset": begin expect_count(key, count, 1); static_offset = values[0]; have_static_offset = 1; end
        "icp_up":        begin expect_count(key, count, 1); icp_up = values[0]; have_icp_up = 1; end
        "icp_dn":        begin expect_count(key, count, 1); icp_dn = values[0]; have_icp_dn = 1; end
        "cz":            begin expect_count(key, count, 1); cz = values[0]; have_cz = 1; end
        "c2":            begin expect_count(key, count, 1); c2 = values[0]; have_c2 = 1; end
        "vmid":          begin expect_count(key, count, 1); vmid = values[0]; have_vmid = 1; end
        "freq_shift":    begin expect_count(key, count, 1); freq_shift = values[0]; end
        "dn_limit":      begin expect_count(key, count, 1); dn_limit = values[0]; end
        "v_a":           begin expect_count(key, count, 1); v_a = values[0]; have_v_a = 1; end
        "cmp_offset":    begin expect_count(key, count, 1); cmp_offset = values[0]; have_cmp_offset = 1; end
        "start_vcz":     begin expect_count(key, count, 1); start_vcz = values[0]; have_start_vcz = 1; end
        "start_vctrl":   begin expect_count(key, count, 1); start_vctrl = values[0]; have_start_vctrl = 1; end
        "start_first_fb": begin expect_count(key, count, 1); start_first_fb = values[0]; end
        "r_table": begin
          expect_count(key, count, 64);
          for (i = 0; i < 64; i++) r_table[i] = values[i];
          have_r_table = 1;
        end
        "tau_table": begin
          expect_count(key, count, 64);
          for (i = 0; i < 64; i++) tau_table[i] = values[i];
          have_tau_table = 1;
        end
        "icp_vctrl": begin
          if (count > MAX_POINTS) expect_count(key, count, MAX_POINTS);
          for (i = 0; i < count; i++) icp_vctrl[i] = values[i];
          icp_points = count;
          have_icp_vctrl = 1;
        end
        "icp_up_table": begin
          if (count > MAX_POINTS) expect_count(key, count, MAX_POINTS);
          for (i = 0; i < count; i++) icp_up_table[i] = values[i];
          icp_up_count = count;
          have_icp_up_table = 1;
        end
        "icp_dn_table": begin
          if (count > MAX_POINTS) expect_count(key, count, MAX_POINTS);
          for (i = 0; i < count; i++) icp_dn_table[i] = values[i];
          icp_dn_count = count;
          have_icp_dn_table = 1;
        end
        "vco_vctrl": begin
          if (count < 2 || count > MAX_POINTS) expect_count(key, count, MAX_POINTS);
          for (i = 0; i < count; i++) vco_vctrl[i] = values[i];
          vco_points = count;
          have_vco_vctrl = 1;
        end
        "vco_freq": begin
          for (i = 0; i < count; i++) vco_freq[i] = values[i];
          vco_freq_count = count;
          have_vco_freq = 1;
        end
        default: $fatal(1, "fc_pll_model: unknown key %s in %s", key, path);
      endcase
    end
    if (!$feof(fd)) $fatal(1, "fc_pll_model: unreadable text after %0d keys in %s", found_count, path);
    $fclose(fd);

    // required keys
    if (!(have_vdd && have_fref && have_n_div && have_t_reset && have_static_offset
          && have_r_table && have_tau_table && have_cz && have_c2 && have_vmid && have_v_a
          && have_cmp_offset && have_vco_vctrl && have_vco_freq))
      $fatal(1, "fc_pll_model: %s lacks a required key", path);
    if (have_icp_vctrl || have_icp_up_table || have_icp_dn_table) begin
      if (!(have_icp_vctrl && have_icp_up_table && have_icp_dn_table))
        $fatal(1, "fc_pll_model: icp_vctrl, icp_up_table and icp_dn_table go together");
      expect_count("icp_up_table", icp_up_count, icp_points);
      expect_count("icp_dn_table", icp_dn_count, icp_points);
    end else if (!(have_icp_up && have_icp_dn))
      $fatal(1, "fc_pll_model: %s lacks icp_up and icp_dn", path);
    expect_count("vco_freq", vco_freq_count, 16 * vco_points);

    // sanity
    for (i = 1; i < vco_points; i++)
      if (vco_vctrl[i] <= vco_vctrl[i-1]) $fatal(1, "fc_pll_model: vco_vctrl not ascending");
    for (i = 1; i < icp_points; i++)
      if (icp_vctrl[i] <= icp_vctrl[i-1]) $fatal(1, "fc_pll_model: icp_vctrl not ascending");
    for (i = 0; i < 64; i++)
      if (r_table[i] <= 0.0 || tau_table[i] <= 0.0)
        $fatal(1, "fc_pll_model: r_table and tau_table must be positive");
    if (cz <= 0.0 || c2 <= 0.0 || n_div <= 0.0 || fref <= 0.0 || t_reset < 0.0)
      $fatal(1, "fc_pll_model: cz, c2, n_div, fref must be positive and t_reset not negative");

    if (!have_start_vctrl) start_vctrl = vmid;
    if (!have_start_vcz) start_vcz = start_vctrl;
  endtask

  // TABLES
  function automatic real interpolate_icp(input real v, input bit source);
    int j;
    real x0, x1, y0, y1;
    if (v <= icp_vctrl[0]) return source ? icp_up_table[0] : icp_dn_table[0];
    if (v >= icp_vctrl[icp_points-1])
      return source ? icp_up_table[icp_points-1] : icp_dn_table[icp_points-1];
    for (j = 0; j < icp_points - 2; j++)
      if (v < icp_vctrl[j+1]) break;
    x0 = icp_vctrl[j];
    x1 = icp_vctrl[j+1];
    y0 = source ? icp_up_table[j] : icp_dn_table[j];
    y1 = source ? icp_up_table[j+1] : icp_dn_table[j+1];
    return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
  endfunction

  function automatic real source_current(input real v);
    return (icp_points > 0) ? interpolate_icp(v, 1'b1) : icp_up;
  endfunction

  function automatic real sink_current(input real v);
    return (icp_points > 0) ? interpolate_icp(v, 1'b0) : icp_dn;
  endfunction

  // Segment -1 and vco_points-1 are the flat ends of the tuning table.
  function automatic int segment(input real v);
    int j;
    if (v < vco_vctrl[0]) return -1;
    for (j = 0; j < vco_points - 1; j++)
      if (v < vco_vctrl[j+1]) return j;
    return vco_points - 1;
  endfunction

  function automatic real table_slope(input int j);
    int base;
    base = band_state * vco_points;
    if (j < 0 || j >= vco_points - 1) return 0.0;
    return (vco_freq[base+j+1] - vco_freq[base+j]) / (vco_vctrl[j+1] - vco_vctrl[j]);
  endfunction

  function automatic real table_intercept(input int j);
    int base;
    base = band_state * vco_points;
    if (j < 0) return vco_freq[base] + freq_shift;
    if (j >= vco_points - 1) return vco_freq[base+vco_points-1] + freq_shift;
    return vco_freq[base+j] - table_slope(j) * vco_vctrl[j] + freq_shift;
  endfunction

  function automatic real vco_frequency(input real v);
    int j;
    j = segment(v);
    return table_intercept(j) + table_slope(j) * v;
  endfunction

  // FILTER PATH BETWEEN EVENTS
  // vctrl-Cz-R-vss with C2 across it, fed by icp_net. The charge grows at icp_net and the
  // difference vctrl - vcz settles to path_settled with tau = R Cz C2 / (Cz + C2), so
  // vctrl(t) = vctrl + path_ramp t + path_swing (1 - exp(-t / tau)).
  real path_tau, path_ramp, path_swing, path_settled, path_peak, path_peak_vctrl;
  real segment_low, segment_high, segment_intercept, segment_slope;

  task automatic prepare_path;
    int j;
    real ratio;
    if (clamp_state) begin
      vctrl = vmid;
      vcz = vmid;
    end
    path_tau = r_filter * cz * c2 / (cz + c2);
    path_ramp = clamp_state ? 0.0 : icp_net / (cz + c2);
    path_settled = clamp_state ? 0.0 : icp_net * r_filter * cz / (cz + c2);
    path_swing = cz / (cz + c2) * (path_settled - (vctrl - vcz));

    // vctrl has at most one extremum between events
    ratio = (path_swing != 0.0) ? -path_ramp * path_tau / path_swing : 0.0;
    path_peak = (ratio > 0.0 && ratio < 1.0) ? -path_tau * $ln(ratio) : -1.0;
    path_peak_vctrl = (path_peak > 0.0) ? path_vctrl(path_peak) : vctrl;

    j = segment(vctrl);
    segment_low = (j < 0) ? -1e30 : vco_vctrl[j];
    segment_high = (j >= vco_points - 1) ? 1e30 : vco_vctrl[j+1];
    segment_slope = table_slope(j);
    segment_intercept = table_intercept(j);
    freq = pd_state ? 0.0 : segment_intercept + segment_slope * vctrl;
  endtask

  function automatic real path_vctrl(input real t);
    return vctrl + path_ramp * t + path_swing * (1.0 - $exp(-t / path_tau));
  endfunction

  // OSCILLATOR PHASE
  bit path_in_segment;  // set by segment_gain

  // Exact while the path stays in the table segment it starts in; path_in_segment says so.
  function automatic real segment_gain(input real t);
    real decay, v_end;
    decay = $exp(-t / path_tau);
    v_end = vctrl + path_ramp * t + path_swing * (1.0 - decay);
    path_in_segment = v_end >= segment_low && v_end < segment_high
      && (path_peak < 0.0 || path_peak >= t
          || (path_peak_vctrl >= segment_low && path_peak_vctrl < segment_high));
    return segment_intercept * t + segment_slope * (vctrl * t + 0.5 * path_ramp * t * t
           + path_swing * (t - path_tau * (1.0 - decay)));
  endfunction

  function automatic real path_area(input real t);
    return vctrl * t + 0.5 * path_ramp * t * t + path_swing * (t - path_tau * (1.0 - $exp(-t / path_tau)));
  endfunction

  function automatic real path_slope(input real t);
    return path_ramp + path_swing / path_tau * $exp(-t / path_tau);
  endfunction

  // time in [start, stop] where a monotone stretch of the path meets level
  function automatic real path_crossing(input real level, input real start, input real stop);
    real low, high, t, error, slope, next;
    int i;
    bit rising;
    rising = path_vctrl(stop) > path_vctrl(start);
    low = start;
    high = stop;
    t = 0.5 * (start + stop);
    for (i = 0; i < 100; i++) begin
      error = path_vctrl(t) - level;
      if ((error > 0.0) == rising) high = t;
      else low = t;
      if (high - low < 1e-18 || (error < 1e-12 && error > -1e-12)) return t;
      slope = path_slope(t);
      next = (slope != 0.0) ? t - error / slope : low;
      t = (next > low && next < high) ? next : 0.5 * (low + high);
    end
    return t;
  endfunction

  // f(vctrl) over [start, stop] while the path stays in segment j
  function automatic real piece_gain(input int j, input real start, input real stop);
    return table_intercept(j) * (stop - start) + table_slope(j) * (path_area(stop) - path_area(start));
  endfunction

  // Where the path crosses table points, it is cut there, on each side of its extremum.
  function automatic real phase_gain(input real dt);
    real gain, start, stop, cut;
    real ends [0:2];
    int piece, pieces, j, j_end;
    if (dt <= 0.0) return 0.0;
    gain = segment_gain(dt);
    if (path_in_segment) return gain;

    ends[0] = 0.0;
    pieces = 1;
    if (path_peak > 0.0 && path_peak < dt) begin
      ends[1] = path_peak;
      pieces = 2;
    end
    ends[pieces] = dt;
    gain = 0.0;
    for (piece = 0; piece < pieces; piece++) begin
      start = ends[piece];
      stop = ends[piece+1];
      j = segment(path_vctrl(start));
      j_end = segment(path_vctrl(stop));
      while (j != j_end) begin
        if (j_end > j) begin
          cut = path_crossing(vco_vctrl[j+1], start, stop);
          gain += piece_gain(j, start, cut);
          j++;
        end else begin
          cut = path_crossing(vco_vctrl[j], start, stop);
          gain += piece_gain(j, start, cut);
          j--;
        end
        start = cut;
      end
      gain += piece_gain(j, start, stop);
    end
    return gain;
  endfunction

  // Newton on the phase with a bisection guard; -1 when the oscillator is stopped
  function automatic real time_to_phase(input real target);
    real t, low, high, error, f, next;
    int i;
    bit exact;
    if (target <= 0.0) return 0.0;
    if (freq <= 0.0) return -1.0;
    t = target / freq;
    low = 0.0;
    high = -1.0;
    exact = 1'b1;
    for (i = 0; i < 80; i++) begin
      error = exact ? segment_gain(t) - target : phase_gain(t) - target;
      if (exact && !path_in_segment) begin
        exact = 1'b0;
        error = phase_gain(t) - target;
      end
      if (error > 0.0) high = t;
      else low = t;
      if (error < 1e-9 && error > -1e-9) return t;
      f = exact ? segment_intercept + segment_slope * path_vctrl(t) : vco_frequency(path_vctrl(t));
      next = (f > 0.0) ? t - error / f : -1.0;
      if (next <= low || (high >= 0.0 && next >= high))
        next = (high >= 0.0) ? 0.5 * (low + high) : 2.0 * t;
      t = next;
      if (t > 1.0) return -1.0;
    end
    return t;
  endfunction

  // STATE UPDATE
  function automatic real now_s;
    return $realtime * 1e-9;
  endfunction

  task automatic advance;
    real dt, vctrl_next;
    dt = now_s() - t_state;
    if (dt > 0.0) begin
      if (!pd_state && !div_rst_state) phase += phase_gain(dt);
      vctrl_next = path_vctrl(dt);
      vcz = vctrl_next - (path_settled + (vctrl - vcz - path_settled) * $exp(-dt / path_tau));
      vctrl = vctrl_next;

      // pump compliance at the rails
      if (vctrl > vdd) vctrl = vdd;
      if (vctrl < 0.0) vctrl = 0.0;
      t_state = now_s();
      prepare_path();
    end
  endtask

  // The loop settles where the PFD sees zero net charge. The pump's own zero sits at
  // t_reset (up - dn) / min(up, dn); the rest of static_offset is a delay on one PFD input.
  task automatic pump_update;
    real source, sink, own_offset, shift;
    source = source_current(vctrl);
    sink = sink_current(vctrl);
    icp_net = (up ? source : 0.0) - (dn ? sink : 0.0);
    own_offset = 0.0;
    if (source > 0.0 && sink > 0.0)
      own_offset = t_reset * (source - sink) / ((source < sink) ? source : sink);
    shift = static_offset - own_offset;
    pfd_fb_delay = (shift > 0.0) ? shift * 1e9 : 0.0;
    pfd_ref_delay = (shift < 0.0) ? -shift * 1e9 : 0.0;
    prepare_path();
  endtask

  // Superseded requests still mature, so a request acts only at the due time of the latest.
  // Two may mature in the same femtosecond, in either order.
  task automatic schedule_tick;
    real wait_s;
    tick_due = -1.0;
    if (!pd_state && !div_rst_state) begin
      wait_s = time_to_phase(quarter - phase);
      if (wait_s >= 0.0) begin
        tick_generation++;
        tick_due = $realtime + wait_s * 1e9;
        tick_request <= #(wait_s * 1e9) tick_generation;
      end
    end
  endtask

  task automatic latch_inputs;
    clamp_state = (clamp === 1'b1);
    pd_state = (pd === 1'b1);
    div_rst_state = (div_rst === 1'b1);
    if (div_rst_state) begin
      phase = 0.0;
      tick_count = 0;
      tap250 = 1'b0;
      fb = 1'b0;
    end
    if (!$isunknown(band)) band_state = band;
    if (!$isunknown(code)) r_filter = r_table[code];
    pump_update();
  endtask

  // PHASE LOG
  int  log_fd = 0;
  real pending_ref [0:LOG_DEPTH-1];
  real pending_vctrl [0:LOG_DEPTH-1];
  real pending_prev [0:LOG_DEPTH-1];
  int  pending_count = 0;
  real last_fb_rise = -1.0;

  function automatic void write_pending(input real next_fb);
    int i;
    real error;
    for (i = 0; i < pending_count; i++) begin
      if (pending_prev[i] >= 0.0 && (next_fb < 0.0
          || pending_ref[i] - pending_prev[i] <= next_fb - pending_ref[i]))
        error = pending_ref[i] - pending_prev[i];
      else if (next_fb >= 0.0)
        error = pending_ref[i] - next_fb;
      else
        $fatal(1, "fc_pll_model: reference edge at %.6e s with no feedback edge", pending_ref[i]);
      $fdisplay(log_fd, "%.12e %.6e %.6f", pending_ref[i], error, pending_vctrl[i]);
    end
    pending_count = 0;
  endfunction

  always @(posedge ref_clk) if (ready && log_fd != 0 && pfd_en === 1'b1) begin
    advance();
    if (pending_count == LOG_DEPTH) write_pending(-1.0);
    pending_ref[pending_count] = now_s();
    pending_vctrl[pending_count] = vctrl;
    pending_prev[pending_count] = last_fb_rise;
    pending_count++;
  end

  final if (log_fd != 0) begin
    if (pending_count > 0 && last_fb_rise >= 0.0) write_pending(-1.0);
    $fclose(log_fd);
  end

  // START
  initial begin
    string log_path;
    real first_gain, position;
    load_params();
    if ($value$plusargs("phase_log=%s", log_path)) begin
      log_fd = $fopen(log_path, "w");
      if (log_fd == 0) $fatal(1, "fc_pll_model: cannot write %s", log_path);
    end
    quarter = n_div / 4.0;
    vctrl = start_vctrl;
    vcz = start_vcz;
    t_state = 0.0;
    phase = 0.0;
    tick_count = 0;
    fb = 1'b0;
    tap250 = 1'b0;
    cmp = 1'b0;
    vp = 0.0;
    vhold = 0.0;
    band_state = 0;
    r_filter = r_table[0];

    // Inputs are taken 1 fs in, after the top has set them at time 0.
    #(1e-6);
    latch_inputs();

    // Set the divider so that fb rises at start_first_fb (fb rises on the step from tick 1 to 2).
    if (start_first_fb >= 0.0 && !div_rst_state && !pd_state) begin
      first_gain = phase_gain(start_first_fb);
      position = 2.0 * quarter - first_gain;
      position = position - 4.0 * quarter * $floor(position / (4.0 * quarter));
      tick_count = $rtoi($floor(position / quarter));
      if (tick_count > 3) tick_count = 3;
      phase = position - tick_count * quarter;
      tap250 = tick_count[0];
      fb = tick_count[1];
    end
    ready = 1'b1;
    schedule_tick();
  end

  // DIVIDERS
  always @(tick_request) if (ready && tick_due >= 0.0 && $realtime >= tick_due - 1e-6) begin
    advance();
    phase -= quarter;
    tick_count = (tick_count + 1) % 4;
    tap250 = tick_count[0];
    fb = tick_count[1];
    if (tick_count == 2) begin
      last_fb_rise = now_s();
      if (log_fd != 0 && pending_count > 0) write_pending(last_fb_rise);
    end
    schedule_tick();
  end

  always @(clamp or pd or div_rst or band or code) if (ready) begin
    advance();
    latch_inputs();
    schedule_tick();
  end

  // PFD AND PUMP
  always @(ref_clk) ref_pfd <= #(pfd_ref_delay) ref_clk;
  always @(fb) fb_pfd <= #(pfd_fb_delay) fb;

  task automatic pfd_both_set;
    reset_generation++;
    reset_due = $realtime + t_reset * 1e9;
    reset_request <= #(t_reset * 1e9) reset_generation;
  endtask

  // The limiter ends a dn that has had no reference edge for dn_limit and holds the PFD in
  // reset until ref is high while fb is low. That swallows the reference edge that was
  // missing, so a wide fb lead gives dn_limit of dn a cycle and no up.
  task automatic limit_arm;
    limit_generation++;
    limit_due = $realtime + dn_limit * 1e9;
    limit_request <= #(dn_limit * 1e9) limit_generation;
  endtask

  always @(limit_request) if (ready && limit_due >= 0.0 && $realtime >= limit_due - 1e-6) begin
    limit_due = -1.0;
    if (dn && !up && pfd_en === 1'b1) begin
      advance();
      dn = 1'b0;
      limit_hold = 1'b1;
      pump_update();
      schedule_tick();
    end
  end

  always @(posedge ref_pfd)
    if (limit_hold) begin
      if (fb_pfd === 1'b0) limit_hold = 1'b0;
    end else if (ready && pfd_en === 1'b1 && !up) begin
      advance();
      up = 1'b1;
      if (dn) pfd_both_set();
      pump_update();
      schedule_tick();
    end

  always @(posedge fb_pfd) if (ready && pfd_en === 1'b1 && !dn && !limit_hold) begin
    advance();
    dn = 1'b1;
    if (up) pfd_both_set();
    else limit_arm();
    pump_update();
    schedule_tick();
  end

  always @(negedge fb_pfd) if (ref_pfd === 1'b1) limit_hold = 1'b0;

  always @(reset_request) if (ready && reset_due >= 0.0 && $realtime >= reset_due - 1e-6) begin
    reset_due = -1.0;
    advance();
    up = 1'b0;
    dn = 1'b0;
    pump_update();
    schedule_tick();
  end

  always @(pfd_en) if (ready && pfd_en !== 1'b1 && (up || dn)) begin
    advance();
    up = 1'b0;
    dn = 1'b0;
    reset_due = -1.0;
    pump_update();
    schedule_tick();
  end

  // REPLICA, SAMPLER AND COMPARATOR
  task automatic replica_update;
    if (charging && discharge !== 1'b1)
      vp = vp * $exp(-(now_s() - vp_time) / tau_table[replica_code]);
    vp_time = now_s();
  endtask

  always @(code) begin
    replica_update();
    if (!$isunknown(code)) replica_code = code;
  end

  always @(posedge discharge) begin
    replica_update();
    vp = 0.0;
  end

  always @(posedge charge) begin
    replica_update();
    if (discharge !== 1'b1) begin
      vp = v_a;
      charging = 1'b1;
    end
  end

  always @(negedge charge) begin
    replica_update();
    charging = 1'b0;
  end

  always @(negedge sample) begin
    replica_update();
    vhold = vp;
  end

  always @(posedge latch) begin
    replica_update();
    if (sample === 1'b1) vhold = vp;
    if (cal_en === 1'b1) cmp = (vhold > 0.2 * v_a + cmp_offset);
  end

  always @(cal_en) if (cal_en !== 1'b1) cmp = 1'b0;

endmodule
