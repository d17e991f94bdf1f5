`timescale 1ns/1ps

// Start-up sequencer, band search and lock detector of the DLL, clocked by the
// reference. Every band is entered through PRESET, which parks vctrl at vpre
// with the PFD and the window detector held. TRACK then reads the sampler,
// window and saturation flags once per cycle to step the band, give up on it or
// declare LOCKED, and LOCKED keeps clk_out enabled through phase hits until the
// error persists. A saturation flag read with the sampler flag that points back
// into the band means the PFD is paired with the wrong edge, and TRACK then
// presets the same band without restarting the band's 64-cycle count. A toggle
// flop on ph0 is the only logic on a line tap, and it tells the reference domain
// whether the ph0 flags it captured are new.
module dll_ctrl #(
  // The worst start is the clamp's dip, 0.19 V at slow process, -40 C, 1.14 V,
  // from where vctrl comes within 10 mV of vpre in 259 ns (13 cycles at 50 MHz)
  // on the 4 pF loop capacitor. Sixteen cycles give about 20 % margin.
  parameter int PRESET_CYCLES = 16
) (
  input  logic        ref_clk, rst_n,
  input  logic        ph0,
  input  logic        early, late, long_delay, inper, sat_lo, sat_hi,
  input  logic [1:0]  mult_code,
  input  logic        band_ovr_en,
  input  logic [1:0]  band_ovr,
  output logic [1:0]  band,
  output logic        preset, pfd_hold, hlock_en, out_en,
  output logic [23:0] set_en, rst_en,
  output logic        lock, cal_fail,
  output logic [1:0]  state
);

  localparam logic [1:0] PRESET = 2'd0, TRACK = 2'd1, LOCKED = 2'd2;

  localparam int STEP_CAPTURES = 4;
  // A step past band 0 or band 3 only sets cal_fail and restarts the search, so
  // it waits for 32 captures. A loop that locks just inside a comparator threshold
  // moved by its offset reads sat with early or late until it has settled. With
  // 15 mV offsets the model shows up to 8 such captures at tt, slow and fast, and
  // 24 with the loop gain cut to 0.145, the least that the bandwidth rows allow.
  localparam int FAIL_CAPTURES = 32;
  localparam int LOCK_CAPTURES = 16;
  localparam int MISS_CAPTURES = 16;
  localparam int LONG_CAPTURES = 2;
  localparam int STALL_CYCLES = 2;
  localparam int IGNORED_CAPTURES = 2;
  localparam int TRACK_CYCLES = 64;
  localparam int PRESET_WIDTH = $clog2(PRESET_CYCLES + 1);
  localparam int STEP_WIDTH = $clog2(FAIL_CAPTURES + 1);
  localparam int LOCK_WIDTH = $clog2(LOCK_CAPTURES + 1);
  localparam int MISS_WIDTH = $clog2(MISS_CAPTURES + 1);
  localparam int LONG_WIDTH = $clog2(LONG_CAPTURES + 1);
  localparam int STALL_WIDTH = $clog2(STALL_CYCLES + 1);
  localparam int TRACK_WIDTH = $clog2(TRACK_CYCLES + 1);

  // reset, asserted at once and released on ref_clk
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ph0 toggle, the only flop on a line tap
  logic ph0_toggle;

  always_ff @(posedge ph0 or negedge rst_n)
    if (!rst_n) ph0_toggle <= 1'b0;
    else        ph0_toggle <= ~ph0_toggle;

  // The ph0 flags and the toggle change one stage delay after a ref_clk rise,
  // a few ns even in the slowest band, so one capture at the next rise meets
  // timing while the line runs.
  logic early_q, late_q, long_q, inper_q, sat_lo_q, sat_hi_q;
  logic toggle_q, toggle_seen;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      {early_q, late_q, long_q, inper_q, sat_lo_q, sat_hi_q} <= '0;
      toggle_q    <= 1'b0;
      toggle_seen <= 1'b0;
    end else begin
      {early_q, late_q, long_q, inper_q, sat_lo_q, sat_hi_q} <=
          {early, late, long_delay, inper, sat_lo, sat_hi};
      toggle_q    <= ph0_toggle;
      toggle_seen <= toggle_q;
    end

  // configuration synchronisers
  logic [1:0] mult_meta, mult_sync, ovr_meta, ovr_sync;
  logic       ovr_en_meta, ovr_en_sync;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      {mult_meta, mult_sync} <= {2'b11, 2'b11};
      {ovr_en_meta, ovr_en_sync} <= 2'b00;
      {ovr_meta, ovr_sync} <= 4'b0000;
    end else begin
      {mult_meta, mult_sync} <= {mult_code, mult_meta};
      {ovr_en_meta, ovr_en_sync} <= {band_ovr_en, ovr_en_meta};
      {ovr_meta, ovr_sync} <= {band_ovr, ovr_meta};
    end

  // capture qualifiers
  logic [1:0] ignore_count;
  logic fresh, counted, in_window, settled, too_fast, too_slow, mispaired;

  assign fresh     = toggle_q ^ toggle_seen;
  assign counted   = fresh && ignore_count == 0;
  assign in_window = !early_q && !late_q;
  assign settled   = in_window && inper_q && !long_q;
  assign too_fast  = sat_lo_q && early_q;
  assign too_slow  = sat_hi_q && (late_q || long_q);

  // A PFD that pairs ph0 with its own edge's ph24 drives a short line to its
  // minimum, and one that pairs ph24 with the ph0 after next drives a long line
  // to vclamp, so each rail is read with the sampler pointing back into the band.
  // long means a harmonic, which the band step and the detector handle instead.
  assign mispaired = !long_q && ((sat_hi_q && early_q) || (sat_lo_q && late_q));

  // sequencer state
  logic [PRESET_WIDTH-1:0] preset_count;
  logic [TRACK_WIDTH-1:0]  track_count;
  logic [LOCK_WIDTH-1:0]   settled_count;
  logic [MISS_WIDTH-1:0]   miss_count;
  logic [STEP_WIDTH-1:0]   down_count, up_count;
  logic [STEP_WIDTH-1:0]   pair_count;
  logic [LONG_WIDTH-1:0]   long_count;
  logic [STALL_WIDTH-1:0]  stall_count;
  logic [STEP_WIDTH-1:0]   down_needed, up_needed;
  logic                    out_armed;
  logic                    repairing;

  // next state
  logic [1:0] state_next, band_next;
  logic       to_preset, to_track, to_locked, fail_next, repair;
  logic       stalled, search_wraps;
  logic [1:0] search_band;

  assign stalled = !fresh && stall_count == STALL_CYCLES - 1;

  // captures before a band step, longer where the step leaves the range
  assign down_needed = STEP_WIDTH'(band == 2'd0 ? FAIL_CAPTURES - 1 : STEP_CAPTURES - 1);
  assign up_needed   = STEP_WIDTH'(band == 2'd3 ? FAIL_CAPTURES - 1 : STEP_CAPTURES - 1);

  // the search walks from the fast band down and wraps to band 3
  always_comb begin
    search_band  = band - 2'd1;
    search_wraps = 1'b0;
    if (ovr_en_sync) begin
      search_band = ovr_sync;
    end else if (band == 2'd0) begin
      search_band  = 2'd3;
      search_wraps = 1'b1;
    end
  end

  always_comb begin
    state_next = state;
    band_next  = band;
    fail_next  = cal_fail;
    repair     = 1'b0;

    case (state)
      PRESET:
        if (preset_count == PRESET_WIDTH'(PRESET_CYCLES - 1)) state_next = TRACK;

      TRACK:
        if (stalled) begin
          state_next = PRESET;
          band_next  = search_band;
          if (search_wraps) fail_next = 1'b1;
        end else if (!ovr_en_sync && counted && too_fast && down_count == down_needed) begin
          state_next = PRESET;
          if (band == 2'd0) begin
            band_next = 2'd3;
            fail_next = 1'b1;
          end else begin
            band_next = band - 2'd1;
          end
        end else if (!ovr_en_sync && counted && too_slow && up_count == up_needed) begin
          state_next = PRESET;
          if (band == 2'd3) fail_next = 1'b1;
          else              band_next = band + 2'd1;
        end else if (counted && settled && settled_count == LOCK_CAPTURES - 1) begin
          state_next = LOCKED;
          fail_next  = 1'b0;
        end else if (track_count == TRACK_CYCLES - 1) begin
          state_next = PRESET;
          band_next  = search_band;
          if (search_wraps) fail_next = 1'b1;
        end else if (counted && mispaired && pair_count == STEP_CAPTURES - 1) begin
          state_next = PRESET;
          repair     = 1'b1;
        end

      LOCKED:
        if (stalled
            || (counted && !in_window && miss_count == MISS_CAPTURES - 1)
            || (counted && long_q && long_count == LONG_CAPTURES - 1))
          state_next = TRACK;

      default:
        state_next = PRESET;
    endcase

    // a new override band restarts PRESET from any state
    if (ovr_en_sync && ovr_sync != band_next) begin
      state_next = PRESET;
      band_next  = ovr_sync;
      repair     = 1'b0;
    end
  end

  assign to_preset = state_next == PRESET && (state != PRESET || band_next != band);
  assign to_track  = state_next == TRACK && state != TRACK;
  assign to_locked = state_next == LOCKED && state != LOCKED;

  // out_en from the first lock until the next PRESET
  logic armed_next;

  assign armed_next = to_preset ? 1'b0 : (to_locked ? 1'b1 : out_armed);

  // sequencer registers
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state         <= PRESET;
      band          <= 2'd3;
      cal_fail      <= 1'b0;
      preset        <= 1'b1;
      pfd_hold      <= 1'b1;
      hlock_en      <= 1'b0;
      lock          <= 1'b0;
      out_armed     <= 1'b0;
      preset_count  <= '0;
      ignore_count  <= 2'd0;
      track_count   <= '0;
      settled_count <= '0;
      miss_count    <= '0;
      down_count    <= '0;
      up_count      <= '0;
      pair_count    <= '0;
      long_count    <= '0;
      stall_count   <= '0;
      repairing     <= 1'b0;
    end else begin
      state    <= state_next;
      band     <= band_next;
      cal_fail <= fail_next;
      preset   <= state_next == PRESET;
      pfd_hold <= state_next == PRESET;
      hlock_en <= state_next != PRESET;
      lock     <= state_next == LOCKED;

      out_armed <= armed_next;

      // PRESET length
      if (to_preset || state_next != PRESET) preset_count <= '0;
      else                                   preset_count <= preset_count + 1'b1;

      // The capture taken on the edge that ends PRESET still holds PRESET's
      // flags, so it is skipped on top of the two that follow.
      if (to_track && state == PRESET) ignore_count <= 2'(IGNORED_CAPTURES + 1);
      else if (ignore_count != 0)     ignore_count <= ignore_count - 2'd1;

      // ph0 stall
      if (state_next == PRESET || to_track || to_locked || fresh) stall_count <= '0;
      else if (stall_count != STALL_WIDTH'(STALL_CYCLES)) stall_count <= stall_count + 1'b1;

      // The band's count runs from its first entry, so a band that keeps
      // presetting for a wrong pairing still times out and the search goes on.
      if (repair)                     repairing <= 1'b1;
      else if (to_preset || to_track) repairing <= 1'b0;

      if ((to_preset && !repair) || to_locked || (to_track && !repairing)) track_count <= '0;
      else if (state == TRACK)                                              track_count <= track_count + 1'b1;

      // TRACK capture counters
      if (to_track || state_next != TRACK) begin
        settled_count <= '0;
        down_count    <= '0;
        up_count      <= '0;
        pair_count    <= '0;
      end else if (counted) begin
        settled_count <= settled ? settled_count + 1'b1 : '0;
        down_count    <= too_fast ? down_count + 1'b1 : '0;
        up_count      <= too_slow ? up_count + 1'b1 : '0;
        pair_count    <= mispaired ? pair_count + 1'b1 : '0;
      end

      // LOCKED counters
      if (to_locked || state_next != LOCKED) begin
        miss_count <= '0;
        long_count <= '0;
      end else if (counted) begin
        miss_count <= in_window ? '0 : miss_count + 1'b1;
        long_count <= long_q ? long_count + 1'b1 : '0;
      end
    end

  // multiplication code, changed with out_en low for two cycles
  logic [1:0] mult_active;
  logic [1:0] change_phase;
  logic [1:0] change_next;

  always_comb begin
    change_next = 2'd0;
    if (change_phase == 2'd1)           change_next = 2'd2;
    else if (mult_sync != mult_active)  change_next = 2'd1;
  end

  // ph0, and with it the tap-0 set pulse, follows ref_clk by one stage delay
  // (0.83 ns at 50 MHz), so out_en must settle within that time to avoid
  // cutting a set pulse short.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      mult_active  <= 2'b11;
      change_phase <= 2'd0;
      out_en       <= 1'b0;
      set_en       <= 24'h555555;
      rst_en       <= 24'haaaaaa;
    end else begin
      change_phase <= change_next;
      out_en       <= armed_next && change_next == 2'd0;
      if (change_phase == 2'd1) begin
        mult_active <= mult_sync;
        case (mult_sync)
          2'b00: begin set_en <= 24'h001001; rst_en <= 24'h040040; end
          2'b01: begin set_en <= 24'h041041; rst_en <= 24'h208208; end
          2'b10: begin set_en <= 24'h111111; rst_en <= 24'h444444; end
          default: begin set_en <= 24'h555555; rst_en <= 24'haaaaaa; end
        endcase
      end
    end

endmodule
