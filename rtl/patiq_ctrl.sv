// ===========================================================================
// patiq_ctrl.sv: PATIQ start-up sequencer, lock detector and registers
// ===========================================================================
module patiq_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fbclk,
  input  logic       amp_hi,
  input  logic       vctrl_lo,
  input  logic       vctrl_hi,
  input  logic       phase_wide,
  input  logic       cfg_req,
  input  logic       cfg_we,
  input  logic [3:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic       cfg_ack,
  output logic [7:0] cfg_rdata,
  output logic [3:0] band,
  output logic [4:0] tail,
  output logic [2:0] icp,
  output logic [3:0] amp,
  output logic       osc_en,
  output logic       pump_en,
  output logic       preset,
  output logic       settle,
  output logic       lock,
  output logic       lol
);

  // -------------------------------------------------------------------------
  // Timing, in clk cycles of 16 ns
  // -------------------------------------------------------------------------
  localparam int BIAS_CYCLES    = 188;    // 3.0 us
  localparam int TRIM_CYCLES    = 31;     // a trim bit: 0.48 us, then the decision register
  localparam int GAP_CYCLES     = 8;      // band switch and Gray crossing
  localparam int WINDOW_CYCLES  = 256;
  localparam int TEST_CYCLES    = 128;
  localparam int TIMEOUT_CYCLES = 6250;   // 100 us
  localparam int TRIP_CYCLES    = 128;    // window trip must persist
  localparam int RELOCK_CYCLES  = 1000;   // 16 us to relock after a band step
  localparam int WATCHDOG       = 8;      // fbclk cycles

  localparam logic [9:0] TARGET     = 10'd256;
  localparam logic [3:0] MID_BAND   = 4'd8;
  localparam logic [4:0] START_TAIL = 5'd16;
  localparam logic [3:0] AMP_RESET  = 4'd8;

  // pump trim from the calibrated tail code
  localparam logic [4:0] TAIL_STEP_LOW  = 5'd8;
  localparam logic [4:0] TAIL_STEP_HIGH = 5'd12;
  localparam logic [2:0] ICP_LOW        = 3'd0;
  localparam logic [2:0] ICP_MID        = 3'd2;
  localparam logic [2:0] ICP_HIGH       = 3'd7;

  typedef enum logic [3:0] {
    S_OFF     = 4'd0,
    S_BIAS    = 4'd1,
    S_TRIM    = 4'd2,
    S_GAP     = 4'd3,
    S_COUNT   = 4'd4,
    S_TRIM2   = 4'd5,
    S_VGAP    = 4'd6,
    S_VCOUNT  = 4'd7,
    S_RUN     = 4'd8,
    S_HOLD    = 4'd9,
    S_FAILED  = 4'd10
  } state_t;

  localparam logic [1:0] MODE_TRACK = 2'd0;
  localparam logic [1:0] MODE_HOLD  = 2'd1;

  // -------------------------------------------------------------------------
  // Reset synchronisers
  // -------------------------------------------------------------------------
  logic [1:0] rst_clk_sync;
  logic [1:0] rst_fb_sync;
  logic       rst_clk_n;
  logic       rst_fb_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_clk_sync <= 2'b00;
    else        rst_clk_sync <= {rst_clk_sync[0], 1'b1};

  always_ff @(posedge fbclk or negedge rst_n)
    if (!rst_n) rst_fb_sync <= 2'b00;
    else        rst_fb_sync <= {rst_fb_sync[0], 1'b1};

  assign rst_clk_n = rst_clk_sync[1];
  assign rst_fb_n  = rst_fb_sync[1];

  // -------------------------------------------------------------------------
  // fbclk domain: Gray counter and reference watchdog
  // -------------------------------------------------------------------------
  logic [9:0] fb_count;
  logic [9:0] fb_gray;
  logic [9:0] fb_next;
  logic       clk_toggle;
  logic [2:0] toggle_sync;
  logic [3:0] idle_count;
  logic       ref_idle;
  logic       lost_req;
  logic [2:0] lost_ack_sync;
  logic       lost_ack;
  logic       lost_hold;
  logic       watchdog_fires;

  assign fb_next = fb_count + 10'd1;

  always_ff @(posedge fbclk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_next;
      fb_gray  <= fb_next ^ (fb_next >> 1);
    end

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) clk_toggle <= 1'b0;
    else            clk_toggle <= ~clk_toggle;

  assign watchdog_fires = toggle_sync[2] == toggle_sync[1] && idle_count == 4'(WATCHDOG - 1) && !ref_idle;

  // A loss toggles lost_req once. lost_hold stays up until the clk domain has
  // answered through three stages, so the flags hold while the reference comes
  // back. It is a flip-flop of its own because it sets clk-domain flip-flops
  // asynchronously.
  always_ff @(posedge fbclk or negedge rst_fb_n)
    if (!rst_fb_n) begin
      toggle_sync   <= '0;
      idle_count    <= '0;
      ref_idle      <= 1'b0;
      lost_req      <= 1'b0;
      lost_ack_sync <= '0;
      lost_hold     <= 1'b0;
    end else begin
      toggle_sync   <= {toggle_sync[1:0], clk_toggle};
      lost_ack_sync <= {lost_ack_sync[1:0], lost_ack};
      lost_hold     <= (lost_req ^ watchdog_fires) != lost_ack_sync[1];
      if (toggle_sync[2] != toggle_sync[1]) begin
        idle_count <= '0;
        ref_idle   <= 1'b0;
      end else if (idle_count == 4'(WATCHDOG - 1)) begin
        if (watchdog_fires) lost_req <= ~lost_req;
        ref_idle <= 1'b1;
      end else begin
        idle_count <= idle_count + 4'd1;
      end
    end

  // -------------------------------------------------------------------------
  // clk domain: crossings and difference counter
  // -------------------------------------------------------------------------
  logic [9:0] gray_sync1;
  logic [9:0] gray_sync2;
  logic [9:0] fb_seen;
  logic [9:0] fb_binary;
  logic [9:0] clk_count;
  logic [9:0] difference;
  logic [2:0] lost_sync;
  logic       lost_event;
  logic [1:0] wide_sync;
  logic       wide;
  logic [2:0] req_sync;
  // A comparator near its threshold can still be resolving at the rising edge
  // (up to 7.9 ns after its falling-edge start at slow), so each decision is
  // sampled by one flip-flop and every consumer reads that one.
  logic       amp_hi_q;
  logic       vctrl_lo_q;
  logic       vctrl_hi_q;

  for (genvar i = 0; i < 10; i++) begin : gray_to_binary
    assign fb_binary[i] = ^(gray_sync2 >> i);
  end

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      gray_sync1 <= '0;
      gray_sync2 <= '0;
      fb_seen    <= '0;
      clk_count  <= '0;
      lost_sync  <= '0;
      wide_sync  <= '0;
      req_sync   <= '0;
      amp_hi_q   <= 1'b0;
      vctrl_lo_q <= 1'b0;
      vctrl_hi_q <= 1'b0;
    end else begin
      gray_sync1 <= fb_gray;
      gray_sync2 <= gray_sync1;
      fb_seen    <= fb_binary;
      clk_count  <= clk_count + 10'd1;
      lost_sync  <= {lost_sync[1:0], lost_req};
      wide_sync  <= {wide_sync[0], phase_wide};
      req_sync   <= {req_sync[1:0], cfg_req};
      amp_hi_q   <= amp_hi;
      vctrl_lo_q <= vctrl_lo;
      vctrl_hi_q <= vctrl_hi;
    end

  assign difference = fb_seen - clk_count;
  assign lost_event = lost_sync[2] != lost_sync[1];
  assign lost_ack   = lost_sync[2];
  assign wide       = wide_sync[1];

  // -------------------------------------------------------------------------
  // Lock test
  // -------------------------------------------------------------------------
  logic [9:0] test_ref;
  logic [6:0] test_count;
  logic [9:0] test_delta;
  logic [9:0] lock_value;
  logic [9:0] lock_delta;
  logic       test_within;
  logic       test_pass;
  logic       lock_moved;

  assign test_delta  = difference - test_ref;
  assign test_within = (test_delta == 10'd0) || (test_delta == 10'd1) || (test_delta == 10'h3ff);
  assign test_pass   = test_within && !wide && (test_count == 7'(TEST_CYCLES - 1));
  assign lock_delta  = difference - lock_value;
  assign lock_moved  = !((lock_delta == 10'd0) || (lock_delta == 10'd1) || (lock_delta == 10'h3ff));

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------
  logic [1:0] mode;
  logic       recal;
  logic       manual;
  logic [3:0] band_set;
  logic [4:0] tail_set;
  logic [2:0] icp_set;
  logic [7:0] trips;
  logic [9:0] window_count;
  logic       failed;
  logic       trim1_stuck;
  logic       trim2_stuck;
  logic       trip_lo;
  logic       trip_hi;
  logic       ref_lost;
  logic [7:0] status;
  logic [7:0] read_data;
  logic       access;

  state_t     state;

  assign access = req_sync[1] && !req_sync[2];
  assign status = {ref_lost, trip_hi, trip_lo, trim2_stuck, trim1_stuck, failed, lol, lock};

  // a slow corner trims to a high tail code and has the least Kvco, so it takes the most Icp
  always_comb
    if (manual)                      icp = icp_set;
    else if (tail >= TAIL_STEP_HIGH) icp = ICP_HIGH;
    else if (tail >= TAIL_STEP_LOW)  icp = ICP_MID;
    else                             icp = ICP_LOW;

  always_comb
    case (cfg_addr)
      4'd0:    read_data = {4'd0, manual, recal, mode};
      4'd1:    read_data = {4'd0, band};
      4'd2:    read_data = {3'd0, tail};
      4'd3:    read_data = {5'd0, icp};
      4'd4:    read_data = {4'd0, amp};
      4'd5:    read_data = status;
      4'd6:    read_data = {4'd0, state};
      4'd7:    read_data = trips;
      4'd8:    read_data = 8'(window_count);
      4'd9:    read_data = 8'(window_count >> 8);
      4'd10:   read_data = 8'(lock_value);
      4'd11:   read_data = 8'(lock_value >> 8);
      default: read_data = 8'd0;
    endcase

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      cfg_ack   <= 1'b0;
      cfg_rdata <= '0;
      mode      <= MODE_TRACK;
      recal     <= 1'b0;
      manual    <= 1'b0;
      band_set  <= MID_BAND;
      tail_set  <= START_TAIL;
      icp_set   <= 3'd4;
      amp       <= AMP_RESET;
    end else begin
      cfg_ack <= req_sync[1];
      if (access && !cfg_we) cfg_rdata <= read_data;
      if (access && cfg_we)
        case (cfg_addr)
          4'd0: {manual, recal, mode} <= cfg_wdata[3:0];
          4'd1: band_set <= cfg_wdata[3:0];
          4'd2: tail_set <= cfg_wdata[4:0];
          4'd3: icp_set  <= cfg_wdata[2:0];
          4'd4: amp      <= cfg_wdata[3:0];
          default: ;
        endcase
    end

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------
  logic [12:0] timer;
  logic [2:0]  trim_bit;
  logic        trim_first;
  logic        trim_flipped;
  logic [9:0]  window_start;
  logic [9:0]  window_now;
  logic [3:0]  search_bit;
  logic [3:0]  search_band;
  logic        above_valid;
  logic        below_valid;
  logic [9:0]  above_count;
  logic [9:0]  below_count;
  logic [9:0]  above_distance;
  logic [9:0]  below_distance;
  logic [3:0]  nearest_band;
  logic        lock_reg;
  logic        lol_reg;
  logic        armed;
  logic        window_armed;
  logic        relocking;
  logic        centring;
  logic        centre_moved;
  logic        centre_up;
  logic        centre_step;
  logic [6:0]  trip_count;
  logic        trip;
  logic        lose;
  logic        reset_mode;
  logic        clear_sticky;
  logic        stuck_now;

  assign reset_mode     = mode[1];
  assign clear_sticky   = access && cfg_we && (cfg_addr == 4'd5);
  assign window_now     = fb_seen - window_start;
  assign above_distance = above_count - TARGET;
  assign below_distance = TARGET - below_count;
  assign stuck_now      = !trim_flipped && (amp_hi_q == trim_first);

  // A window trip acts only once it has lasted TRIP_CYCLES, so a frequency jump
  // that slips cycles raises lol before it can step the band. A band step that
  // does not relock within RELOCK_CYCLES is a loss of lock.
  assign trip = window_armed && (vctrl_lo_q || vctrl_hi_q) && (trip_count == 7'(TRIP_CYCLES - 1));
  assign lose = (armed && (lock_moved || lost_event))
             || (relocking && timer == 13'(RELOCK_CYCLES - 1));

  // The first lock after a calibration is flagged only with vctrl inside the window. Outside it,
  // the band steps toward the centre and the loop acquires again. A step that would reverse an
  // earlier one is not taken, so the sequence cannot cycle between two bands.
  assign centre_step = centring
                    && ((vctrl_lo_q && band != 4'd15 && !(centre_moved && !centre_up))
                     || (vctrl_hi_q && band != 4'd0  && !(centre_moved && centre_up)));

  // Nearest of the last band at or above target and the one below it; a tie
  // goes to the lower count
  always_comb
    if (!above_valid || !below_valid)  nearest_band = search_band;
    else if (below_distance <= above_distance) nearest_band = search_band + 4'd1;
    else                                nearest_band = search_band;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      state        <= S_OFF;
      timer        <= '0;
      band         <= MID_BAND;
      tail         <= START_TAIL;
      trim_bit     <= '0;
      trim_first   <= 1'b0;
      trim_flipped <= 1'b0;
      window_start <= '0;
      window_count <= '0;
      search_bit   <= '0;
      search_band  <= '0;
      above_valid  <= 1'b0;
      below_valid  <= 1'b0;
      above_count  <= '0;
      below_count  <= '0;
      test_ref     <= '0;
      test_count   <= '0;
      lock_value   <= '0;
      lock_reg     <= 1'b0;
      lol_reg      <= 1'b0;
      armed        <= 1'b0;
      window_armed <= 1'b0;
      relocking    <= 1'b0;
      centring     <= 1'b0;
      centre_moved <= 1'b0;
      centre_up    <= 1'b0;
      trip_count   <= '0;
      failed       <= 1'b0;
      trim1_stuck  <= 1'b0;
      trim2_stuck  <= 1'b0;
      trip_lo      <= 1'b0;
      trip_hi      <= 1'b0;
      ref_lost     <= 1'b0;
      trips        <= '0;
    end else begin
      timer <= timer + 13'd1;

      // search result, once the last window is in
      if (state == S_TRIM2 && timer == 13'd0 && trim_bit == 3'd4) band <= nearest_band;

      // lock test runs beside every state and counts only while the pump runs
      if (state != S_RUN || wide || !test_within) begin
        test_ref   <= difference;
        test_count <= '0;
      end else if (test_count != 7'(TEST_CYCLES - 1)) begin
        test_count <= test_count + 7'd1;
      end

      // sticky status
      if (clear_sticky) begin
        trip_lo  <= trip_lo  & ~cfg_wdata[5];
        trip_hi  <= trip_hi  & ~cfg_wdata[6];
        ref_lost <= ref_lost & ~cfg_wdata[7];
      end
      if (access && cfg_we && cfg_addr == 4'd7) trips <= '0;
      if (lost_event) ref_lost <= 1'b1;

      if (window_armed && (vctrl_lo_q || vctrl_hi_q)) begin
        if (trip_count != 7'(TRIP_CYCLES - 1)) trip_count <= trip_count + 7'd1;
      end else begin
        trip_count <= '0;
      end

      if (reset_mode) begin
        state        <= S_OFF;
        lock_reg     <= 1'b0;
        lol_reg      <= 1'b0;
        armed        <= 1'b0;
        window_armed <= 1'b0;
        relocking    <= 1'b0;
        centring     <= 1'b0;
        failed       <= 1'b0;
        trim1_stuck  <= 1'b0;
        trim2_stuck  <= 1'b0;
        trip_lo      <= 1'b0;
        trip_hi      <= 1'b0;
        ref_lost     <= 1'b0;
        trips        <= '0;
      end else if (lost_event && state != S_RUN && state != S_HOLD && state != S_FAILED) begin
        // windows and trims spanning a reference loss are void: start again
        state <= S_BIAS;
        timer <= '0;
        band  <= manual ? band_set : MID_BAND;
        tail  <= manual ? tail_set : START_TAIL;
      end else
        case (state)

          // oscillator off, vctrl preset
          S_OFF: begin
            state <= S_BIAS;
            timer <= '0;
            band  <= manual ? band_set : MID_BAND;
            tail  <= manual ? tail_set : START_TAIL;
          end

          // bandgap and bias settle
          S_BIAS:
            if (timer == 13'(BIAS_CYCLES - 1)) begin
              timer    <= '0;
              centring <= 1'b0;
              if (manual) begin
                if (mode == MODE_HOLD) state <= S_HOLD;
                else                   state <= S_RUN;
              end else begin
                state        <= S_TRIM;
                tail         <= 5'b10000;
                trim_bit     <= 3'd4;
                trim_flipped <= 1'b0;
              end
            end

          // amplitude trim, successive approximation on tail
          S_TRIM, S_TRIM2:
            if (timer == 13'(TRIM_CYCLES - 1)) begin
              timer <= '0;
              if (trim_bit == 3'd4) trim_first <= amp_hi_q;
              else if (amp_hi_q != trim_first) trim_flipped <= 1'b1;
              if (amp_hi_q) tail[trim_bit] <= 1'b0;
              if (trim_bit != 3'd0) begin
                tail[trim_bit - 3'd1] <= 1'b1;
                trim_bit <= trim_bit - 3'd1;
              end else if (state == S_TRIM) begin
                trim1_stuck <= stuck_now;
                state       <= S_GAP;
                search_bit  <= 4'b1000;
                search_band <= 4'd0;
                band        <= 4'b1000;
                above_valid <= 1'b0;
                below_valid <= 1'b0;
              end else begin
                trim2_stuck <= stuck_now;
                state       <= S_VGAP;
              end
            end

          // band search, one window per bit
          S_GAP, S_VGAP:
            if (timer == 13'(GAP_CYCLES - 1)) begin
              timer        <= '0;
              window_start <= fb_seen;
              if (state == S_GAP) state <= S_COUNT;
              else                state <= S_VCOUNT;
            end

          S_COUNT:
            if (timer == 13'(WINDOW_CYCLES - 1)) begin
              timer        <= '0;
              window_count <= window_now;
              if (window_now >= TARGET) begin
                search_band <= band;
                above_valid <= 1'b1;
                above_count <= window_now;
              end else begin
                below_valid <= 1'b1;
                below_count <= window_now;
              end
              if (search_bit != 4'b0001) begin
                search_bit <= search_bit >> 1;
                band       <= ((window_now >= TARGET) ? band : search_band) | (search_bit >> 1);
                state      <= S_GAP;
              end else begin
                state        <= S_TRIM2;
                tail         <= 5'b10000;
                trim_bit     <= 3'd4;
                trim_flipped <= 1'b0;
              end
            end

          // verify window after the second trim
          S_VCOUNT:
            if (timer == 13'(WINDOW_CYCLES - 1)) begin
              timer        <= '0;
              window_count <= window_now;
              if (window_now >= TARGET + 10'd2 && band != 4'd15) band <= band + 4'd1;
              else if (window_now <= TARGET - 10'd2 && band != 4'd0) band <= band - 4'd1;
              centring     <= 1'b1;
              centre_moved <= 1'b0;
              if (mode == MODE_HOLD) state <= S_HOLD;
              else                   state <= S_RUN;
            end

          // pump on, lock and loss of lock
          S_RUN: begin
            if (mode == MODE_HOLD) begin
              state        <= S_HOLD;
              lock_reg     <= 1'b0;
              armed        <= 1'b0;
              window_armed <= 1'b0;
              relocking    <= 1'b0;
            end else if (lose) begin
              lock_reg     <= 1'b0;
              lol_reg      <= 1'b1;
              armed        <= 1'b0;
              window_armed <= 1'b0;
              relocking    <= 1'b0;
              timer        <= '0;
              test_count   <= '0;
              if (recal) begin
                state <= S_BIAS;
                band  <= manual ? band_set : MID_BAND;
                tail  <= manual ? tail_set : START_TAIL;
              end
            end else if (trip) begin
              window_armed <= 1'b0;
              trips        <= (trips == 8'hff) ? trips : trips + 8'd1;
              if (vctrl_hi_q) trip_hi <= 1'b1;
              else            trip_lo <= 1'b1;
              // at the end of the range only the status is set
              if ((vctrl_hi_q && band != 4'd0) || (vctrl_lo_q && band != 4'd15)) begin
                band       <= vctrl_hi_q ? band - 4'd1 : band + 4'd1;
                lock_reg   <= 1'b0;
                armed      <= 1'b0;
                relocking  <= 1'b1;
                timer      <= '0;
                test_count <= '0;
              end
            end else if (test_pass && !lock_reg && centre_step) begin
              band         <= vctrl_hi_q ? band - 4'd1 : band + 4'd1;
              centre_moved <= 1'b1;
              centre_up    <= !vctrl_hi_q;
              timer        <= '0;
              test_count   <= '0;
            end else if (test_pass && !lock_reg) begin
              centring     <= 1'b0;
              lock_reg     <= 1'b1;
              lol_reg      <= 1'b0;
              armed        <= 1'b1;
              window_armed <= 1'b1;
              relocking    <= 1'b0;
              lock_value   <= test_ref;
            end else if (!lock_reg && timer == 13'(TIMEOUT_CYCLES - 1)) begin
              state  <= S_FAILED;
              failed <= 1'b1;
            end
            if (lock_reg) timer <= '0;
          end

          // pump off and codes frozen; a new lock value is taken in track
          S_HOLD:
            if (mode == MODE_TRACK) begin
              state <= S_RUN;
              timer <= '0;
            end

          S_FAILED: ;

          default: state <= S_OFF;
        endcase

    end

  // -------------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------------
  logic       lock_shown;
  logic       lol_shown;
  logic       watched;
  logic [1:0] loss_sync;
  logic       loss;

  // The watchdog sets loss at once, because clk has stopped by then, and loss is
  // released on clk through two flip-flops like a reset. It needs no reset of its
  // own: armed and lock_shown are low until it has been clocked.
  always_ff @(posedge clk or posedge lost_hold)
    if (lost_hold) loss_sync <= 2'b11;
    else           loss_sync <= {loss_sync[0], 1'b0};

  assign loss = loss_sync[1];

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      osc_en     <= 1'b0;
      pump_en    <= 1'b0;
      preset     <= 1'b1;
      settle     <= 1'b0;
      lock_shown <= 1'b0;
      lol_shown  <= 1'b0;
      watched    <= 1'b0;
    end else begin
      osc_en     <= state != S_OFF;
      pump_en    <= state == S_RUN;
      preset     <= state != S_RUN && state != S_HOLD;
      settle     <= state == S_BIAS || state == S_TRIM || state == S_TRIM2;
      lock_shown <= lock_reg;
      lol_shown  <= lol_reg && state != S_HOLD;
      watched    <= armed;
    end

  // lock and lol come from clk-domain flip-flops alone, so they change between clk
  // edges only while clk is stopped. watched covers the cycle between armed
  // falling and lol_shown rising.
  assign lock = lock_shown && !loss;
  assign lol  = lol_shown || (loss && (armed || watched));

endmodule
