// ============================================================================
// logic_tb.sv : logic top closed around a reference-cycle loop model
// ============================================================================

`timescale 1ns/1ps

module logic_tb;

  `include "loop_fits.svh"

  localparam real REF_NS     = 20.0;
  localparam real REF_HZ     = 50.0e6;
  localparam real STEP_OPEN  = 4.0;
  localparam real STEP_SHUT  = 1.0;
  localparam real EDGE_TOL   = 0.002;
  localparam real EDGE_STEP  = 0.001;
  localparam real NEVER      = 1.0e30;
  localparam real NOMINAL_S  = 307.2;
  localparam real GAIN_LOW   = 0.85;
  localparam real GAIN_HIGH  = 1.2;
  localparam real LOCK_LOW   = 0.6;
  localparam real LOCK_HIGH  = 1.1;
  localparam real COLD_US    = 900.0;
  localparam int  TABLE_FIT  = -1;

  // fractional, so that path B carries cells once shared
  localparam real RELEASE_RATIO = 20.3;

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_N      = 4'h1;
  localparam logic [3:0] ADDR_F      = 4'h2;
  localparam logic [3:0] ADDR_BAND   = 4'h3;
  localparam logic [3:0] ADDR_STATUS = 4'h5;
  localparam logic [3:0] ADDR_PUMP   = 4'h6;
  localparam logic [3:0] ADDR_TABLE  = 4'h8;

  localparam int CTRL_ENABLE = 1 << 0;
  localparam int CTRL_CANCEL = 1 << 1;
  localparam int CTRL_DITHER = 1 << 2;
  localparam int CTRL_DWA    = 1 << 3;
  localparam int CTRL_MANUAL = 1 << 4;
  localparam int CTRL_GAIN   = 1 << 5;
  localparam int CTRL_LOAD   = 1 << 6;
  localparam int CTRL_RUN    = CTRL_ENABLE | CTRL_CANCEL | CTRL_DITHER | CTRL_DWA | CTRL_GAIN;

  localparam int STATE_SEARCH = 3;
  localparam int STATE_SHARED = 9;
  localparam int STATE_RECALC = 11;
  localparam int STATE_FAIL   = 12;

  // ==========================================================================
  // Logic top
  // ==========================================================================

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic [3:0]  reg_addr  = '0;
  logic [23:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;
  logic [23:0] reg_rdata;
  logic [4:0]  band, pump, trim, mod;
  logic [1:0]  preset;
  logic        pd, clr_a, clr_b;
  logic [15:0] sel;
  logic        locked, lost_lock, cal_fail;

  ullfracn_ctrl dut (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .pump      (pump),
    .trim      (trim),
    .preset    (preset),
    .pd        (pd),
    .clr_a     (clr_a),
    .clr_b     (clr_b),
    .mod       (mod),
    .sel       (sel),
    .locked    (locked),
    .lost_lock (lost_lock),
    .cal_fail  (cal_fail)
  );

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================

  // Every output is tested alone at each clock edge of a case, because
  // Icarus misreads $isunknown on a concatenation.
  localparam int OUTPUTS = 13;
  string OUTPUT_NAMES [OUTPUTS] = '{"reg_rdata", "band", "pump", "trim", "preset", "pd",
                                     "clr_a", "clr_b", "mod", "sel", "locked", "lost_lock",
                                     "cal_fail"};

  int  unknown_seen  [OUTPUTS];
  real first_unknown [OUTPUTS];
  bit  watching      = 1'b0;
  int  edges_watched = 0;

  task automatic mark_unknown(input int index, input bit unknown);
    if (!unknown) return;
    if (unknown_seen[index] == 0) first_unknown[index] = $realtime;
    unknown_seen[index]++;
  endtask

  always @(posedge ref_clk or negedge ref_clk or posedge div_clk)
    if (watching) begin
      edges_watched++;
      mark_unknown(0,  $isunknown(reg_rdata));
      mark_unknown(1,  $isunknown(band));
      mark_unknown(2,  $isunknown(pump));
      mark_unknown(3,  $isunknown(trim));
      mark_unknown(4,  $isunknown(preset));
      mark_unknown(5,  $isunknown(pd));
      mark_unknown(6,  $isunknown(clr_a));
      mark_unknown(7,  $isunknown(clr_b));
      mark_unknown(8,  $isunknown(mod));
      mark_unknown(9,  $isunknown(sel));
      mark_unknown(10, $isunknown(locked));
      mark_unknown(11, $isunknown(lost_lock));
      mark_unknown(12, $isunknown(cal_fail));
    end

  // ==========================================================================
  // Checks and cases
  // ==========================================================================

  string case_name;
  int    case_passed, case_failed;
  int    total_passed = 0;
  int    total_failed = 0;
  int    cases_run    = 0;
  string only_case;

  task automatic check(input bit ok, input string what);
    if (ok) case_passed++;
    else begin
      case_failed++;
      if (case_failed <= 20) $display("  FAIL %s at %0.2f us: %s", case_name, $realtime / 1000.0, what);
    end
  endtask

  function automatic bit wanted(input string name);
    return only_case == "" || only_case == name;
  endfunction

  task automatic begin_case(input string name);
    case_name   = name;
    case_passed = 0;
    case_failed = 0;
    for (int i = 0; i < OUTPUTS; i++) unknown_seen[i] = 0;
    edges_watched = 0;
    watching      = 1'b1;
  endtask

  task automatic end_case();
    watching = 1'b0;
    check(edges_watched > 0, "no clock edge watched for unknown outputs");
    for (int i = 0; i < OUTPUTS; i++)
      check(unknown_seen[i] == 0, $sformatf("%s unknown at %0d of %0d edges, first at %0.3f us",
                                            OUTPUT_NAMES[i], unknown_seen[i], edges_watched,
                                            first_unknown[i] / 1000.0));
    $display("case %s: %0d passed, %0d failed", case_name, case_passed, case_failed);
    total_passed += case_passed;
    total_failed += case_failed;
    cases_run++;
  endtask

  // ==========================================================================
  // Loop model
  // ==========================================================================

  int  fit = 0;

  // filter nodes: in (pump output on C2), C1 behind R1, vctl on C3 behind R3
  real v_in, v_c1, v_ctl;

  // oscillator phase in cycles and the divider thresholds on it
  real phase, threshold_a, threshold_b, edge_phase, div_rise_at;
  bit  need_mod;

  // detector flip-flops
  bit  up_a, dn_a, up_b, dn_b;
  real b_since, b_widest, a_since, a_widest;

  // reference
  bit  ref_running;
  real next_rise, next_fall;

  // knobs of the cases
  real ceiling_hz;
  bit  ring_dead;
  real release_offset;
  bit  clr_a_last;

  // observations
  longint div_edges;
  longint ref_edges;
  real    cycles_total = 0.0;
  int     good_windows = 0;
  int     entries [16];

  int     sel_moves    = 0;

  always @(posedge ref_clk)
    if (dut.u_lockdet.window_done && dut.u_lockdet.window_good) good_windows++;

  always @(sel) sel_moves++;

  // mod as the divider sees it at each of its edges
  bit  mod_watching = 1'b0;
  int  mod_edges, mod_low, mod_unknown;
  real mod_first_bad;

  always @(posedge div_clk)
    if (mod_watching) begin
      mod_edges++;
      if ($isunknown(mod) || mod < 5'd8) begin
        if (mod_low + mod_unknown == 0) mod_first_bad = $realtime;
        if ($isunknown(mod)) mod_unknown++;
        else                 mod_low++;
      end
    end

  int     search_cycles = 0;

  always @(posedge ref_clk)
    if (int'(dut.u_sequencer.state) == STATE_SEARCH) search_cycles++;

  function automatic real osc_hz(input int code, input real volts);
    real u;
    int  base;
    if (code >= FIT_BANDS) code = FIT_BANDS - 1;
    if (volts < 0.3) volts = 0.3;
    if (volts > 1.4) volts = 1.4;
    u    = volts - FIT_V0;
    base = (fit * FIT_BANDS + code) * FIT_TERMS;
    return fit_k[base] + u * (fit_k[base + 1] + u * (fit_k[base + 2] + u * fit_k[base + 3]));
  endfunction

  function automatic real osc_slope(input int code, input real volts);
    real u;
    int  base;
    if (code >= FIT_BANDS) code = FIT_BANDS - 1;
    u    = volts - FIT_V0;
    base = (fit * FIT_BANDS + code) * FIT_TERMS;
    return fit_k[base + 1] + u * (2.0 * fit_k[base + 2] + u * 3.0 * fit_k[base + 3]);
  endfunction

  function automatic real preset_volts(input logic [1:0] level);
    return fit_preset[4 * fit + level];
  endfunction

  function automatic real pump_amps();
    int cells_b;
    real unit;
    cells_b = $countones(sel);
    unit    = fit_icp16[fit] * (real'(pump) + 16.0) / 32.0 / 16.0;
    return unit * ((16 - cells_b) * (int'(up_a) - int'(dn_a))
                   + cells_b * (int'(up_b) - int'(dn_b)));
  endfunction

  task automatic model_reset();
    v_in  = 0.0;
    v_c1  = 0.0;
    v_ctl = 0.0;
    phase = 0.0;
    threshold_a = 16.0;
    threshold_b = NEVER;
    need_mod    = 1'b0;
    {up_a, dn_a, up_b, dn_b} = '0;
    b_widest = 0.0;
    a_widest = 0.0;
    ceiling_hz     = NEVER;
    ring_dead      = 1'b0;
    release_offset = -REF_NS;
    div_edges = 0;
    ref_edges = 0;
  endtask

  // detector events, ignored while the detector is held clear
  task automatic detector_ref(input real at);
    if (!clr_a) begin
      if (!up_a && !dn_a) a_since = at;
      up_a = 1'b1;
      if (dn_a) begin
        {up_a, dn_a} = 2'b00;
        if (at - a_since > a_widest) a_widest = at - a_since;
      end
    end
    if (!clr_b) begin
      if (!up_b && !dn_b) b_since = at;
      up_b = 1'b1;
      if (dn_b) begin
        {up_b, dn_b} = 2'b00;
        if (at - b_since > b_widest) b_widest = at - b_since;
      end
    end
  endtask

  task automatic detector_div(input bit path_b, input real at);
    if (!path_b && !clr_a) begin
      if (!up_a && !dn_a) a_since = at;
      dn_a = 1'b1;
      if (up_a) begin
        {up_a, dn_a} = 2'b00;
        if (at - a_since > a_widest) a_widest = at - a_since;
      end
    end
    if (path_b && !clr_b) begin
      if (!up_b && !dn_b) b_since = at;
      dn_b = 1'b1;
      if (up_b) begin
        {up_b, dn_b} = 2'b00;
        if (at - b_since > b_widest) b_widest = at - b_since;
      end
    end
  endtask

  // One pass a step: reference edges fall on step boundaries, divider edges
  // are placed inside the step by the oscillator phase, the detector charge
  // is summed piece by piece and the filter takes its mean current.
  initial begin : model
    real t0, h, rate, volts, hz, ta, tb, charge, start, amps, dt, high;
    real i_r1, i_r3;
    bit  hold;
    logic ref_last;

    model_reset();
    rate     = 0.0;
    ref_last = ref_clk;
    ref_running = 1'b1;
    next_rise   = REF_NS;
    next_fall   = REF_NS * 1.5;
    clr_a_last  = 1'b1;

    forever begin
      t0 = $realtime;

      // reference edges due now
      if (ref_running && t0 >= next_rise - EDGE_TOL) begin
        ref_clk = 1'b1;
        detector_ref(t0);
        ref_edges++;
        next_rise = next_rise + REF_NS;
      end
      if (ref_running && t0 >= next_fall - EDGE_TOL) begin
        ref_clk   = 1'b0;
        next_fall = next_fall + REF_NS;
      end

      // Wait one picosecond after a reference edge so that the clears and
      // sel launched on it are seen by the rest of the step.
      if (ref_clk !== ref_last) begin
        #(EDGE_STEP);
        phase        = phase + rate * EDGE_STEP;
        cycles_total = cycles_total + rate * EDGE_STEP;
        t0           = $realtime;
      end
      ref_last = ref_clk;
      if (clr_a) {up_a, dn_a} = 2'b00;
      if (clr_b) {up_b, dn_b} = 2'b00;

      // the mod registered on the last divider edge sets the next interval
      if (need_mod && t0 > div_rise_at + EDGE_TOL) begin
        if ($isunknown(mod)) check(1'b0, "mod unknown after a divider edge");
        threshold_a = edge_phase + (($isunknown(mod)) ? 16.0 : real'(mod));
        need_mod    = 1'b0;
      end

      hold  = preset !== 2'd0;
      volts = hold ? preset_volts(preset) : v_ctl;
      hz    = (pd === 1'b1 || ring_dead) ? 0.0 : osc_hz(band, volts);
      if (hz > ceiling_hz) hz = ceiling_hz;
      rate  = hz * 1.0e-9;

      // The release request is seen half a cycle before the falling edge
      // that releases A, so the next divider edge can be placed on either
      // side of that edge.
      if (clr_a_last && dut.clear_a === 1'b0 && release_offset > -REF_NS && rate > 0.0 && !need_mod) begin
        start = next_fall + release_offset - t0;
        while (start < 1.0) start = start + REF_NS;
        phase = threshold_a - rate * start;
      end
      clr_a_last = dut.clear_a;

      h = (hold || (clr_a && clr_b)) ? STEP_OPEN : STEP_SHUT;
      if (ref_running && next_rise - t0 < h) h = next_rise - t0;
      if (ref_running && next_fall - t0 < h) h = next_fall - t0;
      if (h < EDGE_TOL) h = EDGE_TOL;

      ta = -1.0;
      tb = -1.0;
      if (rate > 0.0) begin
        if (!need_mod && threshold_a <= phase + rate * h) ta = (threshold_a - phase) / rate;
        if (threshold_b <= phase + rate * h)               tb = (threshold_b - phase) / rate;
        if (!need_mod && threshold_a <= phase) ta = 0.0;
        if (threshold_b <= phase)              tb = 0.0;
      end

      // detector charge over the step, split at the divider edges
      charge = 0.0;
      start  = 0.0;
      if (tb >= 0.0 && (ta < 0.0 || tb < ta)) begin
        charge = charge + pump_amps() * (tb - start);
        detector_div(1'b1, t0 + tb);
        threshold_b = NEVER;
        start = tb;
      end
      if (ta >= 0.0) begin
        charge = charge + pump_amps() * (ta - start);
        detector_div(1'b0, t0 + ta);
        high = 4.0 / rate;
        div_clk <= #(ta) 1'b1;
        div_clk <= #(ta + high) 1'b0;
        div_rise_at = t0 + ta;
        edge_phase  = threshold_a;
        threshold_b = threshold_a + 1.0;
        threshold_a = NEVER;
        need_mod    = 1'b1;
        div_edges++;
        start = ta;
        if (threshold_b <= phase + rate * h) begin
          tb = (threshold_b - phase) / rate;
          charge = charge + pump_amps() * (tb - start);
          detector_div(1'b1, t0 + tb);
          threshold_b = NEVER;
          start = tb;
        end
      end
      charge = charge + pump_amps() * (h - start);
      amps   = charge / h;

      // filter, forward Euler
      dt    = h * 1.0e-9;
      i_r1  = (v_in - v_c1) / fit_r1[fit];
      i_r3  = (v_in - v_ctl) / fit_r3[fit];
      v_in  = v_in + (amps - i_r1 - i_r3) * dt / fit_c2[fit];
      v_c1  = v_c1 + i_r1 * dt / fit_c1[fit];
      v_ctl = hold ? volts : v_ctl + i_r3 * dt / fit_c3[fit];
      if (v_in < 0.0) v_in = 0.0;
      if (v_in > 1.8) v_in = 1.8;

      cycles_total = cycles_total + rate * h;

      // keep the phase small so that a double keeps its resolution
      phase = phase + rate * h;
      if (phase > 1.0e6 && !need_mod && threshold_a < NEVER) begin
        threshold_a = threshold_a - 1.0e6;
        if (threshold_b < NEVER) threshold_b = threshold_b - 1.0e6;
        phase = phase - 1.0e6;
      end

      #(h);
    end
  end

  // ==========================================================================
  // Model expectations
  // ==========================================================================

  function automatic real word_ratio(input int n, input int f);
    return real'(n) + real'(f) / 1048576.0;
  endfunction

  // band that the search rule picks from the model's own counts at the hold level
  task automatic expected_band(input real ratio, output int chosen, output bit close_call);
    real target, count, previous, upper, lower;
    target     = ratio * REF_HZ;
    chosen     = FIT_BANDS - 1;
    close_call = 1'b0;
    previous   = 0.0;
    for (int code = 0; code < FIT_BANDS; code++) begin
      count = 256.0 * osc_hz(code, preset_volts(2'd2)) / target;
      if (count > 256.0) begin
        chosen = code;
        if (code > 0) begin
          upper = count - 256.0;
          lower = 256.0 - previous;
          if (lower < upper) chosen = code - 1;
          close_call = (upper - lower < 2.0) && (lower - upper < 2.0);
        end
        break;
      end
      previous = count;
    end
  endtask

  // vctl at which the band meets the target, by bisection
  function automatic real lock_volts(input int code, input real ratio);
    real low, high, middle;
    low  = 0.3;
    high = 1.4;
    for (int i = 0; i < 40; i++) begin
      middle = 0.5 * (low + high);
      if (osc_hz(code, middle) < ratio * REF_HZ) low = middle;
      else                                        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // the calibration rule on given counts, in real arithmetic
  function automatic real rule_quotient(input real c0, input real c1, input real c2, input int entry);
    real b, a, x, s;
    b = (c2 - c0) / 2.0;
    a = (c2 + c0) / 2.0 - c1;
    x = (1024.0 - c1) / b;
    s = (b + 2.0 * a * x) / 0.35;
    return (real'(entry) + 16.0) * NOMINAL_S / s;
  endfunction

  // The calibration rule as calrule.py and ullfracn_gaincalc take it, floor
  // for floor, on counts and the top 15 bits of the words. A fit out of
  // reach reads 31, as the unit gives it.
  function automatic int rule_code(input int c0, input int c1, input int c2, input int entry,
                                   input longint fit_top, input longint now_top);
    longint halves, b2, a2, d2, span, bend, offset, den, divisor, product, dividend;
    int     shift, right, scale;
    halves = (2048 * now_top) / fit_top;
    b2     = c2 - c0;
    a2     = c2 + c0 - 2 * c1;
    d2     = halves - 2 * c1;
    if (b2 <= 0 || b2 >= 1024) return 31;
    shift = 0;
    while ((b2 << shift) < 512) shift++;
    span   = b2 << shift;
    bend   = a2 <<< shift;
    offset = d2 <<< shift;
    if (bend < -1024 || bend >= 1024 || offset < -2048 || offset >= 2048) return 31;
    den = (span * span + 2 * bend * offset) >>> 7;
    if (den <= 0) return 31;
    divisor = den;
    right   = 0;
    while (divisor >= 2048) begin
      divisor = divisor >>> 1;
      right++;
    end
    product = (halves * (entry + 16)) >>> 1;
    product = (product * 215) >>> 8;
    product = (product * span) >>> 10;
    scale   = 2 + shift - right;
    product = (scale >= 0) ? product <<< scale : product >>> -scale;
    dividend = product - 31 * divisor;
    if (dividend < 0) return 0;
    return (dividend >= 64 * divisor) ? 31 : int'(dividend / (2 * divisor));
  endfunction

  // the rule on the fit the sequencer holds, seen from the word in use
  function automatic int logic_rule_code(input int entry);
    return rule_code(int'(dut.u_sequencer.counts[0]), int'(dut.u_sequencer.counts[1]),
                     int'(dut.u_sequencer.counts[2]), entry, longint'(dut.u_sequencer.word_fit),
                     longint'({dut.word_n, dut.word_f[19:10]}));
  endfunction

  function automatic int table_entry(input int code);
    return entries[code >> 1];
  endfunction

  // ==========================================================================
  // Register bus
  // ==========================================================================

  task automatic write_reg(input logic [3:0] address, input int value);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = value[23:0];
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output int value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_we   = 1'b0;
    @(negedge ref_clk);
    value = int'(reg_rdata);
  endtask

  task automatic write_word(input real ratio, input int control);
    int n, f;
    n = $rtoi(ratio);
    f = $rtoi((ratio - real'(n)) * 1048576.0 + 0.5);
    write_reg(ADDR_N, n);
    write_reg(ADDR_F, f);
    write_reg(ADDR_CTRL, control | CTRL_LOAD);
  endtask

  // TABLE_FIT writes the include's table, a distinct entry for each band
  // pair, and any other value fills every entry with it
  task automatic write_table(input int value);
    int packed_word;
    for (int i = 0; i < 16; i++) entries[i] = (value == TABLE_FIT) ? fit_table[i] : value;
    for (int i = 0; i < 4; i++) begin
      packed_word = entries[4 * i] | (entries[4 * i + 1] << 5) | (entries[4 * i + 2] << 10)
                  | (entries[4 * i + 3] << 15);
      write_reg(ADDR_TABLE + 4'(i), packed_word);
    end
  endtask

  // ==========================================================================
  // Steps of the cases
  // ==========================================================================

  task automatic power_on(input int set, input real ratio, input int control, input int entry);
    rst_n = 1'b0;
    fit   = set;
    model_reset();
    #(3.0 * REF_NS);
    rst_n = 1'b1;
    write_table(entry);
    write_word(ratio, control);
  endtask

  task automatic wait_locked(input real limit_us, output bit ok);
    real deadline;
    deadline = $realtime + limit_us * 1000.0;
    ok = 1'b0;
    while ($realtime < deadline && !ok) begin
      #(10.0 * REF_NS);
      ok = locked === 1'b1;
    end
  endtask

  task automatic wait_state(input int wanted_state, input real limit_us, output bit ok);
    real deadline;
    deadline = $realtime + limit_us * 1000.0;
    ok = 1'b0;
    while ($realtime < deadline && !ok) begin
      @(posedge ref_clk);
      ok = int'(dut.u_sequencer.state) == wanted_state;
    end
  endtask

  // mean oscillator frequency over a span, from the phase the model keeps
  task automatic measure_hz(input real span_us, output real hz);
    real cycles_before, time_before;
    cycles_before = cycles_total;
    time_before   = $realtime;
    #(span_us * 1000.0);
    hz = (cycles_total - cycles_before) * 1.0e9 / ($realtime - time_before);
  endtask

  // A locked loop in its band: band by the rule, vctl in the lock window,
  // gain inside the calibrated window, B pulses paired with A, frequency.
  task automatic check_lock(input real ratio, input bit check_band);
    int  want, seen, entry, status, code;
    bit  close_call;
    real c0, c1, c2, target, slope, gain, volts, hz;

    // a LOAD in band leaves locked set while the code is recomputed
    for (int i = 0; i < 1000 && int'(dut.u_sequencer.state) == STATE_RECALC; i++) @(posedge ref_clk);

    target = ratio * REF_HZ;
    entry  = table_entry(band);

    // codes above a shorter table run as its top band
    if (check_band) begin
      expected_band(ratio, want, close_call);
      seen = (int'(band) < FIT_BANDS) ? int'(band) : FIT_BANDS - 1;
      check(seen == want || (close_call && (seen - want == 1 || want - seen == 1)),
            $sformatf("band %0d, the search rule gives %0d at N.F %0.5f", band, want, ratio));
    end

    // counts of the fit, seen from the present word after an in-band step
    c0   = real'(dut.u_sequencer.counts[0]);
    c1   = real'(dut.u_sequencer.counts[1]);
    c2   = real'(dut.u_sequencer.counts[2]);
    code = logic_rule_code(entry);
    check(int'(pump) == code,
          $sformatf("pump code %0d, the rule on counts %0.0f %0.0f %0.0f at N.F %0.5f gives %0d",
                    pump, c0, c1, c2, ratio, code));

    volts = lock_volts(band, ratio);
    slope = osc_slope(band, volts) / target * 1024.0;
    gain  = (real'(pump) + 16.0) / (real'(entry) + 16.0) * slope / NOMINAL_S;
    check((code != 0 && code != 31) ? (gain >= GAIN_LOW && gain <= GAIN_HIGH) : 1'b1,
          $sformatf("loop gain %0.3f of nominal at pump %0d, model slope %0.1f counts/V", gain, pump, slope));
    check(volts >= LOCK_LOW && volts <= LOCK_HIGH,
          $sformatf("band %0d meets N.F %0.5f at %0.3f V, outside %0.1f to %0.1f V",
                    band, ratio, volts, LOCK_LOW, LOCK_HIGH));
    check(v_ctl >= LOCK_LOW - 0.05 && v_ctl <= LOCK_HIGH + 0.05,
          $sformatf("model vctl %0.3f V at lock", v_ctl));

    $display("  N.F %0.5f: band %0d, pump %0d, counts %0.0f %0.0f %0.0f, lock at %0.3f V, gain %0.3f",
             ratio, band, pump, c0, c1, c2, volts, gain);

    b_widest  = 0.0;
    a_widest  = 0.0;
    sel_moves = 0;
    measure_hz(20.0, hz);
    // at an integer word only the dither moves the residue, and rarely
    if (dut.word_f != '0 && dut.word_cancel)
      check(sel_moves > 100, $sformatf("sel moved %0d times in 20 us at a fractional word", sel_moves));
    check(hz / target - 1.0 < 2.0e-4 && 1.0 - hz / target < 2.0e-4,
          $sformatf("oscillator %0.6f MHz against %0.6f MHz", hz / 1.0e6, target / 1.0e6));
    check(clr_a === 1'b0 && clr_b === 1'b0, "a detector still held clear in lock");
    check(b_widest < 3.0 && a_widest < 3.0,
          $sformatf("widest detector pulse A %0.2f ns, B %0.2f ns", a_widest, b_widest));

    read_reg(ADDR_STATUS, status);
    check(status[4] == 1'b1 && status[8:5] == STATE_SHARED,
          $sformatf("STATUS %03h does not read locked and shared", status));
    check(cal_fail === 1'b0, "cal_fail set in lock");
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  // result that the fit set states for its word, by the calibration rule
  task automatic check_expected(input int slot);
    int  seen, want;
    seen = int'(band);
    want = fit_expect_band[slot];
    check(seen == want || (fit_expect_close[slot] && (seen - want == 1 || want - seen == 1)),
          $sformatf("band %0d, the set states %0d%s", seen, want,
                    fit_expect_close[slot] ? " or a neighbour" : ""));
    check(int'(pump) >= fit_expect_low[slot] && int'(pump) <= fit_expect_high[slot],
          $sformatf("pump code %0d, the set states %0d to %0d", pump, fit_expect_low[slot],
                    fit_expect_high[slot]));
  endtask

  task automatic case_cold(input int set, input int word);
    bit  ok;
    int  slot;
    real ratio;
    slot  = set * FIT_WORDS + word;
    ratio = fit_word[word];
    begin_case($sformatf("cold_%s_%0.2f", fit_name[set], ratio));
    power_on(set, ratio, CTRL_RUN, TABLE_FIT);
    if (fit_expect_lock[slot]) begin
      wait_locked(COLD_US, ok);
      check(ok, "no lock after a cold start");
      if (ok) begin
        check_expected(slot);
        check_lock(ratio, 1'b1);
      end
      check(lost_lock === 1'b0, "lost_lock set on a clean start");
    end else begin
      wait_state(STATE_FAIL, COLD_US, ok);
      check(ok && cal_fail === 1'b1, "the set states a failed calibration, cal_fail not set");
      check(locked === 1'b0, "locked set where the set states a failed calibration");
    end
    end_case();
  endtask

  task automatic case_step_in_band();
    bit  ok, searched;
    int  band_before, code;
    real ratio, stepped;
    begin_case("step_in_band");
    ratio = 20.0;
    power_on(0, ratio, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock at the first word");
    band_before = band;

    // a step that keeps lock inside 0.6 to 1.1 V in the same band
    stepped = 20.0 * osc_hz(band, lock_volts(band, ratio) + 0.12) / osc_hz(band, lock_volts(band, ratio));
    write_word(stepped, CTRL_RUN);
    searched = 1'b0;
    for (int i = 0; i < 200; i++) begin
      @(posedge ref_clk);
      if (int'(dut.u_sequencer.state) == STATE_SEARCH) searched = 1'b1;
    end
    check(!searched, "an in-band step started a band search");
    check(int'(band) == band_before, "band changed on an in-band step");

    code = logic_rule_code(table_entry(band));
    check(int'(pump) == code,
          $sformatf("pump code %0d after the step, the rule on the fit seen from the new word gives %0d",
                    pump, code));

    #(5000.0);
    wait_locked(200.0, ok);
    check(ok, "not locked after an in-band step");
    if (ok) check_lock(stepped, 1'b0);
    check(lost_lock === 1'b0, "lost_lock set by an in-band step");
    end_case();
  endtask

  // A LOAD inside the band keeps the band and one outside it ends in band
  // search, so the search rule's band is checked only after a search.
  task automatic check_after_load(input real ratio, input int band_before, input int searched_before);
    bit searched;
    searched = search_cycles != searched_before;
    if (!searched)
      check(int'(band) == band_before,
            $sformatf("band %0d became %0d at N.F %0.5f with no band search", band_before, band, ratio));
    check_lock(ratio, searched);
  endtask

  task automatic case_write_orders();
    int band_before, searched_before;
    bit ok;
    int status, n_before;
    begin_case("write_orders_top");
    power_on(0, 23.5, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock at 23.5");

    // N first: 24.5 in the shadows for a while, never loaded
    band_before     = band;
    searched_before = search_cycles;
    write_reg(ADDR_N, 24);
    n_before = int'(dut.n_div);
    #(2000.0);
    check(int'(dut.n_div) == n_before && int'(dut.n_div) == 23, "N reached the divider before LOAD");
    write_reg(ADDR_F, 0);
    write_reg(ADDR_CTRL, CTRL_RUN | CTRL_LOAD);
    #(1000.0);
    read_reg(ADDR_STATUS, status);
    check(status[0] == 1'b0, "24.0 written N first was refused");
    check(int'(dut.n_div) == 24 && int'(dut.f_div) == 0, "divider word is not 24.0");
    wait_locked(COLD_US, ok);
    check(ok, "no lock at 24.0");
    if (ok) check_after_load(24.0, band_before, searched_before);

    // F first: 24.5 again in between
    band_before     = band;
    searched_before = search_cycles;
    write_reg(ADDR_F, 20'h80000);
    write_reg(ADDR_N, 23);
    write_reg(ADDR_CTRL, CTRL_RUN | CTRL_LOAD);
    #(1000.0);
    read_reg(ADDR_STATUS, status);
    check(status[0] == 1'b0, "23.5 written F first was refused");
    check(int'(dut.n_div) == 23 && int'(dut.f_div) == 20'h80000, "divider word is not 23.5");
    wait_locked(COLD_US, ok);
    check(ok, "no lock back at 23.5");
    if (ok) check_after_load(23.5, band_before, searched_before);
    end_case();
  endtask

  task automatic case_refused();
    bit ok;
    int status;
    begin_case("refused_pair");
    power_on(0, 20.0, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock at 20.0");

    write_reg(ADDR_N, 24);
    write_reg(ADDR_F, 20'h80000);
    write_reg(ADDR_CTRL, CTRL_RUN | CTRL_LOAD);
    #(1000.0);
    read_reg(ADDR_STATUS, status);
    check(status[0] == 1'b1, "24.5 was not flagged");
    check(int'(dut.n_div) == 20 && int'(dut.f_div) == 0, "the old word did not stay after 24.5");
    check(locked === 1'b1, "lock lost on a refused pair");

    write_reg(ADDR_STATUS, 1);
    read_reg(ADDR_STATUS, status);
    check(status[0] == 1'b0, "refused flag did not clear");

    write_reg(ADDR_N, 11);
    write_reg(ADDR_F, 20'hFFFFF);
    write_reg(ADDR_CTRL, CTRL_RUN | CTRL_LOAD);
    #(1000.0);
    read_reg(ADDR_STATUS, status);
    check(status[0] == 1'b1, "11.99 was not flagged");
    check(int'(dut.n_div) == 20 && int'(dut.f_div) == 0, "the old word did not stay after 11.99");
    check(locked === 1'b1 && lost_lock === 1'b0, "lock disturbed by a refused pair");
    end_case();
  endtask

  task automatic case_range_trip();
    bit ok;
    real ratios [3];
    ratios[0] = 12.0;
    ratios[1] = 24.0;
    ratios[2] = 12.0;
    begin_case("trip_12_24_12");
    power_on(0, ratios[0], CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock at 12.0");
    for (int i = 1; i < 3; i++) begin
      write_word(ratios[i], CTRL_RUN);
      #(1000.0);
      check(locked === 1'b0, $sformatf("locked still set after a LOAD of %0.1f", ratios[i]));
      wait_locked(COLD_US, ok);
      check(ok, $sformatf("no lock after a LOAD of %0.1f", ratios[i]));
      if (ok) check_lock(ratios[i], 1'b1);
    end
    check(lost_lock === 1'b0, "lost_lock set on a LOAD out of band");
    end_case();
  endtask

  task automatic case_outside_window();
    bit  ok, searched;
    int  first_band;
    real ratio, stepped;
    begin_case("load_outside_0v6_1v1");
    ratio = 17.0;
    power_on(0, ratio, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock at 17.0");
    first_band = band;

    // lands at 1.15 V in this band: inside its 1.2 V count, outside 1.1 V
    stepped = ratio * osc_hz(band, 1.15) / osc_hz(band, lock_volts(band, ratio));
    check(stepped < 1.2 * ratio && osc_hz(band, 1.15) < osc_hz(band, preset_volts(2'd3)),
          "step does not land between the 1.1 V point and the 1.2 V count");
    write_word(stepped, CTRL_RUN);
    searched = 1'b0;
    for (int i = 0; i < 200; i++) begin
      @(posedge ref_clk);
      if (int'(dut.u_sequencer.state) == STATE_SEARCH) searched = 1'b1;
    end
    check(searched, "no band search after a LOAD outside the 0.6 to 1.1 V points");
    wait_locked(COLD_US, ok);
    check(ok, "no lock after the band search");
    if (ok) check_lock(stepped, 1'b1);
    check(int'(band) != first_band, "band search kept the band that needed 1.15 V");
    end_case();
  endtask

  task automatic case_cal_fail();
    bit ok;
    int status;
    begin_case("cal_fail_out_of_band");
    power_on(0, 24.0, CTRL_RUN | CTRL_MANUAL, TABLE_FIT);
    write_reg(ADDR_BAND, 0);
    wait_state(STATE_FAIL, 200.0, ok);
    #(2.0 * REF_NS);
    check(ok, "manual band 0 at 24.0 did not fail calibration");
    check(cal_fail === 1'b1, "cal_fail not set");
    check(locked === 1'b0, "locked set after a failed calibration");
    check(preset === 2'd2 && clr_a === 1'b1 && clr_b === 1'b1, "vctl not held with both detectors clear");
    read_reg(ADDR_STATUS, status);
    check(status[2] == 1'b1, "STATUS does not show cal_fail");
    end_case();

    begin_case("cal_fail_timeout");
    power_on(0, 20.0, CTRL_RUN, TABLE_FIT);
    wait_state(STATE_SEARCH, 20.0, ok);
    #(1000.0);
    ring_dead = 1'b1;
    wait_state(STATE_FAIL, 100.0, ok);
    #(2.0 * REF_NS);
    check(ok, "a stopped divider did not time the window out");
    check(cal_fail === 1'b1, "cal_fail not set on a time-out");
    check(locked === 1'b0, "locked set with the divider stopped");
    ring_dead = 1'b0;
    end_case();
  endtask

  task automatic case_saturated();
    bit  ok;
    int  status;
    real quotient, volts, slope, gain, excess;
    begin_case("pump_code_clamp");
    power_on(0, 20.0, CTRL_RUN, 0);
    wait_locked(COLD_US, ok);
    check(ok, "no lock with table entries of 0");
    check(int'(pump) == 0, $sformatf("pump code %0d, the rule asks for a negative code", pump));
    read_reg(ADDR_STATUS, status);
    check(status[1] == 1'b1, "STATUS does not flag the clamped code");
    if (ok) begin
      check_lock(20.0, 1'b1);

      // The clamp leaves the gain above nominal by 16 over the rule's
      // quotient, so the window is checked about that excess.
      quotient = rule_quotient(real'(dut.u_sequencer.counts[0]), real'(dut.u_sequencer.counts[1]),
                               real'(dut.u_sequencer.counts[2]), table_entry(band));
      volts    = lock_volts(band, 20.0);
      slope    = osc_slope(band, volts) / (20.0 * REF_HZ) * 1024.0;
      gain     = (real'(pump) + 16.0) / (real'(table_entry(band)) + 16.0) * slope / NOMINAL_S;
      excess   = 16.0 / quotient;
      check(quotient < 15.5, $sformatf("the rule's quotient %0.2f asks for no clamp", quotient));
      check(gain >= GAIN_LOW * excess && gain <= GAIN_HIGH * excess,
            $sformatf("loop gain %0.3f of nominal at the clamped code, the clamp gives %0.3f",
                      gain, excess));
    end
    end_case();
  endtask

  task automatic case_modes();
    bit ok;
    begin_case("classical_mode");
    power_on(0, 17.77, CTRL_RUN & ~CTRL_CANCEL, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock with cancellation off");
    if (ok) check_lock(17.77, 1'b1);
    check(sel == '0, "cells on path B with cancellation off");
    end_case();

    begin_case("table_code");
    power_on(1, 17.77, CTRL_RUN & ~CTRL_GAIN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock with gain calibration off");
    check(int'(pump) == table_entry(band),
          $sformatf("pump code %0d with gain calibration off, band %0d selects entry %0d",
                    pump, band, table_entry(band)));
    check(cal_fail === 1'b0 && lost_lock === 1'b0, "a flag set with gain calibration off");
    end_case();
  endtask

  task automatic case_reference_loss();
    bit     ok;
    int     status;
    real    held, stopped_at, edges_away;
    longint edges_at_stop;
    begin_case("reference_loss");
    power_on(0, 20.0, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock before the reference stops");

    @(posedge ref_clk);
    #(2.0);
    ref_running = 1'b0;
    edges_at_stop = div_edges;
    stopped_at    = $realtime;
    #(600.0);
    check(locked === 1'b0, "locked still set 600 ns after the reference stopped");
    check(lost_lock === 1'b1, "lost_lock not set while the reference is away");
    check(preset === 2'd2 && clr_a === 1'b1 && clr_b === 1'b1, "vctl not held at preset 2 with detectors clear");
    #(3000.0);
    held = v_ctl;
    check(held > preset_volts(2'd2) - 0.01 && held < preset_volts(2'd2) + 0.01,
          $sformatf("vctl %0.3f V while the reference is away", held));
    edges_away = osc_hz(band, preset_volts(2'd2)) * ($realtime - stopped_at) * 1.0e-9 / 20.0;
    check(pd === 1'b0 && real'(div_edges - edges_at_stop) > 0.5 * edges_away,
          $sformatf("%0d divider edges since the reference stopped, about %0.0f expected",
                    div_edges - edges_at_stop, edges_away));

    next_rise   = $realtime + 7.3;
    next_fall   = next_rise + REF_NS / 2.0;
    ref_running = 1'b1;
    wait_locked(COLD_US, ok);
    check(ok, "no lock after the reference returned");
    if (ok) check_lock(20.0, 1'b1);
    read_reg(ADDR_STATUS, status);
    check(status[3] == 1'b1, "lost_lock did not stay in STATUS");
    end_case();
  endtask

  // A short loss, just past the watchdog's limit, so that its flag is back
  // low within a few reference cycles of the return.
  task automatic case_lost_reference_status();
    bit ok;
    int status;
    begin_case("lost_reference_status");
    power_on(0, 20.0, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock before the reference stops");
    read_reg(ADDR_STATUS, status);
    check(status[9] == 1'b0, "lost reference set in STATUS before the reference stopped");
    check(status[4] == 1'b1, "STATUS does not read locked before the reference stopped");

    @(posedge ref_clk);
    #(2.0);
    ref_running = 1'b0;
    #(400.0);
    check(lost_lock === 1'b1 && locked === 1'b0, "the watchdog did not see a 400 ns loss");
    next_rise   = $realtime + 3.1;
    next_fall   = next_rise + REF_NS / 2.0;
    ref_running = 1'b1;
    wait (dut.ref_lost_div === 1'b0);
    #(10.0 * REF_NS);

    read_reg(ADDR_STATUS, status);
    check(status[9] == 1'b1, "lost reference not set in STATUS after the reference returned");
    write_reg(ADDR_STATUS, 1 << 9);
    read_reg(ADDR_STATUS, status);
    check(status[9] == 1'b0, "lost reference did not clear on a write of one");
    wait_locked(COLD_US, ok);
    check(ok, "no lock after the reference returned");
    read_reg(ADDR_STATUS, status);
    check(status[9] == 1'b0 && status[4] == 1'b1, $sformatf("STATUS %03h after relock", status));
    end_case();
  endtask

  // From the top of the range to a word outside the band: the loop runs on
  // the new word in the old band while the band test runs, so the divider
  // sees its fastest intervals (R5-13, R5-14).
  task automatic case_load_from_top();
    bit ok, searched;
    int band_before;
    begin_case("load_24_to_15.5");
    mod_edges     = 0;
    mod_low       = 0;
    mod_unknown   = 0;
    mod_watching  = 1'b1;
    power_on(0, 24.0, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock at 24.0");
    if (ok) check_lock(24.0, 1'b1);
    band_before = band;

    // locked stays set while the band test runs on the new word, so the
    // relock is awaited from the start of band search
    write_word(15.5, CTRL_RUN);
    wait_state(STATE_SEARCH, 20.0, searched);
    check(searched, "no band search after a LOAD of 15.5 from 24.0");
    check(locked === 1'b0, "locked still set at band search after a LOAD of 15.5");
    wait_locked(COLD_US, ok);
    check(ok, "no lock after a LOAD of 15.5");
    check(int'(band) != band_before, $sformatf("band %0d kept from 24.0 at 15.5", band));
    if (ok) check_lock(15.5, 1'b1);
    check(lost_lock === 1'b0, "lost_lock set by a LOAD out of band");
    mod_watching = 1'b0;
    check(mod_edges > 1000, $sformatf("mod watched at %0d divider edges", mod_edges));
    check(mod_low == 0 && mod_unknown == 0,
          $sformatf("mod under 8 at %0d and unknown at %0d of %0d divider edges, first at %0.3f us",
                    mod_low, mod_unknown, mod_edges, mod_first_bad / 1000.0));
    end_case();
  endtask

  task automatic case_slow_slip();
    bit  ok, cleared;
    real target;
    begin_case("slow_slip");
    power_on(0, 20.0, CTRL_RUN, TABLE_FIT);
    wait_locked(COLD_US, ok);
    check(ok, "no lock before the error");

    // 500 ppm short: half an edge a window, inside the count limit
    target       = 20.0 * REF_HZ;
    ceiling_hz   = target * (1.0 - 500.0e-6);
    good_windows = 0;
    cleared      = 1'b0;
    for (int i = 0; i < 200 && !cleared; i++) begin
      #(1000.0);
      cleared = locked !== 1'b1;
    end
    check(cleared, "locked stayed set through 200 us of a 500 ppm error");
    check(good_windows > 0, "no window passed the count limit, so the running difference was not tested");
    wait_state(STATE_SEARCH, 400.0, ok);
    check(ok, "no band search after repeated slips");
    check(lost_lock === 1'b1, "lost_lock not set after the second failed window");
    ceiling_hz = NEVER;
    end_case();
  endtask

  task automatic case_release_phase(input real offset);
    bit ok;
    int want;
    bit close_call;
    begin_case($sformatf("release_at_%0.1fns", offset));
    fit = 0;
    expected_band(RELEASE_RATIO, want, close_call);
    power_on(0, RELEASE_RATIO, CTRL_RUN | CTRL_MANUAL, TABLE_FIT);
    write_reg(ADDR_BAND, want);
    wait_locked(COLD_US, ok);
    check(ok, "no lock");
    if (ok) begin
      // Three divider periods lost at once are a slip. The loop is released
      // again with the divider at the chosen phase to the reference.
      release_offset = offset;
      phase = phase - 3.0 * 20.0;
      wait_state(10, 10.0, ok);
      check(ok, "the slip did not clear the detectors");
      wait_state(8, 10.0, ok);
      check(ok, "loop not released again after a slip");
      wait_locked(200.0, ok);
      check(ok, $sformatf("no lock after release with the divider edge at %0.1f ns", offset));
      if (ok) check_lock(RELEASE_RATIO, 1'b1);
      check(lost_lock === 1'b0, "lost_lock set after one slip");
    end
    end_case();
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    load_fits();
    if (!$value$plusargs("only=%s", only_case)) only_case = "";

    for (int set = 0; set < FIT_SETS; set++)
      for (int word = 0; word < FIT_WORDS; word++)
        if (wanted($sformatf("cold_%s_%0.2f", fit_name[set], fit_word[word]))) case_cold(set, word);
    if (wanted("step_in_band"))         case_step_in_band();
    if (wanted("write_orders_top"))     case_write_orders();
    if (wanted("refused_pair"))         case_refused();
    if (wanted("trip_12_24_12"))        case_range_trip();
    if (wanted("load_outside_0v6_1v1")) case_outside_window();
    if (wanted("cal_fail"))             case_cal_fail();
    if (wanted("pump_code_clamp"))      case_saturated();
    if (wanted("modes"))                case_modes();
    if (wanted("reference_loss"))       case_reference_loss();
    if (wanted("lost_reference_status")) case_lost_reference_status();
    if (wanted("load_24_to_15.5"))      case_load_from_top();
    if (wanted("slow_slip"))            case_slow_slip();
    for (int i = 0; i < 8; i++)
      if (wanted($sformatf("release_at_%0.1fns", -0.3 - 2.5 * i))) case_release_phase(-0.3 - 2.5 * i);

    $display("logic bench: %0d cases, %0d checks passed, %0d failed", cases_run, total_passed, total_failed);
    $finish;
  end

endmodule
