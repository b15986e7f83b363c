// Start-up sequencer: ring wait, band search, Kv measurement, trim and pump enable.
// The band search and the Kv measurement count ck4 over windows of reference cycles with vint
// held at a preset tap. The counts at the 0.25 and 0.40 V taps give icp from their difference,
// and the target must lie between them, so the loop locks between the outer taps. The
// calibration fails when it lies outside in the chosen band and its neighbour.
module txpll_sequencer #(
  parameter logic       SKIP_CAL      = 1'b0,
  parameter logic [5:0] OVERRIDE_BAND = 6'd32,
  parameter logic [2:0] OVERRIDE_ICP  = 3'd3,
  parameter int         CROSSOVER_KHZ = 6600
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [4:0]  delta,

  // control
  input  logic        enable,
  input  logic        restart,
  input  logic        ndiv_changed,
  input  logic        restart_on_loss,
  input  logic        loss,
  input  logic        skip_cal,
  input  logic        band_override,
  input  logic [5:0]  band_value,
  input  logic        icp_override,
  input  logic [2:0]  icp_value,
  input  logic        kv_long,
  input  logic [7:0]  kv_ratio,
  input  logic [1:0]  ndiv,
  input  logic [7:0]  startup_wait,
  input  logic [7:0]  preset_settle,
  input  logic [7:0]  band_settle,
  input  logic [7:0]  pull_in,

  // analog controls
  output logic [5:0]  band,
  output logic [2:0]  icp,
  output logic        pump_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic        cal_fail,

  // status
  output logic [3:0]  state_code,
  output logic [12:0] kv_diff,
  output logic        running,
  output logic        detector_clear
);

  typedef enum logic [3:0] {
    IDLE           = 4'd0,
    STARTUP        = 4'd1,
    STEADY         = 4'd2,
    PRESET         = 4'd3,
    BAND_SETTLE    = 4'd4,
    BAND_COUNT     = 4'd5,
    BAND_CHOOSE    = 4'd6,
    KV_SETTLE      = 4'd7,
    KV_COUNT       = 4'd8,
    CHECK          = 4'd9,
    RELEASE        = 4'd10,
    PULL_IN        = 4'd11,
    RUN            = 4'd12,
    FAIL           = 4'd13
  } state_t;

  localparam logic [1:0] TAP_LOW  = 2'b00;
  localparam logic [1:0] TAP_MID  = 2'b01;
  localparam logic [1:0] TAP_HIGH = 2'b10;

  state_t      state;
  logic [9:0]  timer;
  logic [12:0] count;
  logic [12:0] count_total;
  logic [5:0]  steady_windows;
  logic [12:0] last_window;
  logic        long_windows;
  logic        steady_check;
  logic [5:0]  search_code;
  logic [2:0]  search_bit;
  logic [9:0]  fast_count, slow_count;
  logic        have_fast, have_slow;
  logic [5:0]  band_cal;
  logic [2:0]  icp_cal;
  logic [1:0]  tap;
  logic        retried;
  logic [1:0]  kv_tap;
  logic [12:0] count_low, count_high;
  logic [7:0]  pull_in_windows;

  assign count_total = count + 13'(delta);

  // targets: M per reference cycle
  logic [2:0]  m;
  logic [9:0]  search_target;
  logic [12:0] kv_target;
  logic [9:0]  settle_cycles, release_cycles;
  logic [9:0]  kv_cycles;

  assign m             = 3'(4 + int'(ndiv));
  assign search_target = {2'b0, m, 5'b0};
  assign kv_target     = kv_long ? {2'b0, m, 8'b0} : {3'b0, m, 7'b0};
  assign kv_cycles     = kv_long ? 10'd256 : 10'd128;
  assign settle_cycles = {preset_settle, 2'b00};

  // The release waits half the settling, because the pull-in needs vint near the tap and not a
  // settled count.
  assign release_cycles = {1'b0, preset_settle, 1'b0};

  // Two windows within two counts. A ring at a constant frequency gives contiguous windows at most
  // one count apart, so the second count leaves room for a ring that is all but settled.
  logic window_close;

  assign window_close = count_total <= last_window + 13'd2 && last_window <= count_total + 13'd2;

  // band search step: a probe faster than the target keeps its bit
  logic [9:0] probe_count;
  logic       probe_fast;

  assign probe_count = count_total[9:0];
  assign probe_fast  = probe_count > search_target;

  // nearer of the last fast probe (code c) and the last slow probe (c + 1)
  logic [5:0] chosen_band;

  always_comb
    if (have_fast && have_slow)
      chosen_band = (fast_count - search_target <= search_target - slow_count) ? search_code : search_code + 6'd1;
    else
      chosen_band = search_code;

  // The target must lie between the counts at the outer taps. The ring is monotonic in vint, so the
  // loop then locks between those taps whatever the shape of its curve.
  logic signed [15:0] slope, from_low;
  logic               slope_bad, need_faster, need_slower;

  assign need_faster = kv_target > count_high;
  assign need_slower = kv_target < count_low;

  assign slope       = 16'(signed'({1'b0, count_high})) - 16'(signed'({1'b0, count_low}));
  assign from_low    = 16'(signed'({1'b0, kv_target})) - 16'(signed'({1'b0, count_low}));
  assign slope_bad   = slope <= 16'sd0;

  logic [1:0] nearest_tap;

  always_comb
    if (16'sd4 * from_low < slope)
      nearest_tap = TAP_LOW;
    else if (16'sd4 * from_low > 16'sd3 * slope)
      nearest_tap = TAP_HIGH;
    else
      nearest_tap = TAP_MID;

  logic [2:0] trim_icp;

  txpll_trim #(.CROSSOVER_KHZ(CROSSOVER_KHZ)) trim (
    .kv_diff(slope[12:0]),
    .ndiv,
    .kv_long,
    .kv_ratio,
    .icp(trim_icp)
  );

  // restarts
  logic restart_request;

  assign restart_request = restart || ndiv_changed || (loss && restart_on_loss);

  // after the release: pull-in windows, or the lock detector at once
  state_t pumps_on;

  always_comb
    if (pull_in == 0)
      pumps_on = RUN;
    else
      pumps_on = PULL_IN;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state           <= SKIP_CAL ? RUN : IDLE;
      timer           <= '0;
      count           <= '0;
      steady_windows  <= '0;
      last_window     <= '0;
      long_windows    <= 1'b0;
      steady_check    <= 1'b0;
      search_code     <= 6'd32;
      search_bit      <= 3'd5;
      fast_count      <= '0;
      slow_count      <= '0;
      have_fast       <= 1'b0;
      have_slow       <= 1'b0;
      band_cal        <= OVERRIDE_BAND;
      icp_cal         <= OVERRIDE_ICP;
      tap             <= TAP_MID;
      retried         <= 1'b0;
      count_low       <= '0;
      count_high      <= '0;
      kv_tap          <= TAP_LOW;
      pull_in_windows <= '0;
      kv_diff         <= '0;
    end else begin
      timer <= timer - 10'd1;
      count <= count_total;

      if (!enable)
        state <= IDLE;

      else if (restart_request && state != IDLE && state != STARTUP && state != STEADY) begin
        if (skip_cal)
          state <= RUN;
        else begin
          state         <= PRESET;
          timer         <= settle_cycles;
          search_code   <= 6'd32;
          search_bit    <= 3'd5;
          have_fast     <= 1'b0;
          have_slow     <= 1'b0;
          steady_check  <= 1'b0;
        end
      end

      else
        case (state)
          IDLE:
            if (skip_cal)
              state <= RUN;
            else begin
              state          <= STARTUP;
              timer          <= {startup_wait, 2'b00};
              search_code    <= 6'd32;
              search_bit     <= 3'd5;
              have_fast      <= 1'b0;
              have_slow      <= 1'b0;
              steady_windows <= '0;
              long_windows   <= band_override;
              steady_check   <= 1'b0;
            end

          STARTUP:
            if (timer == 0) begin
              state <= STEADY;
              timer <= long_windows ? 10'd127 : 10'd31;
              count <= '0;
            end

          // Ring start-up. One 32-cycle window of band 32, and the search's first probe of the same
          // band must agree with it. Once a pair has disagreed, the ring is starting slowly and only
          // two agreeing 128-cycle windows end the wait, because a slow exponential moves too little
          // in a short window to be seen.
          STEADY:
            if (timer == 0) begin
              count          <= '0;
              last_window    <= count_total;
              steady_windows <= steady_windows + 6'd1;
              timer          <= 10'd127;
              if (!long_windows) begin
                state        <= BAND_COUNT;
                timer        <= 10'd31;
                steady_check <= 1'b1;
              end else if ((steady_windows != 0 && window_close) || steady_windows == 6'd63) begin
                state <= PRESET;
                timer <= '0;
              end
            end

          PRESET:
            if (timer == 0) begin
              if (band_override) begin
                band_cal <= band_value;
                retried  <= 1'b0;
                state    <= KV_SETTLE;
                timer    <= settle_cycles;
                kv_tap   <= TAP_LOW;
              end else begin
                state <= BAND_COUNT;
                timer <= 10'd31;
                count <= '0;
              end
            end

          BAND_SETTLE:
            if (timer == 0) begin
              state <= BAND_COUNT;
              timer <= 10'd31;
              count <= '0;
            end

          BAND_COUNT:
            if (timer == 0) begin
              steady_check <= 1'b0;
              if (steady_check && !window_close) begin
                long_windows   <= 1'b1;
                steady_windows <= '0;
                state          <= STEADY;
                timer          <= 10'd127;
                count          <= '0;
              end else begin
                if (probe_fast) begin
                  fast_count <= probe_count;
                  have_fast  <= 1'b1;
                end else begin
                  slow_count  <= probe_count;
                  have_slow   <= 1'b1;
                  search_code[search_bit] <= 1'b0;
                end
                if (search_bit == 0)
                  state <= BAND_CHOOSE;
                else begin
                  search_bit                     <= search_bit - 3'd1;
                  search_code[search_bit - 3'd1] <= 1'b1;
                  state                          <= BAND_SETTLE;
                  timer                          <= band_settle == 0 ? 10'd0 : 10'(band_settle) - 10'd1;
                end
              end
            end

          BAND_CHOOSE: begin
            band_cal <= chosen_band;
            retried  <= 1'b0;
            state    <= KV_SETTLE;
            timer    <= settle_cycles;
            kv_tap   <= TAP_LOW;
          end

          // taps in the order 0.25, 0.40 V
          KV_SETTLE:
            if (timer == 0) begin
              state <= KV_COUNT;
              timer <= kv_cycles - 10'd1;
              count <= '0;
            end

          KV_COUNT:
            if (timer == 0) begin
              if (kv_tap == TAP_LOW) begin
                count_low <= count_total;
                kv_tap    <= TAP_HIGH;
                state     <= KV_SETTLE;
                timer     <= settle_cycles;
              end else begin
                count_high <= count_total;
                state      <= CHECK;
              end
            end

          // A target outside the window in this band gets one try in the neighbouring band. The
          // release waits for the preset only when the nearest tap is not the one held.
          CHECK: begin
            kv_diff <= slope[12:0];
            if (slope_bad)
              state <= FAIL;
            else if (need_faster || need_slower) begin
              if (retried || band_override
                  || (need_faster && band_cal == 6'd0) || (need_slower && band_cal == 6'd63))
                state <= FAIL;
              else begin
                retried  <= 1'b1;
                band_cal <= need_faster ? band_cal - 6'd1 : band_cal + 6'd1;
                state    <= KV_SETTLE;
                timer    <= settle_cycles;
                kv_tap   <= TAP_LOW;
              end
            end else begin
              icp_cal <= trim_icp;
              tap     <= nearest_tap;
              if (nearest_tap == kv_tap) begin
                state           <= pumps_on;
                timer           <= 10'd31;
                pull_in_windows <= pull_in;
              end else begin
                state <= RELEASE;
                timer <= release_cycles;
              end
            end
          end

          RELEASE:
            if (timer == 0) begin
              state           <= pumps_on;
              timer           <= 10'd31;
              pull_in_windows <= pull_in;
            end

          // The lock detector waits while the loop pulls vint from the tap to its target.
          PULL_IN:
            if (pull_in_windows == 0)
              state <= RUN;
            else if (timer == 0) begin
              timer           <= 10'd31;
              pull_in_windows <= pull_in_windows - 8'd1;
            end

          RUN, FAIL: ;

          default:
            state <= IDLE;
        endcase
    end

  // registered outputs
  logic searching;

  assign searching = state == STARTUP || state == STEADY || state == PRESET || state == BAND_SETTLE
                     || state == BAND_COUNT;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      band           <= SKIP_CAL ? OVERRIDE_BAND : 6'd32;
      icp            <= OVERRIDE_ICP;
      pump_en        <= SKIP_CAL;
      preset_en      <= !SKIP_CAL;
      preset_sel     <= TAP_MID;
      cal_fail       <= 1'b0;
      detector_clear <= !SKIP_CAL;
    end else begin
      band           <= searching ? search_code : (band_override ? band_value : band_cal);
      icp            <= icp_override ? icp_value : icp_cal;
      pump_en        <= state == RUN || state == PULL_IN;
      preset_en      <= state != RUN && state != PULL_IN;
      cal_fail       <= state == FAIL;
      detector_clear <= state != RUN || restart_request;
      case (state)
        KV_SETTLE, KV_COUNT, CHECK: preset_sel <= kv_tap;
        RELEASE, PULL_IN, RUN:      preset_sel <= tap;
        default:                    preset_sel <= TAP_MID;
      endcase
    end

  assign state_code = state;
  assign running    = state == RUN;

endmodule
