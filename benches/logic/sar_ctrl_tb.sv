`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 390.625;
  localparam real LSB = 0.6 / 64.0;
  localparam real VMID = 0.6;
  localparam real COMPARATOR_DELAY = 20.0;
  localparam real MARGIN = 0.1;   // LSB kept between a random level and any transition
  localparam real SIDE = 0.12;    // LSB either side of a transition
  localparam real CLOSE = 0.002;  // LSB either side of a decision edge, far above rounding
  localparam real BEYOND = 0.05;  // V beyond each end of the input range
  localparam int  CHANNELS = 8;
  localparam int  WINDOWS = 10;   // multiplexer windows of a wake-up, the first one included
  localparam int  PHASES = 36;
  localparam int  RANGE_SESSIONS = 4;
  localparam int  PD_SESSIONS = 128;  // 16 cycles, 2 half cycles, 4 clock cases
  localparam int  SESSIONS = RANGE_SESSIONS + PD_SESSIONS;

  // clock around the rise of PD
  localparam int RUNNING = 0, STOPPED_BEFORE = 1, STOPPED_LOW = 2, STOPPED_HIGH = 3;

  logic       CLK = 1'b0, PD = 1'b0, CMP = 1'b0;
  logic       LAT, TRK, DV;
  logic [5:0] PEN, NEN, D;

  sar_ctrl dut (.*);

  int failures = 0;

  task automatic miss(string text);
    failures++;
    $display("miss: %s at %0.1f ns", text, $realtime);
  endtask

  // clock, stopped at its present level while clock_run is low
  bit clock_run = 1'b1;
  always begin
    #(PERIOD / 2);
    if (clock_run) CLK = !CLK;
  end

  // analog channel: sample and hold, DAC with ideal sub-unit weights, comparator
  real vin = VMID, vh = VMID, vdac = VMID, sampled_level = VMID;
  bit  sampled_since_wake = 1'b0;

  function automatic int sub_units(logic [5:0] enables);
    return enables[0] + 2 * enables[1] + 4 * enables[2] + 8 * enables[3]
         + 16 * enables[4] + 32 * enables[5];
  endfunction

  always @(TRK or vin) if (TRK === 1'b1) vh = vin;
  always @(negedge TRK) begin
    sampled_level = vh;
    if (PD === 1'b0) sampled_since_wake = 1'b1;
  end
  always @(PEN or NEN) vdac = VMID + 0.5 * LSB * (sub_units(NEN) - sub_units(PEN));
  always @(LAT or vh or vdac) if (LAT === 1'b1) CMP <= #(COMPARATOR_DELAY) (vh > vdac);

  // the comparator is off in power-down, so its output is unknown until its first latch
  always @(posedge PD) begin
    #(COMPARATOR_DELAY + 1.0);
    if (PD === 1'b1) CMP = 1'bx;
  end

  function automatic int ideal_code(real level);
    int code = $rtoi($floor((level - 0.3) / LSB + 0.5));
    return code < 0 ? 0 : code > 63 ? 63 : code;
  endfunction

  // reference schedule, counted in half periods u from R15 (captures at u = 1 5 8 11 14 17 20)
  function automatic logic [11:0] expected_enables(real held, int u);
    int accepted = 0, trial = 0, weight;
    bit positive = held > VMID;
    logic [5:0] bits;
    if (u < 1 || u >= 20) return 12'd0;
    for (int k = 0; k < 5 && trial == 0; k++) begin
      weight = 16 >> k;
      if (u < 5 + 3 * k)
        trial = weight;
      else if (positive ? held > VMID + (accepted + weight + 0.5) * LSB
                        : !(held > VMID - (accepted + weight + 0.5) * LSB))
        accepted += weight;
    end
    bits = 6'(2 * (accepted + trial) + 1);
    return positive ? {6'd0, bits} : {bits, 6'd0};
  endfunction

  function automatic bit expected_latch(int u);
    return u == 0 || u == 4 || u == 7 || u == 10 || u == 13 || u == 16 || u == 19;
  endfunction

  // frame cycle expected of the controller; the first rising edge after a release is R5
  int  cycle_model = 4;
  bit  held = 1'b0;
  real held_level = VMID;
  int  expected_code = 0;
  int  formula_code = -1;
  bit  formula_positive = 1'b0;

  // 32 + s (m + r) from the controller's own decisions: in the second half of cycle 8 the
  // chosen array holds 2 m + 1 sub-units and CMP holds r (inverted on the P side)
  function automatic int decided_code(logic [5:0] pen, logic [5:0] nen, logic cmp);
    bit positive;
    int units, code;
    positive = nen != 6'd0;
    units = positive ? sub_units(nen) : sub_units(pen);
    if ((^{pen, nen, cmp}) === 1'bx || (pen != 6'd0 && nen != 6'd0) || units % 2 != 1) return -1;
    code = positive ? 32 + units / 2 + cmp : 32 - units / 2 - !cmp;
    return code < 0 ? 0 : code > 63 ? 63 : code;
  endfunction

  task automatic check_outputs();
    logic        lat_want, trk_want, dv_want;
    logic [11:0] enables_want;
    logic [5:0]  d_want;
    int          u;
    if (PD === 1'b1) begin
      {lat_want, trk_want, dv_want, enables_want, d_want} = '0;
    end else begin
      u = ((cycle_model + 1) % 16) * 2 + (CLK ? 0 : 1);
      trk_want = held ? (cycle_model >= 9 && cycle_model <= 13)
                      : (cycle_model >= 7 && cycle_model <= 13);
      lat_want = held && expected_latch(u);
      enables_want = held ? expected_enables(held_level, u) : 12'd0;
      dv_want = held && cycle_model == 9;
      d_want = 6'(expected_code);
      if (held && u == 19) begin
        formula_code = decided_code(PEN, NEN, CMP);
        formula_positive = NEN != 6'd0;
      end
    end
    if ({LAT, TRK, DV, PEN, NEN, D} !== {lat_want, trk_want, dv_want, enables_want, d_want})
      miss($sformatf("cycle %0d: LAT TRK DV PEN NEN D = %b %b %b %b %b %0d, expected %b %b %b %b %b %0d",
                     cycle_model, LAT, TRK, DV, PEN, NEN, D,
                     lat_want, trk_want, dv_want, enables_want[11:6], enables_want[5:0], d_want));
  endtask

  // every half period, halfway
  always @(CLK) begin
    #(PERIOD / 4);
    check_outputs();
  end

  // the DAC may change only at a capture edge, where LAT falls
  real lat_fall_time = -1.0;
  real enables_time = -1.0e9;
  always @(negedge LAT) lat_fall_time = $realtime;
  always @(PEN or NEN) begin
    enables_time = $realtime;
    #0.001;
    if (PD !== 1'b1 && (LAT !== 1'b0 || $realtime - lat_fall_time > 0.002))
      miss($sformatf("enables changed to PEN %b NEN %b outside a capture edge", PEN, NEN));
  end

  // power-down clears the outputs, so none may rise while it is high, not even for a delta
  logic [20:0] outputs_before = 'x, outputs_now;
  always @(LAT or TRK or DV or PEN or NEN or D) begin
    outputs_now = {LAT, TRK, DV, PEN, NEN, D};
    for (int k = 0; k < 21; k++)
      if (PD === 1'b1 && outputs_before[k] === 1'b0 && outputs_now[k] !== 1'b0) begin
        miss($sformatf("LAT TRK DV PEN NEN D rose to %b %b %b %b %b %b in power-down",
                       LAT, TRK, DV, PEN, NEN, D));
        break;
      end
    outputs_before = outputs_now;
  end

  // every DAC change gets a full period before the next latch
  always @(posedge LAT)
    if ($realtime - enables_time < PERIOD - 0.01)
      miss($sformatf("latch %0.1f ns after a DAC change", $realtime - enables_time));

  // levels: both ends, mid-rail, a quarter LSB either side of each array's b4 transition,
  // every code centre, both sides of every transition and of the sign decision, once at SIDE
  // and once at CLOSE, then random levels clear of the transitions
  int  seed = 31415;
  real levels[$];
  int  level_index = 0;
  int  listed = 0;
  bit  converted[512];

  function automatic real uniform();
    return $unsigned($random(seed)) / 4294967296.0;
  endfunction

  function automatic real clear_level();
    real level, position;
    forever begin
      level = 0.28 + 0.64 * uniform();
      position = (level - 0.3) / LSB + 0.5;
      if (position - $floor(position) > MARGIN && $ceil(position) - position > MARGIN)
        return level;
    end
  endfunction

  function automatic real next_level();
    real level = level_index < levels.size() ? levels[level_index] : clear_level();
    level_index++;
    return level;
  endfunction

  initial begin
    real ends[4], offsets[15];
    int order[64], swap, pick;
    ends[0] = 0.3 - BEYOND;
    ends[1] = 0.3;
    ends[2] = 0.9 + BEYOND;
    ends[3] = 0.9;
    offsets[0] = -31.6;
    offsets[1] = -31.4;
    offsets[2] = -31.1;
    offsets[3] = 31.4;
    offsets[4] = 30.6;
    offsets[5] = 30.4;
    offsets[6] = 0.2;
    offsets[7] = -0.2;
    offsets[8] = 0.7;
    offsets[9] = -0.7;
    offsets[10] = 16.75;
    offsets[11] = -16.25;
    offsets[12] = 16.25;
    offsets[13] = -16.75;
    offsets[14] = -1.3;
    foreach (ends[k]) levels.push_back(ends[k]);
    foreach (offsets[k]) levels.push_back(VMID + offsets[k] * LSB);
    for (int c = 0; c < 64; c++) order[c] = c;
    for (int c = 63; c > 0; c--) begin
      pick = $unsigned($random(seed)) % (c + 1);
      swap = order[c];
      order[c] = order[pick];
      order[pick] = swap;
    end
    for (int c = 0; c < 64; c++)
      levels.push_back(0.3 + (order[c] + 0.8 * (uniform() - 0.5)) * LSB);
    for (int j = -32; j <= 30; j++) begin
      levels.push_back(VMID + (j + 0.5 - SIDE) * LSB);
      levels.push_back(VMID + (j + 0.5 + SIDE) * LSB);
    end
    for (int j = -32; j <= 30; j++) begin
      levels.push_back(VMID + (j + 0.5 - CLOSE) * LSB);
      levels.push_back(VMID + (j + 0.5 + CLOSE) * LSB);
    end
    levels.push_back(VMID - CLOSE * LSB);
    levels.push_back(VMID + CLOSE * LSB);
    listed = levels.size();
    if (listed > $size(converted)) $fatal(1, "more listed levels than marks");
    for (int c = 0; c < CHANNELS; c++) draw(c);
  end

  // multiplexer of eight channels; a channel gets its next level once its own conversion is
  // out and another channel is selected, so no level moves while it can be sampled
  real channel_level[CHANNELS];
  int  channel_source[CHANNELS];
  int  channel = 0;
  int  window_channel[$], window_source[$];
  real window_level[$];

  // over range, the channels take levels BEYOND either end in turn, none of them listed
  bit beyond_range = 1'b1;
  int beyond_draws = 0;

  task automatic draw(int target);
    if (beyond_range) begin
      channel_source[target] = -1;
      channel_level[target] = beyond_draws % 2 ? 0.9 + BEYOND : 0.3 - BEYOND;
      beyond_draws++;
    end else begin
      channel_source[target] = level_index;
      channel_level[target] = next_level();
    end
  endtask

  task automatic select_channel(int target);
    channel = target;
    vin = channel_level[channel];
    window_channel.push_back(channel);
    window_source.push_back(channel_source[channel]);
    window_level.push_back(vin);
  endtask

  // channel counter, by the rule of the datasheet: after each wake-up the first channel stays
  // selected until 7 cycles after the first DV rises, then the channel steps every 16 cycles.
  // The first step is timed from the DV edge, because on the netlist DV and the bench's own
  // edge process can race at R9.
  int  cycles_to_step = -1;  // -1 until the first step of a wake-up
  real first_dv_time = -1.0;
  real first_edge_time = -1.0;

  task automatic step_channel();
    if (cycle_model != 0 || TRK !== 1'b0)
      miss($sformatf("channel step in cycle %0d with TRK %b", cycle_model, TRK));
    select_channel((channel + 1) % CHANNELS);
    cycles_to_step = 16;
  endtask

  always @(posedge CLK) if (PD === 1'b0) begin
    if (first_edge_time < 0.0) first_edge_time = $realtime;
    cycle_model = (cycle_model + 1) % 16;
    if (cycle_model == 14) begin
      held = 1'b1;
      held_level = vin;
    end
    if (cycle_model == 9 && held) expected_code = ideal_code(held_level);

    if (cycles_to_step < 0) begin
      if (first_dv_time >= 0.0 && $realtime - first_dv_time > 6.5 * PERIOD) begin
        if ($realtime - first_dv_time > 7.5 * PERIOD)
          miss($sformatf("first channel step %0.1f ns after the first DV", $realtime - first_dv_time));
        step_channel();
      end
    end else if (cycles_to_step > 0) begin
      cycles_to_step--;
      if (cycles_to_step == 0) step_channel();
    end
  end

  // wake-up times, from the first rising edge after the release and, where the clock ran
  // through the release, from the release itself
  real release_time = 0.0;
  bit  release_stopped = 1'b0;
  bit  first_track = 1'b0, first_hold = 1'b0;

  task automatic check_wake(string what, int periods);
    real from_edge = $realtime - first_edge_time;
    real from_release = $realtime - release_time;
    if (first_edge_time < 0.0 || from_edge < periods * PERIOD - 0.1 || from_edge > periods * PERIOD + 1.0)
      miss($sformatf("%s %0.1f ns after the first rising edge of the wake-up, expected %0.1f ns",
                     what, from_edge, periods * PERIOD));
    if (!release_stopped && (from_release <= periods * PERIOD || from_release > (periods + 1) * PERIOD + 1.0))
      miss($sformatf("%s %0.1f ns after the release", what, from_release));
  endtask

  always @(posedge TRK) if (first_track && PD === 1'b0) begin
    first_track = 1'b0;
    check_wake("first TRK", 2);
  end

  always @(negedge TRK) if (first_hold && PD === 1'b0) begin
    first_hold = 1'b0;
    check_wake("first hold", 9);
  end

  // conversions: DV k of a wake-up carries window max(k - 1, 0), the first two both the first
  // channel, and every DV after the first comes exactly one frame after the one before
  int  conversions = 0;
  int  conversions_total = 0;
  real last_dv_time = -1.0;
  bit  code_seen_n[64], code_seen_p[64];
  int  beyond_low = 0, beyond_high = 0;

  always @(posedge DV) begin
    int window;
    if (PD === 1'b0) begin
      if (first_dv_time < 0.0) begin
        first_dv_time = $realtime;
        check_wake("first DV", 20);
      end
      if (last_dv_time >= 0.0 && ($realtime - last_dv_time > 16 * PERIOD + 0.1
                                  || $realtime - last_dv_time < 16 * PERIOD - 0.1))
        miss($sformatf("DV %0.1f ns after the one before", $realtime - last_dv_time));
      last_dv_time = $realtime;
    end
    #1;
    window = conversions == 0 ? 0 : conversions - 1;
    if (PD === 1'b1)
      miss("DV in power-down");
    else if (!sampled_since_wake)
      miss("DV before the first sample of the wake-up");
    else if (window >= window_level.size())
      miss("DV without a window");
    else begin
      if (window_channel[window] != window % CHANNELS)
        miss($sformatf("window %0d held channel %0d", window, window_channel[window]));
      if (D !== 6'(ideal_code(window_level[window])) || D !== 6'(ideal_code(sampled_level)))
        miss($sformatf("code %0d for channel %0d at %0.5f V (held %0.5f V), expected %0d", D,
                       window_channel[window], window_level[window], sampled_level,
                       ideal_code(window_level[window])));
      else if (D !== 6'(formula_code) || formula_code < 0)
        miss($sformatf("code %0d against 32 + s (m + r) = %0d", D, formula_code));
      else if (formula_positive)
        code_seen_n[D] = 1'b1;
      else
        code_seen_p[D] = 1'b1;
      if (window_level[window] < 0.3 && D === 6'd0) beyond_low++;
      if (window_level[window] > 0.9 && D === 6'd63) beyond_high++;
      if (window_source[window] >= 0) converted[window_source[window]] = 1'b1;
      if (window_channel[window] != channel) draw(window_channel[window]);
    end
    conversions++;
    conversions_total++;
  end

  task automatic wait_edges(int edges);
    repeat (edges) @(posedge CLK);
    #1;
  endtask

  task automatic release_pd();
    window_channel.delete();
    window_source.delete();
    window_level.delete();
    conversions = 0;
    cycles_to_step = -1;
    first_dv_time = -1.0;
    first_edge_time = -1.0;
    last_dv_time = -1.0;
    select_channel(0);
    cycle_model = 4;
    held = 1'b0;
    expected_code = 0;
    formula_code = -1;
    first_track = 1'b1;
    first_hold = 1'b1;
    sampled_since_wake = 1'b0;
    PD = 1'b0;
    release_time = $realtime;
  endtask

  // release offsets after a rising edge: 32 across the period, and one either side of each edge
  int phase_count = 0;
  int phase_used[PHASES];

  function automatic real phase(int n);
    case (n)
      32: return 0.005;
      33: return 0.495;
      34: return 0.505;
      35: return 0.995;
      default: return (n + 0.5) / 32.0;
    endcase
  endfunction

  // one wake-up; release_level -1 releases with the clock running at the next phase
  task automatic session(int release_level, int pd_cycle, bit pd_late, real pd_offset, int clock_case);
    int want;

    if (release_level < 0) begin
      @(posedge CLK);
      phase_used[phase_count % PHASES]++;
      #(phase(phase_count % PHASES) * PERIOD);
      phase_count++;
      release_stopped = 1'b0;
      release_pd();
    end else begin
      while (CLK !== release_level[0]) @(CLK);
      #(0.1 * PERIOD);
      clock_run = 1'b0;
      #(0.6 * PERIOD);
      release_stopped = 1'b1;
      release_pd();
      repeat (4) begin
        #(0.3 * PERIOD);
        check_outputs();
      end
      clock_run = 1'b1;
    end

    for (int edges = 0; edges < 25 && DV !== 1'b1; edges++) wait_edges(1);
    if (DV !== 1'b1) miss("no DV after the release");

    for (int edges = 0; edges < 16 * WINDOWS && window_level.size() < WINDOWS; edges++) wait_edges(1);
    if (window_level.size() != WINDOWS)
      miss($sformatf("%0d multiplexer windows after the release", window_level.size()));
    while (cycle_model != pd_cycle) wait_edges(1);
    #(((pd_late ? 0.5 : 0.0) + pd_offset) * PERIOD);

    if (clock_case == STOPPED_BEFORE) begin
      clock_run = 1'b0;
      #(0.6 * PERIOD);
      check_outputs();
    end
    PD = 1'b1;
    want = pd_cycle >= 9 ? WINDOWS : WINDOWS - 1;
    if (conversions != want)
      miss($sformatf("%0d conversions before power-down, expected %0d", conversions, want));

    #1;
    check_outputs();
    if (clock_case == STOPPED_LOW || clock_case == STOPPED_HIGH) begin
      while (CLK !== (clock_case == STOPPED_HIGH)) @(CLK);
      clock_run = 1'b0;
    end
    repeat (9) begin
      #(0.3 * PERIOD);
      check_outputs();
    end
    clock_run = 1'b1;
    #(2.2 * PERIOD);
  endtask

  function automatic real pd_offset(int n);
    case (n % 4)
      0: return 0.02;
      1: return 0.15;
      2: return 0.3;
      default: return 0.47;
    endcase
  endfunction

  initial begin : stimulus
    int low_before, high_before;
    #1 PD = 1'b1;
    #(3.3 * PERIOD);

    // inputs beyond either end, every channel
    for (int n = 0; n < RANGE_SESSIONS; n++) begin
      low_before = beyond_low;
      high_before = beyond_high;
      session(-1, 3 + 4 * n, n % 2, pd_offset(n), RUNNING);
      if (beyond_low == low_before || beyond_high == high_before)
        miss($sformatf("beyond the range: %0d conversions to 0 and %0d to 63 in a wake-up",
                       beyond_low - low_before, beyond_high - high_before));
    end
    beyond_range = 1'b0;
    for (int c = 0; c < CHANNELS; c++) draw(c);

    // PD in every half cycle of the frame with each clock case; every fourth release with the
    // clock stopped, high and low in turn
    for (int n = 0; n < PD_SESSIONS; n++)
      session(n % 4 == 3 ? (n / 4) % 2 : -1, n % 16, (n / 16) % 2, pd_offset(n + n / 16), n / 32);

    if (conversions_total < SESSIONS * (WINDOWS - 1))
      miss($sformatf("only %0d conversions", conversions_total));
    for (int k = 0; k < listed; k++)
      if (!converted[k]) miss($sformatf("level %0.5f V never converted", levels[k]));
    for (int c = 0; c < 64; c++) begin
      if (c >= 32 && !code_seen_n[c]) miss($sformatf("code %0d never given by the N array", c));
      if (c <= 32 && !code_seen_p[c]) miss($sformatf("code %0d never given by the P array", c));
    end
    for (int k = 0; k < PHASES; k++)
      if (phase_used[k] == 0) miss($sformatf("no release at %0.3f of a period", phase(k)));
    $display("failures = %0d", failures);
    $finish(0);
  end

  // a stuck bench is a failure, never a pass
  initial begin
    #(SESSIONS * (WINDOWS + 6) * 16 * PERIOD);
    $display("miss: bench timed out");
    $fatal(1);
  end

endmodule
