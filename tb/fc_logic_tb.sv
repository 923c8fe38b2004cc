// Self-checking bench of fc_ctrl closed around the real-number model of the analog part.
`timescale 1ns/1fs

module fc_logic_tb;

  localparam real T_LOGIC = 16.0;          // ns, ref/2
  localparam real T_CAL = 128.0;           // ns, one SAR period
  localparam real WINDOW = 1024.0;         // ns, 128 reference cycles
  localparam real RESET_RELEASE = 100.0;
  localparam real LOCK_LIMIT = 15000.0;    // ns from rst_n release
  localparam integer RELOCK_WINDOWS = 32;  // clean windows that declare lock once lol has risen
  localparam real RELOCK_LIMIT = 40960.0;  // ns, 40 windows
  localparam real STUCK_LOCK_LIMIT = 30000.0;  // ns, the end code leaves the filter off its trim
  localparam real EPSILON = 0.001;         // ns, to read a level just after or before an edge
  localparam integer MAX_EDGES = 2048;

  localparam integer CMP_MODEL = 0;
  localparam integer CMP_LOW = 1;
  localparam integer CMP_HIGH = 2;
  localparam integer CMP_THRESHOLD = 3;

  // SPI ADDRESSES AND BITS
  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_BAND_SET = 4'd1;
  localparam logic [3:0] ADDR_CODE_SET = 4'd2;
  localparam logic [3:0] ADDR_STATUS = 4'd3;
  localparam logic [3:0] ADDR_BAND = 4'd4;
  localparam logic [3:0] ADDR_CODE = 4'd5;
  localparam logic [3:0] ADDR_COUNT = 4'd6;
  localparam integer CTRL_CAL_SKIP = 0;
  localparam integer CTRL_BAND_FORCE = 1;
  localparam integer CTRL_CODE_FORCE = 2;
  localparam integer CTRL_RESTART = 3;
  localparam integer STATUS_LOCK = 0;
  localparam integer STATUS_LOL = 1;
  localparam integer STATUS_CAL_FAIL = 3;
  localparam integer STATUS_BAND_FAIL = 4;
  localparam integer STATUS_DONE = 5;

  // DUT, MODEL AND SOURCES
  wire ref_clk, grid;
  reg  rst_n;                              // falls from unknown, so every reset flop sees the edge
  wire spi_csb, spi_sclk, spi_mosi, spi_miso;
  wire [3:0] band;
  wire [5:0] code;
  wire clamp, pfd_en, div_rst, cal_en, charge, discharge, sample, latch, pd;
  wire lock, lol, ref_lost;
  wire model_fb, model_tap250, model_cmp;
  wire bench_fb, bench_tap250;
  reg  use_bench_divider = 1'b0;
  integer cmp_mode = CMP_MODEL;
  integer cmp_threshold = 40;              // code above which the bench's comparator reads tau long

  wire fb = use_bench_divider ? bench_fb : model_fb;
  wire tap250 = use_bench_divider ? bench_tap250 : model_tap250;
  wire cmp = cmp_mode == CMP_MODEL ? model_cmp :
             cmp_mode == CMP_HIGH ? 1'b1 :
             cmp_mode == CMP_LOW ? 1'b0 : (code > cmp_threshold);

  fc_tb_reference reference (.ref_clk(ref_clk), .grid(grid));
  fc_tb_divider divider (.fb(bench_fb), .tap250(bench_tap250));
  fc_tb_spi spi (.timebase(grid), .csb(spi_csb), .sclk(spi_sclk), .mosi(spi_mosi),
                 .miso(spi_miso));

  fc_ctrl dut (
    .ref_clk(ref_clk), .fb(fb), .tap250(tap250), .rst_n(rst_n),
    .spi_csb(spi_csb), .spi_sclk(spi_sclk), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .band(band), .code(code), .clamp(clamp), .pfd_en(pfd_en), .div_rst(div_rst),
    .cal_en(cal_en), .charge(charge), .discharge(discharge), .sample(sample), .latch(latch),
    .cmp(cmp), .pd(pd), .lock(lock), .lol(lol), .ref_lost(ref_lost));

  // The model is powered down while the bench divider stands in for it, to save run time.
  fc_pll_model model (
    .ref_clk(ref_clk), .pd(pd | use_bench_divider), .clamp(clamp), .pfd_en(pfd_en),
    .div_rst(div_rst), .band(band), .code(code), .cal_en(cal_en), .charge(charge),
    .discharge(discharge), .sample(sample), .latch(latch),
    .fb(model_fb), .tap250(model_tap250), .cmp(model_cmp));

  // CASE RESULT
  string case_name;
  integer miss_count = 0;
  string first_miss = "";

  task automatic miss(input string why);
    $display("  miss at %0.3f ns: %s", $realtime, why);
    if (miss_count == 0)
      first_miss = why;
    miss_count = miss_count + 1;
  endtask

  task automatic finish_case;
    if (miss_count == 0)
      $display("CASE %s PASS", case_name);
    else
      $display("CASE %s MISS %s (%0d misses)", case_name, first_miss, miss_count);
    $finish;
  endtask

  // EXPECTED VALUES
  integer expect_band = -1;
  integer expect_band_alt = -1;            // a neighbour within one count of the nearest band
  integer expect_code = -1;
  integer off_band = -1;
  real limit_ns = 40000.0;

  function automatic logic band_expected(input integer value);
    band_expected = value === expect_band || value === expect_band_alt;
  endfunction

  // CALIBRATION EDGE SCHEDULE
  integer rise_cycle [0:3];
  integer fall_cycle [0:3];
  string schedule_name [0:3];

  task automatic read_schedule(input string path);
    integer fd, status, character, rise, fall, index, found;
    reg [8*16-1:0] word;
    string header;
    found = 0;
    schedule_name[0] = "charge";
    schedule_name[1] = "sample";
    schedule_name[2] = "latch";
    schedule_name[3] = "discharge";
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open edge schedule %s", path);
    status = $fscanf(fd, "%s\n", header);
    if (status != 1 || header != "signal,rise,fall")
      $fatal(1, "%s: header is not signal,rise,fall", path);
    while (!$feof(fd)) begin
      word = 0;
      character = $fgetc(fd);
      while (character != "," && character != -1 && character != "\n") begin
        word = {word[8*15-1:0], character[7:0]};
        character = $fgetc(fd);
      end
      if (character == -1 && word == 0)
        break;
      if (character != ",")
        $fatal(1, "%s: line without fields", path);
      status = $fscanf(fd, "%d,%d\n", rise, fall);
      if (status != 2)
        $fatal(1, "%s: garbled cycles after %0s", path, word);
      index = word == "charge" ? 0 : word == "sample" ? 1 : word == "latch" ? 2 :
              word == "discharge" ? 3 : -1;
      if (index < 0 || rise < 0 || rise > 7 || fall <= rise || fall > 8)
        $fatal(1, "%s: bad row %0s,%0d,%0d", path, word, rise, fall);
      rise_cycle[index] = rise;
      fall_cycle[index] = fall;
      found = found | (1 << index);
    end
    $fclose(fd);
    if (found != 15)
      $fatal(1, "%s: a calibrator signal is missing", path);
  endtask

  // EDGE RECORDING
  // Index 0-3 the schedule's signals, 4 cal_en, 5 cmp; code is kept on its own.
  reg  recording = 1'b0;
  real edge_time [0:5][0:MAX_EDGES-1];
  reg  edge_level [0:5][0:MAX_EDGES-1];
  integer edge_count [0:5];
  real code_time [0:MAX_EDGES-1];
  reg  [5:0] code_value [0:MAX_EDGES-1];
  integer code_count = 0;

  task automatic record(input integer index, input logic level);
    if (recording && edge_count[index] < MAX_EDGES) begin
      edge_time[index][edge_count[index]] = $realtime;
      edge_level[index][edge_count[index]] = level;
      edge_count[index] = edge_count[index] + 1;
    end
  endtask

  task automatic start_recording;
    integer index;
    for (index = 0; index < 6; index = index + 1)
      edge_count[index] = 0;
    code_count = 0;
    recording = 1'b1;
    record(0, charge);
    record(1, sample);
    record(2, latch);
    record(3, discharge);
    record(4, cal_en);
    record(5, cmp);
    code_time[0] = $realtime;
    code_value[0] = code;
    code_count = 1;
  endtask

  always @(charge) record(0, charge);
  always @(sample) record(1, sample);
  always @(latch) record(2, latch);
  always @(discharge) record(3, discharge);
  always @(cal_en) record(4, cal_en);
  always @(cmp) record(5, cmp);
  always @(code)
    if (recording && code_count < MAX_EDGES) begin
      code_time[code_count] = $realtime;
      code_value[code_count] = code;
      code_count = code_count + 1;
    end

  function automatic logic level_at(input integer index, input real when);
    integer position;
    level_at = 1'bx;
    for (position = 0; position < edge_count[index]; position = position + 1)
      if (edge_time[index][position] <= when)
        level_at = edge_level[index][position];
  endfunction

  function automatic logic [5:0] code_at(input real when);
    integer position;
    code_at = 6'bx;
    for (position = 0; position < code_count; position = position + 1)
      if (code_time[position] <= when)
        code_at = code_value[position];
  endfunction

  function automatic logic on_logic_edge(input real when, input real origin);
    real cycles;
    cycles = (when - origin) / T_LOGIC;
    on_logic_edge = (cycles - $floor(cycles + 0.5)) * T_LOGIC < 0.0005 &&
                    (cycles - $floor(cycles + 0.5)) * T_LOGIC > -0.0005;
  endfunction

  // SCHEDULE AND SAR CHECK
  // Cycle 0 of a period is the logic edge on which charge falls, so the first period is
  // placed one T before the first fall of charge.
  task automatic check_schedule;
    real first_fall, cal_rise, cal_fall, period_start, when;
    integer index, position, cycle, period, bit_under_test, errors;
    logic expected, actual, comparator;
    logic [5:0] code_before, code_after, wanted;
    first_fall = -1.0;
    cal_rise = -1.0;
    cal_fall = -1.0;
    errors = 0;
    for (position = 1; position < edge_count[0]; position = position + 1)
      if (first_fall < 0.0 && edge_level[0][position] === 1'b0 &&
          edge_level[0][position - 1] === 1'b1)
        first_fall = edge_time[0][position];
    for (position = 0; position < edge_count[4]; position = position + 1) begin
      if (cal_rise < 0.0 && edge_level[4][position] === 1'b1)
        cal_rise = edge_time[4][position];
      else if (cal_rise >= 0.0 && cal_fall < 0.0 && edge_level[4][position] === 1'b0)
        cal_fall = edge_time[4][position];
    end
    if (first_fall < 0.0 || cal_rise < 0.0 || cal_fall < 0.0) begin
      miss("no complete calibration (charge never fell or cal_en never rose and fell)");
      return;
    end
    period_start = first_fall - T_CAL;
    if (cal_rise > period_start + 2 * T_LOGIC + EPSILON)
      miss($sformatf("cal_en rose %0.1f ns after the first period began", cal_rise - period_start));

    // edges on the logic grid
    for (index = 0; index < 4; index = index + 1)
      for (position = 1; position < edge_count[index]; position = position + 1) begin
        when = edge_time[index][position];
        if (when >= cal_rise && when <= cal_fall && !on_logic_edge(when, period_start)) begin
          miss($sformatf("%s moved off the logic clock's edges", schedule_name[index]));
          errors = errors + 1;
        end
      end

    // levels cycle by cycle
    for (cycle = 0; period_start + cycle * T_LOGIC < cal_fall - EPSILON; cycle = cycle + 1) begin
      when = period_start + cycle * T_LOGIC;
      if (when < cal_rise - EPSILON)
        continue;
      for (index = 0; index < 4; index = index + 1) begin
        expected = (cycle % 8) >= rise_cycle[index] && (cycle % 8) < fall_cycle[index];
        actual = level_at(index, when + EPSILON);
        if (actual !== expected && errors < 8) begin
          miss($sformatf("%s is %b in cycle %0d of calibration period %0d, the schedule has %b",
                         schedule_name[index], actual, cycle % 8, cycle / 8 + 1, expected));
          errors = errors + 1;
        end
      end
    end

    // code changes only on cycle 2
    for (position = 1; position < code_count; position = position + 1) begin
      when = code_time[position];
      if (when > cal_rise + EPSILON && when < cal_fall - EPSILON) begin
        cycle = $rtoi((when - period_start) / T_LOGIC + 0.5);
        if (!on_logic_edge(when, period_start) || cycle % 8 != 2)
          miss($sformatf("code changed at %0.3f ns, off cycle 2 of a period", when));
      end
    end

    // trials and decisions
    code_after = code_at(period_start + 2 * T_LOGIC + EPSILON);
    if (code_after !== 6'd32)
      miss($sformatf("code is %0d after cycle 2 of the first period, not the MSB trial 32",
                     code_after));
    for (period = 2; period <= 7; period = period + 1) begin
      when = period_start + (period - 1) * T_CAL + 2 * T_LOGIC;
      if (when > cal_fall + EPSILON) begin
        miss($sformatf("cal_en fell in period %0d, before the SAR's last decision", period));
        return;
      end
      bit_under_test = 7 - period;
      comparator = level_at(5, when - EPSILON);
      code_before = code_at(when - EPSILON);
      code_after = code_at(when + EPSILON);
      wanted = code_before;
      if (comparator === 1'b1)
        wanted[bit_under_test] = 1'b0;
      if (bit_under_test > 0)
        wanted[bit_under_test - 1] = 1'b1;
      if (code_before[bit_under_test] !== 1'b1 || code_after !== wanted || comparator === 1'bx)
        miss($sformatf("SAR decision of bit %0d: code %0d with cmp %b became %0d, expected %0d",
                       bit_under_test, code_before, comparator, code_after, wanted));
    end
    $display("  calibration from %0.1f to %0.1f ns, %0d logic cycles checked, code %0d",
             period_start, cal_fall, $rtoi((cal_fall - period_start) / T_LOGIC),
             code_at(cal_fall + EPSILON));
    if (cal_fall > period_start + 7 * T_CAL + EPSILON)
      miss($sformatf("cal_en stayed high %0.1f ns past the SAR's last period",
                     cal_fall - period_start - 7 * T_CAL));
  endtask

  // CLAMP AND PFD_EN (DR-2)
  real overlap_start = -1.0;
  always @(clamp or pfd_en) begin
    if (clamp === 1'b1 && pfd_en !== 1'b0) begin
      if (overlap_start < 0.0)
        overlap_start = $realtime;
    end else if (overlap_start >= 0.0) begin
      if ($realtime > overlap_start)
        miss($sformatf("pfd_en high with clamp high for %0.3f ns", $realtime - overlap_start));
      overlap_start = -1.0;
    end
  end

  task automatic end_overlap_check;
    if (overlap_start >= 0.0 && $realtime > overlap_start)
      miss("pfd_en high with clamp high at the end of the case");
  endtask

  // STATUS READS
  logic [15:0] reply;

  task automatic read_checked(input logic [3:0] address, output logic [10:0] data);
    spi.read_register(address, reply);
    if (reply[15:12] !== address || reply[11] !== 1'b0)
      miss($sformatf("read of register %0d returned header %b_%b", address, reply[15:12],
                     reply[11]));
    data = reply[10:0];
  endtask

  // WAITS
  task automatic wait_lock(input real deadline, output real when);
    when = -1.0;
    while (lock !== 1'b1 && $realtime < deadline)
      #(T_LOGIC);
    if (lock === 1'b1)
      when = $realtime;
  endtask

  task automatic wait_loop_closed(input real deadline, output real when);
    when = -1.0;
    while (!(pfd_en === 1'b1 && clamp === 1'b0) && $realtime < deadline)
      #(T_LOGIC);
    if (pfd_en === 1'b1 && clamp === 1'b0)
      when = $realtime;
  endtask

  // LOL BEFORE THE FIRST LOCK (DR-26)
  // Watched on every change from a release or restart until lock is first declared.
  reg  acquiring = 1'b0;
  real acquire_from = -1.0;
  real loop_closed_at = -1.0;
  real lol_rose_at = -1.0;

  always @(lol or lock or pfd_en)
    if (acquiring) begin
      if (pfd_en === 1'b1 && loop_closed_at < 0.0)
        loop_closed_at = $realtime;
      if (lock === 1'b1)
        acquiring = 1'b0;
      else if (lol !== 1'b0 && lol_rose_at < 0.0)
        lol_rose_at = $realtime;
    end

  task automatic watch_acquisition;
    acquire_from = $realtime;
    loop_closed_at = -1.0;
    lol_rose_at = lol !== 1'b0 ? $realtime : -1.0;
    acquiring = 1'b1;
  endtask

  task automatic check_acquisition(input string phase, input real locked_at);
    string when;
    acquiring = 1'b0;
    if (loop_closed_at >= 0.0 && locked_at >= 0.0)
      $display("  %s: loop closed %0.3f us after the start, lock %0.3f us after that", phase,
               (loop_closed_at - acquire_from) / 1000.0, (locked_at - loop_closed_at) / 1000.0);
    if (lol_rose_at < 0.0)
      return;
    when = "before the loop closed";
    if (loop_closed_at >= 0.0 && lol_rose_at >= loop_closed_at)
      when = $sformatf("%0.3f us after the loop closed", (lol_rose_at - loop_closed_at) / 1000.0);
    miss($sformatf("%s: lol rose before the first lock, %s", phase, when));
  endtask

  // Lock must hold from now until the end of the given span, and lol stay low.
  task automatic hold_lock(input real span, input string phase);
    real stop_time;
    stop_time = $realtime + span;
    while ($realtime < stop_time) begin
      if (lock !== 1'b1 || lol !== 1'b0) begin
        miss($sformatf("%s: lock %b, lol %b after lock was declared", phase, lock, lol));
        return;
      end
      #(T_LOGIC);
    end
  endtask

  task automatic release_reset;
    #1 rst_n = 1'b0;
    #(RESET_RELEASE - 1.0);
    rst_n = 1'b1;
  endtask

  // COMMON CHECKS
  task automatic check_band_and_code(input string phase);
    if (!band_expected(band))
      miss($sformatf("%s: band %0d, expected %0d%s", phase, band, expect_band,
                     expect_band_alt >= 0 ? $sformatf(" or %0d", expect_band_alt) : ""));
    if (code !== expect_code[5:0])
      miss($sformatf("%s: code %0d, expected %0d", phase, code, expect_code));
  endtask

  // STATUS read in lock
  task automatic check_status(input integer cal_fail);
    logic [10:0] status;
    read_checked(ADDR_STATUS, status);
    if (status[STATUS_CAL_FAIL] !== cal_fail[0])
      miss($sformatf("STATUS cal_fail %b, expected %0d", status[STATUS_CAL_FAIL], cal_fail));
    if (status[STATUS_BAND_FAIL] !== 1'b0)
      miss("STATUS band_fail is high");
    if (status[STATUS_DONE] !== 1'b1 || status[STATUS_LOCK] !== 1'b1 ||
        status[STATUS_LOL] !== 1'b0)
      miss($sformatf("STATUS %b in lock", status));
  endtask

  // CASES

  // Cold start with the corner's parameters, then the status read while lock holds.
  task automatic cold_start(input integer cal_fail, input string phase);
    real release_time, locked_at, limit;
    release_time = $realtime;
    limit = cal_fail ? STUCK_LOCK_LIMIT : LOCK_LIMIT;
    watch_acquisition;
    wait_lock(release_time + limit, locked_at);
    check_acquisition(phase, locked_at);
    if (locked_at < 0.0) begin
      miss($sformatf("%s: no lock within %0.1f us of rst_n release (band %0d, code %0d)", phase,
                     limit / 1000.0, band, code));
      return;
    end
    $display("  %s: lock at %0.3f us after release, band %0d, code %0d", phase,
             (locked_at - release_time) / 1000.0, band, code);
    if (pfd_en !== 1'b1 || clamp !== 1'b0)
      miss($sformatf("%s: lock with pfd_en %b and clamp %b", phase, pfd_en, clamp));
    check_band_and_code(phase);
    fork
      hold_lock(2 * WINDOW, phase);
      check_status(cal_fail);
    join
  endtask

  task automatic case_cold;
    release_reset;
    start_recording;
    cold_start(0, "cold start");
    check_schedule;
  endtask

  // Comparator stuck: the SAR runs to an end code, flags it and the loop still locks.
  task automatic case_cal_stuck(input logic level);
    cmp_mode = level ? CMP_HIGH : CMP_LOW;
    expect_code = level ? 0 : 63;
    release_reset;
    start_recording;
    cold_start(1, level ? "cmp stuck high" : "cmp stuck low");
    check_schedule;
  endtask

  // Target beyond the end band: band_fail, the end band kept and the loop closed.
  task automatic case_band_end(input integer end_band);
    real closed_at;
    logic [10:0] status;
    release_reset;
    wait_loop_closed($realtime + LOCK_LIMIT, closed_at);
    if (closed_at < 0.0) begin
      miss("loop not closed within 15 us");
      return;
    end
    if (band !== end_band[3:0])
      miss($sformatf("band %0d with the target beyond band %0d", band, end_band));
    if (code !== expect_code[5:0])
      miss($sformatf("code %0d, expected %0d", code, expect_code));
    read_checked(ADDR_STATUS, status);
    $display("  band %0d, code %0d, STATUS %b", band, code, status);
    if (status[STATUS_BAND_FAIL] !== 1'b1)
      miss("STATUS band_fail is low with the target beyond the end band");
    if (status[STATUS_CAL_FAIL] !== 1'b0)
      miss("STATUS cal_fail is high");
    if (status[STATUS_DONE] !== 1'b1)
      miss("STATUS done is low");
    if (band !== end_band[3:0] || pfd_en !== 1'b1 || clamp !== 1'b0)
      miss($sformatf("after the status read band %0d, pfd_en %b, clamp %b", band, pfd_en, clamp));
  endtask

  // Reference stopped in lock and restarted (DR-21).
  task automatic case_ref_stop;
    real missing_edge, first_edge, enabled_at, relocked_at, deadline, disabled_at;
    real vctrl_locked, vctrl_held, held_since;
    release_reset;
    cold_start(0, "before the stop");
    if (miss_count > 0)
      return;

    // The level the filter's charge comes to, so that the last lock pulse's kick on C2 is
    // left out.
    spi.read_request(ADDR_STATUS, reply);
    vctrl_locked = (model.cz * model.vcz + model.c2 * model.vctrl) / (model.cz + model.c2);
    reference.stop(missing_edge);
    disabled_at = -1.0;
    while (pfd_en === 1'b1 && $realtime < missing_edge + 3 * 8.0 + 1.0)
      #(0.01);
    if (pfd_en !== 1'b1)
      disabled_at = $realtime;
    #(missing_edge + 3 * 8.0 + 1.0 - $realtime);
    if (pfd_en !== 1'b0 || ref_lost !== 1'b1 || lol !== 1'b1 || lock !== 1'b0)
      miss($sformatf("%s: pfd_en %b ref_lost %b lol %b lock %b",
                     "three fb cycles after the reference stopped", pfd_en, ref_lost, lol, lock));
    else
      $display("  pfd_en fell %0.2f ns after the first missing reference edge",
               disabled_at - missing_edge);
    #(200.0);
    vctrl_held = model.vctrl;
    held_since = $realtime;

    // The limiter passes the model's dn_limit of dn after the loss, 5.3 mV at the tt
    // parameters. 8 mV leaves room for the other corners' sink current, while the 16 ns of
    // dn that the watchdog alone would let through steps vctrl by over 100 mV.
    $display("  vctrl %0.4f V locked, %0.4f V in holdover, a step of %0.3f mV",
             vctrl_locked, vctrl_held, (vctrl_held - vctrl_locked) * 1000.0);
    if (vctrl_held - vctrl_locked > 0.008 || vctrl_locked - vctrl_held > 0.008)
      miss($sformatf("vctrl stepped %0.2f mV from lock into holdover",
                     (vctrl_held - vctrl_locked) * 1000.0));

    // The status read before the stop comes back over sclk alone (DR-6).
    spi.read_request(ADDR_STATUS, reply);
    if (reply[15:11] !== {ADDR_STATUS, 1'b0} || reply[STATUS_LOCK] !== 1'b1)
      miss($sformatf("with the reference stopped, the read issued in lock returned %h", reply));
    $display("  vctrl moved %0.3f mV over %0.1f us of holdover",
             (model.vctrl - vctrl_held) * 1000.0, ($realtime - held_since) / 1000.0);
    if (model.vctrl - vctrl_held > 0.002 || vctrl_held - model.vctrl > 0.002)
      miss($sformatf("vctrl moved %0.2f mV in holdover", (model.vctrl - vctrl_held) * 1000.0));
    if (pfd_en !== 1'b0 || lock !== 1'b0)
      miss("pfd_en or lock high with the reference stopped");

    reference.restart(first_edge);
    enabled_at = -1.0;
    deadline = first_edge + 4000.0;
    while (pfd_en !== 1'b1 && $realtime < deadline)
      #(1.0);
    if (pfd_en === 1'b1)
      enabled_at = $realtime;
    if (enabled_at < 0.0)
      miss("pfd_en still low 4 us after the reference returned");
    else if (enabled_at < first_edge + 4 * 8.0)
      miss($sformatf("pfd_en returned %0.1f ns after the reference, before it could be counted",
                     enabled_at - first_edge));
    else
      $display("  pfd_en returned %0.1f ns after the reference", enabled_at - first_edge);
    wait_lock(first_edge + RELOCK_LIMIT, relocked_at);
    if (relocked_at < 0.0)
      miss("lock did not return within 40 windows of the reference's restart");
    else
      $display("  lock returned %0.3f us after the restart", (relocked_at - first_edge) / 1000.0);
    if (relocked_at >= 0.0 && enabled_at >= 0.0
        && relocked_at < enabled_at + RELOCK_WINDOWS * WINDOW)
      miss($sformatf("lock returned %0.3f us after pfd_en, before %0d clean windows",
                     (relocked_at - enabled_at) / 1000.0, RELOCK_WINDOWS));
  endtask

  // rst_n pulsed during the band search.
  logic [22:0] reset_outputs;
  wire  [22:0] outputs = {spi_miso, band, code, clamp, pfd_en, div_rst, cal_en, charge,
                          discharge, sample, latch, pd, lock, lol, ref_lost};

  task automatic case_reset_mid_search;
    #1 rst_n = 1'b0;
    #(RESET_RELEASE - 11.0);
    reset_outputs = outputs;
    #(10.0);
    rst_n = 1'b1;
    #(2500.0);
    if (clamp !== 1'b1 || pfd_en !== 1'b0)
      miss("the band search is not running 2.5 us after release");
    rst_n = 1'b0;
    #(48.0);
    if (outputs !== reset_outputs)
      miss($sformatf("outputs %b in the second reset, %b in the first", outputs, reset_outputs));
    if (pd !== 1'b1 || pfd_en !== 1'b0 || lock !== 1'b0)
      miss($sformatf("in reset pd %b, pfd_en %b, lock %b", pd, pfd_en, lock));
    #(52.0);
    rst_n = 1'b1;
    start_recording;
    cold_start(0, "after the second reset");
    check_schedule;
  endtask

  // Band and code forced over SPI with calibration skipped.
  integer forced_code;
  real forced_from = -1.0;
  always @(band or code or cal_en or charge)
    if (forced_from >= 0.0 && $realtime >= forced_from &&
        (band !== expect_band[3:0] || code !== forced_code[5:0] || cal_en !== 1'b0 ||
         charge !== 1'b0))
      miss($sformatf("forced: band %0d code %0d cal_en %b charge %b", band, code, cal_en, charge));

  task automatic case_forced;
    real restart_time, locked_at;
    forced_code = expect_code > 8 ? expect_code - 6 : expect_code + 6;
    release_reset;
    spi.write_register(ADDR_BAND_SET, expect_band, reply);
    spi.write_register(ADDR_CODE_SET, forced_code, reply);
    spi.write_register(ADDR_CTRL, (1 << CTRL_CAL_SKIP) | (1 << CTRL_BAND_FORCE) |
                       (1 << CTRL_CODE_FORCE) | (1 << CTRL_RESTART), reply);
    restart_time = $realtime;
    watch_acquisition;
    #(500.0);
    forced_from = $realtime;
    if (band !== expect_band[3:0] || code !== forced_code[5:0])
      miss($sformatf("0.5 us after the restart band %0d code %0d, forced %0d and %0d", band, code,
                     expect_band, forced_code));
    if (cal_en !== 1'b0)
      miss("cal_en high after a restart with calibration skipped");
    wait_lock(restart_time + LOCK_LIMIT, locked_at);
    check_acquisition("forced", locked_at);
    if (locked_at < 0.0) begin
      miss("no lock within 15 us of the forced restart");
      return;
    end
    $display("  lock %0.3f us after the forced restart", (locked_at - restart_time) / 1000.0);

    // registers in use, read back while lock holds
    fork
      hold_lock(4 * 1900.0, "forced");
      begin
        spi.read_request(ADDR_BAND, reply);
        spi.read_request(ADDR_CODE, reply);
        if (reply !== {ADDR_BAND, 1'b0, 7'd0, expect_band[3:0]})
          miss($sformatf("BAND read %h with band %0d forced", reply, expect_band));
        spi.read_request(ADDR_CTRL, reply);
        if (reply !== {ADDR_CODE, 1'b0, 5'd0, forced_code[5:0]})
          miss($sformatf("CODE read %h with code %0d forced", reply, forced_code));
        spi.read_request(ADDR_CTRL, reply);
        if (reply[15:11] !== {ADDR_CTRL, 1'b0} || reply[4:0] !== 5'b00111)
          miss($sformatf("CTRL read %h after writing the forces", reply));
      end
    join
    forced_from = -1.0;
  endtask

  // SPI write and read-back with the frame start swept over the logic clock's period (DR-7).
  task automatic case_spi_phase;
    integer phase;
    logic [3:0] band_word, last_band;
    logic [5:0] code_word, last_code;
    logic have_last;
    use_bench_divider = 1'b1;
    cmp_mode = CMP_THRESHOLD;
    fork
      divider.start(reference.first_rise, reference.period);
      release_reset;
    join
    have_last = 1'b0;
    for (phase = 0; phase < 16; phase = phase + 1) begin
      spi.start_phase = phase;
      band_word = (phase * 5 + 3) % 16;
      code_word = (phase * 23 + 11) % 64;
      spi.write_register(ADDR_BAND_SET, band_word, reply);
      if (have_last && reply !== {ADDR_CODE_SET, 1'b0, 5'd0, last_code})
        miss($sformatf("phase %0d ns: CODE_SET read back as %h, written %0d", phase - 1, reply,
                       last_code));
      spi.write_register(ADDR_CODE_SET, code_word, reply);
      spi.read_request(ADDR_BAND_SET, reply);
      spi.read_request(ADDR_CODE_SET, reply);
      if (reply !== {ADDR_BAND_SET, 1'b0, 7'd0, band_word})
        miss($sformatf("phase %0d ns: BAND_SET read back as %h, written %0d", phase, reply,
                       band_word));
      last_code = code_word;
      have_last = 1'b1;
    end
    spi.start_phase = 0;
    spi.read_request(ADDR_STATUS, reply);
    if (reply !== {ADDR_CODE_SET, 1'b0, 5'd0, last_code})
      miss($sformatf("last CODE_SET read back as %h, written %0d", reply, last_code));
    if (spi.timing_errors != 0)
      miss($sformatf("miso changed within 10 ns of a rising sclk edge %0d times",
                     spi.timing_errors));
  endtask

  // Oscillator held off frequency (DR-5): lol must rise within the given windows, and lock
  // must stay low over the next four.
  task automatic rail(input real offset_hz, input integer windows, input string phase);
    real changed_at, lol_at, lock_seen;
    changed_at = $realtime;
    divider.vco_hz = 4.0e9 + offset_hz;
    lol_at = -1.0;
    lock_seen = -1.0;
    while ($realtime < changed_at + windows * WINDOW) begin
      if (lol === 1'b1 && lol_at < 0.0)
        lol_at = $realtime;
      #(T_LOGIC);
    end
    while ($realtime < changed_at + (windows + 4) * WINDOW) begin
      if (lock !== 1'b0 && lock_seen < 0.0)
        lock_seen = $realtime;
      #(T_LOGIC);
    end
    if (lol_at < 0.0)
      miss($sformatf("%s: lol still low %0d windows after the oscillator moved", phase, windows));
    else
      $display("  %s: lol %0.3f us after the oscillator moved", phase,
               (lol_at - changed_at) / 1000.0);
    if (lock_seen >= 0.0)
      miss($sformatf("%s: lock high %0.3f us after the oscillator moved", phase,
                     (lock_seen - changed_at) / 1000.0));
    divider.vco_hz = 4.0e9;
  endtask

  task automatic relock(input string phase);
    real locked_at;
    wait_lock($realtime + RELOCK_LIMIT, locked_at);
    if (locked_at < 0.0)
      miss($sformatf("no lock at 4.0 GHz %s", phase));
  endtask

  // Oscillator slipping under a count a window from a held lock: lol must rise, then stay
  // high with lock low for the given windows that the slip lasts. A held sum may sit at one
  // count on the far side, so lol is given three counts of slip and two windows.
  task automatic slip(input real offset_hz, input integer windows, input string phase);
    real changed_at, lol_at, lock_seen, lol_fell, detect;
    hold_lock(4 * WINDOW, {"before the ", phase, " slip"});
    detect = (3.0 * 7.8125e6 / (offset_hz < 0.0 ? -offset_hz : offset_hz) + 2.0) * WINDOW;
    changed_at = $realtime;
    divider.vco_hz = 4.0e9 + offset_hz;
    while (lol !== 1'b1 && $realtime < changed_at + detect)
      #(T_LOGIC);
    if (lol !== 1'b1) begin
      miss($sformatf("%s slip: lol still low %0.3f us after the oscillator moved", phase,
                     detect / 1000.0));
      divider.vco_hz = 4.0e9;
      return;
    end
    lol_at = $realtime;
    lock_seen = -1.0;
    lol_fell = -1.0;
    while ($realtime < lol_at + windows * WINDOW) begin
      if (lock !== 1'b0 && lock_seen < 0.0)
        lock_seen = $realtime;
      if (lol !== 1'b1 && lol_fell < 0.0)
        lol_fell = $realtime;
      #(T_LOGIC);
    end
    $display("  %s slip: lol %0.3f us after the oscillator moved", phase,
             (lol_at - changed_at) / 1000.0);
    if (lock_seen >= 0.0)
      miss($sformatf("%s slip: lock high %0.3f us after lol rose", phase,
                     (lock_seen - lol_at) / 1000.0));
    if (lol_fell >= 0.0)
      miss($sformatf("%s slip: lol low %0.3f us after it rose", phase,
                     (lol_fell - lol_at) / 1000.0));
    divider.vco_hz = 4.0e9;
  endtask

  task automatic case_railed;
    real locked_at;
    use_bench_divider = 1'b1;
    cmp_mode = CMP_THRESHOLD;
    fork
      divider.start(reference.first_rise, reference.period);
      release_reset;
    join
    watch_acquisition;
    wait_lock($realtime + LOCK_LIMIT, locked_at);
    check_acquisition("from reset", locked_at);
    if (locked_at < 0.0)
      miss("no lock at 4.0 GHz from reset");
    rail(25.0e6, 3, "25 MHz fast");
    relock("after 25 MHz fast");
    rail(-25.0e6, 3, "25 MHz slow");

    // Under one count a window, so only the running sum sees the slip.
    relock("after 25 MHz slow");
    rail(4.0e6, 8, "4 MHz fast");
    relock("after 4 MHz fast");
    rail(-4.0e6, 8, "4 MHz slow");

    // A slip that moves the sum by a count in 4 to 8 windows must not pass a short
    // qualification between two losses.
    relock("after 4 MHz slow");
    slip(1.0e6, 40, "1 MHz fast");
    relock("after the 1 MHz fast slip");
    slip(-1.0e6, 40, "1 MHz slow");
    relock("after the 1 MHz slow slip");
    slip(2.0e6, 24, "2 MHz fast");
    relock("after the 2 MHz fast slip");
    slip(-2.0e6, 24, "2 MHz slow");
    relock("after the 2 MHz slow slip");
  endtask

  // Band forced one step off, where the model's table cannot reach the target (DR-5).
  task automatic case_band_off;
    real restart_time, lol_at, lock_last;
    string lock_note;
    release_reset;
    spi.write_register(ADDR_BAND_SET, off_band, reply);
    spi.write_register(ADDR_CTRL, (1 << CTRL_BAND_FORCE) | (1 << CTRL_RESTART), reply);
    restart_time = $realtime;
    lol_at = -1.0;
    lock_last = -1.0;
    while ($realtime < restart_time + LOCK_LIMIT) begin
      if (lol === 1'b1 && pfd_en === 1'b1 && lol_at < 0.0)
        lol_at = $realtime;
      if (lock === 1'b1)
        lock_last = $realtime;
      #(T_LOGIC);
    end
    lock_note = "never high";
    if (lock_last >= 0.0)
      lock_note = $sformatf("last high %0.3f us after it", (lock_last - restart_time) / 1000.0);
    $display("  band %0d forced, lol %0.3f us after the restart, lock %s", off_band,
             (lol_at - restart_time) / 1000.0, lock_note);
    if (band !== off_band[3:0])
      miss($sformatf("band %0d with band %0d forced", band, off_band));
    if (lol_at < 0.0)
      miss("lol never rose with the loop closed in a band one step off");
    if (lock_last > restart_time + LOCK_LIMIT - 4 * WINDOW)
      miss($sformatf("lock high %0.3f us after the restart in a band one step off",
                     (lock_last - restart_time) / 1000.0));
  endtask

  // fb at 0, +30 ps and -30 ps from ref in lock (DR-22). Every divider edge moves at random
  // by up to 10 ps, so that the snapshots land on both sides of the reference edge.
  task automatic steady_counts(input string phase);
    integer frame;
    string counts;
    counts = "";
    spi.read_request(ADDR_COUNT, reply);
    for (frame = 0; frame < 6; frame = frame + 1) begin
      spi.read_request(ADDR_COUNT, reply);
      counts = $sformatf("%s %0d", counts, reply[10:0]);
      if (reply[15:11] !== {ADDR_COUNT, 1'b0} ||
          !(reply[10:0] === 11'd511 || reply[10:0] === 11'd512 || reply[10:0] === 11'd513))
        miss($sformatf("%s: COUNT read %h", phase, reply));
    end
    $display("  %s: COUNT%s", phase, counts);
  endtask

  task automatic case_fb_align;
    real locked_at;
    use_bench_divider = 1'b1;
    cmp_mode = CMP_THRESHOLD;
    divider.jitter = 0.010;
    fork
      divider.start(reference.first_rise, reference.period);
      release_reset;
    join
    watch_acquisition;
    wait_lock($realtime + LOCK_LIMIT, locked_at);
    check_acquisition("fb aligned", locked_at);
    if (locked_at < 0.0) begin
      miss("no lock with fb on the reference's edges");
      return;
    end
    fork
      hold_lock(7 * 1900.0, "fb at 0 ps");
      steady_counts("fb at 0 ps");
    join
    divider.shift(0.030);
    fork
      hold_lock(7 * 1900.0, "fb 30 ps late");
      steady_counts("fb 30 ps late");
    join
    divider.shift(-0.060);
    fork
      hold_lock(7 * 1900.0, "fb 30 ps early");
      steady_counts("fb 30 ps early");
    join
  endtask

  // RUN ONE CASE
  real simulated_limit;
  string schedule_path;
  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case= given");
    void'($value$plusargs("expect_band=%d", expect_band));
    void'($value$plusargs("expect_band_alt=%d", expect_band_alt));
    void'($value$plusargs("expect_code=%d", expect_code));
    void'($value$plusargs("off_band=%d", off_band));
    if ($value$plusargs("limit_us=%f", simulated_limit))
      limit_ns = simulated_limit * 1000.0;
    if (!$value$plusargs("cal_edges=%s", schedule_path))
      $fatal(1, "no +cal_edges= given");
    read_schedule(schedule_path);
    fork
      begin
        #(limit_ns);
        miss($sformatf("simulated time limit of %0.1f us reached", limit_ns / 1000.0));
        finish_case;
      end
    join_none

    if (case_name.substr(0, 3) == "cold" || case_name == "band_boundary")
      case_cold;
    else if (case_name == "cal_stuck_high")
      case_cal_stuck(1'b1);
    else if (case_name == "cal_stuck_low")
      case_cal_stuck(1'b0);
    else if (case_name == "band_low_end")
      case_band_end(0);
    else if (case_name == "band_high_end")
      case_band_end(15);
    else if (case_name == "ref_stop")
      case_ref_stop;
    else if (case_name == "reset_mid_search")
      case_reset_mid_search;
    else if (case_name == "forced")
      case_forced;
    else if (case_name == "spi_phase")
      case_spi_phase;
    else if (case_name == "railed")
      case_railed;
    else if (case_name == "band_off")
      case_band_off;
    else if (case_name == "fb_align")
      case_fb_align;
    else
      $fatal(1, "unknown case %s", case_name);
    end_overlap_check;
    if (spi.timing_errors != 0 && case_name != "spi_phase")
      miss($sformatf("miso changed within 10 ns of a rising sclk edge %0d times",
                     spi.timing_errors));
    finish_case;
  end

endmodule
