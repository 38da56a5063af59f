`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 390.625;
  localparam real LSB = 0.6 / 64.0;
  localparam real VMID = 0.6;
  localparam real COMPARATOR_DELAY = 20.0;
  localparam real MARGIN = 0.1;  // LSB kept between a random level and any transition
  localparam real SIDE = 0.12;   // LSB either side of a transition
  localparam int  CHANNELS = 8;
  localparam int  SESSIONS = 48;
  localparam int  WINDOWS = 10;  // multiplexer windows of a wake-up, the first one included

  logic       CLK = 1'b0, PD = 1'b0, CMP = 1'b0;
  logic       LAT, TRK, DV;
  logic [5:0] PEN, NEN, D;

  sar_ctrl dut (.*);

  int failures = 0;
  int reports = 0;

  task automatic miss(string text);
    failures++;
    if (reports < 40) $display("miss: %s at %0.1f ns", text, $realtime);
    reports++;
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

  // 32 + s (m + r) from the controller's own decisions: just ahead of R9 the chosen array
  // holds 2 m + 1 sub-units and CMP holds r (inverted on the P side)
  function automatic int decided_code(logic [5:0] pen, logic [5:0] nen, logic cmp);
    bit positive;
    int units, code;
    positive = nen != 6'd0;
    units = positive ? sub_units(nen) : sub_units(pen);
    if ((^{pen, nen, cmp}) === 1'bx || (pen != 6'd0 && nen != 6'd0) || units % 2 != 1) return -1;
    code = positive ? 32 + units / 2 + cmp : 32 - units / 2 - !cmp;
    return code < 0 ? 0 : code > 63 ? 63 : code;
  endfunction

  always @(posedge CLK) if (PD === 1'b0) begin
    if (cycle_model == 8) formula_code = decided_code(PEN, NEN, CMP);
    cycle_model = (cycle_model + 1) % 16;
    if (cycle_model == 14) begin
      held = 1'b1;
      held_level = vin;
    end
    if (cycle_model == 9 && held) expected_code = ideal_code(held_level);
  end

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
  // every code centre, both sides of every transition, then random levels clear of the transitions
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
    ends[0] = 0.25;
    ends[1] = 0.3;
    ends[2] = 0.95;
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

  task automatic draw(int target);
    channel_source[target] = level_index;
    channel_level[target] = next_level();
  endtask

  task automatic select_channel(int target);
    channel = target;
    vin = channel_level[channel];
    window_channel.push_back(channel);
    window_source.push_back(channel_source[channel]);
    window_level.push_back(vin);
  endtask

  // channel counter, by the rule of the datasheet: after each wake-up the first channel stays
  // selected until 7 cycles after the first DV rises, then the channel steps every 16 cycles
  int cycles_to_step = -1;  // -1 until the first DV of a wake-up

  always @(posedge DV) if (PD === 1'b0 && cycles_to_step < 0) cycles_to_step = 7;

  always @(posedge CLK) if (PD === 1'b0 && cycles_to_step > 0) begin
    cycles_to_step--;
    if (cycles_to_step == 0) begin
      select_channel((channel + 1) % CHANNELS);
      cycles_to_step = 16;
    end
  end

  // conversions: DV k of a wake-up carries window max(k - 1, 0), the first two both the first channel
  int conversions = 0;
  int conversions_total = 0;

  always @(posedge DV) begin
    int window;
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
      if (D !== 6'(formula_code) || formula_code < 0)
        miss($sformatf("code %0d against 32 + s (m + r) = %0d", D, formula_code));
      converted[window_source[window]] = 1'b1;
      if (window_channel[window] != channel) draw(window_channel[window]);
    end
    conversions++;
    conversions_total++;
  end

  // wake-up times
  real release_time = 0.0;
  bit  first_track = 1'b0, first_hold = 1'b0;

  always @(posedge TRK) if (first_track && PD === 1'b0) begin
    first_track = 1'b0;
    if ($realtime - release_time <= 2 * PERIOD || $realtime - release_time > 3 * PERIOD)
      miss($sformatf("first TRK %0.1f ns after the release", $realtime - release_time));
  end

  always @(negedge TRK) if (first_hold && PD === 1'b0) begin
    first_hold = 1'b0;
    if ($realtime - release_time <= 9 * PERIOD || $realtime - release_time > 10 * PERIOD)
      miss($sformatf("first hold %0.1f ns after the release", $realtime - release_time));
  end

  task automatic wait_edges(int edges);
    repeat (edges) @(posedge CLK);
    #1;
  endtask

  // one wake-up: release at a phase of the clock, convert, then power down in a chosen half cycle
  task automatic session(real phase, int pd_cycle, bit pd_late, int stop_level);
    int want;

    @(posedge CLK);
    #(phase * PERIOD);
    window_channel.delete();
    window_source.delete();
    window_level.delete();
    conversions = 0;
    cycles_to_step = -1;
    select_channel(0);
    cycle_model = 4;
    held = 1'b0;
    expected_code = 0;
    first_track = 1'b1;
    first_hold = 1'b1;
    sampled_since_wake = 1'b0;
    PD = 1'b0;
    release_time = $realtime;

    for (int edges = 0; edges < 25 && DV !== 1'b1; edges++) wait_edges(1);
    if (DV !== 1'b1)
      miss("no DV after the release");
    else if ($realtime - release_time <= 20 * PERIOD || $realtime - release_time > 21 * PERIOD + 1.0)
      miss($sformatf("first DV %0.1f ns after the release", $realtime - release_time));

    // power-down in a chosen half cycle of the last window's frame
    for (int edges = 0; edges < 16 * WINDOWS && window_level.size() < WINDOWS; edges++) wait_edges(1);
    if (window_level.size() != WINDOWS)
      miss($sformatf("%0d multiplexer windows after the release", window_level.size()));
    while (cycle_model != pd_cycle) wait_edges(1);
    #((pd_late ? 0.65 : 0.15) * PERIOD);
    PD = 1'b1;
    want = pd_cycle >= 9 ? WINDOWS : WINDOWS - 1;
    if (conversions != want)
      miss($sformatf("%0d conversions before power-down, expected %0d", conversions, want));

    if (stop_level >= 0) begin
      while (CLK !== stop_level[0]) @(CLK);
      clock_run = 1'b0;
    end
    #1;
    check_outputs();
    repeat (9) begin
      #(0.3 * PERIOD);
      check_outputs();
    end
    clock_run = 1'b1;
    #(2.2 * PERIOD);
  endtask

  // release phases against the clock, edges close to either side included
  function automatic real phase(int n);
    case (n % 8)
      0: return 0.1;
      1: return 0.3;
      2: return 0.45;
      3: return 0.55;
      4: return 0.7;
      5: return 0.9;
      6: return 0.03;
      default: return 0.97;
    endcase
  endfunction

  initial begin : stimulus
    #1 PD = 1'b1;
    #(3.3 * PERIOD);
    for (int n = 0; n < SESSIONS; n++)
      session(phase(n + n / 16), n % 16, (n / 16) % 2, n % 3 - 1);
    if (conversions_total < SESSIONS * (WINDOWS - 1))
      miss($sformatf("only %0d conversions", conversions_total));
    for (int k = 0; k < listed; k++)
      if (!converted[k]) miss($sformatf("level %0.5f V never converted", levels[k]));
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
