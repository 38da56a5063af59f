module sar_ctrl (
  input  logic       CLK,
  input  logic       PD,
  input  logic       CMP,
  output logic       LAT,
  output logic       TRK,
  output logic [5:0] PEN,
  output logic [5:0] NEN,
  output logic [5:0] D,
  output logic       DV
);

  // frame cycles
  localparam logic [3:0] WAKE       = 4'd6;   // held in power-down; the first counted cycle is 7
  localparam logic [3:0] DONE       = 4'd8;   // its rising edge ends the conversion (R9)
  localparam logic [3:0] RESTORE    = 4'd9;   // trial and keep flags return to idle
  localparam logic [3:0] LAST_TRACK = 4'd13;  // TRK falls at R14

  // latch windows, one bit a cycle: lat_rise holds through cycles 15 1 2 4 5 7 8,
  // lat_fall from F15 F1 F4 F7 for one period
  localparam logic [15:0] RISE_CYCLES = 16'b1000_0001_1011_0110;
  localparam logic [15:0] FALL_CYCLES = 16'b1000_0000_1001_0010;

  logic       awake_meta, awake;
  logic [3:0] cycle, next_cycle;
  logic       sampled;
  logic       lat_rise, lat_fall;
  logic       use_p, use_n;
  logic       arrays_on;
  logic       keep_b4, keep_b3, keep_b2, keep_b1, keep_b0;
  logic       trial_b3, trial_b2, trial_b1, trial_b0;
  logic       decision;
  logic [4:0] magnitude;
  logic [5:0] code, bits;
  logic [6:0] total;

  // power-down release
  always_ff @(posedge CLK or posedge PD)
    if (PD) {awake, awake_meta} <= 2'b00;
    else    {awake, awake_meta} <= {awake_meta, 1'b1};

  assign next_cycle = cycle + {3'b000, awake};

  // a trial is kept when the input lies beyond it, on the side of the chosen array
  assign decision = (CMP == use_n);

  // code = clamp(32 + s (m + r), 0, 63) as one increment: for s = -1 it is ~m + (1 - r),
  // and in both cases the carry in is CMP
  assign magnitude = {keep_b4, keep_b3, keep_b2, keep_b1, keep_b0} ^ {5{!use_n}};
  assign total = {1'b0, use_n, magnitude} + {6'd0, CMP};
  assign code = total[6] ? 6'd63 : total[5:0];

  // rising-edge state
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      cycle    <= WAKE;
      sampled  <= 1'b0;
      TRK      <= 1'b0;
      DV       <= 1'b0;
      D        <= 6'd0;
      lat_rise <= 1'b0;
      arrays_on <= 1'b0;
      keep_b3  <= 1'b0;
      keep_b1  <= 1'b0;
      trial_b2 <= 1'b0;
      trial_b0 <= 1'b0;
    end else begin
      cycle <= next_cycle;

      // track from R9, or from the first counted cycle after a wake-up, to R14
      if (cycle == LAST_TRACK) begin
        TRK     <= 1'b0;
        sampled <= 1'b1;
      end else if (cycle == DONE || (cycle == WAKE && awake && !sampled)) begin
        TRK <= 1'b1;
      end

      // a frame without its own sample raises no DV
      DV <= (cycle == DONE) && sampled;
      if (cycle == DONE && sampled)
        D <= code;

      lat_rise <= sampled && RISE_CYCLES[next_cycle];

      // arrays may be on from R15 to R9
      if (cycle == LAST_TRACK + 4'd1)
        arrays_on <= 1'b1;
      else if (cycle == DONE)
        arrays_on <= 1'b0;

      // captures at R3 (b3) and R6 (b1)
      case (cycle)
        4'd2: begin
          keep_b3  <= decision;
          trial_b2 <= 1'b1;
        end
        4'd5: begin
          keep_b1  <= decision;
          trial_b0 <= 1'b1;
        end
        RESTORE: begin
          keep_b3  <= 1'b1;
          keep_b1  <= 1'b1;
          trial_b2 <= 1'b0;
          trial_b0 <= 1'b0;
        end
        default: ;
      endcase
    end

  // falling-edge state: sign at F15, captures at F1 (b4), F4 (b2) and F7 (b0)
  always_ff @(negedge CLK or posedge PD)
    if (PD) begin
      lat_fall <= 1'b1;
      use_p    <= 1'b0;
      use_n    <= 1'b0;
      keep_b4  <= 1'b0;
      keep_b2  <= 1'b0;
      keep_b0  <= 1'b0;
      trial_b3 <= 1'b0;
      trial_b1 <= 1'b0;
    end else begin
      lat_fall <= FALL_CYCLES[cycle];

      case (cycle)
        4'd15: begin
          use_n <= CMP;
          use_p <= !CMP;
        end
        4'd1: begin
          keep_b4  <= decision;
          trial_b3 <= 1'b1;
        end
        4'd4: begin
          keep_b2  <= decision;
          trial_b1 <= 1'b1;
        end
        4'd7:
          keep_b0 <= decision;
        RESTORE: begin
          use_p    <= 1'b0;
          use_n    <= 1'b0;
          keep_b4  <= 1'b1;
          keep_b2  <= 1'b1;
          keep_b0  <= 1'b1;
          trial_b3 <= 1'b0;
          trial_b1 <= 1'b0;
        end
        default: ;
      endcase
    end

  // outputs are products of flops of which at most one changes at any clock edge, and PD only
  // clears their factors (lat_fall is set), so they cannot glitch, not even when PD rises
  assign LAT  = lat_rise && !lat_fall;
  assign bits = {keep_b4, trial_b3 && keep_b3, trial_b2 && keep_b2,
                 trial_b1 && keep_b1, trial_b0 && keep_b0, 1'b1};
  assign NEN  = bits & {6{use_n && arrays_on}};
  assign PEN  = bits & {6{use_p && arrays_on}};

endmodule
