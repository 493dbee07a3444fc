// Start-up, calibration, lock and standby controller of the daufrac synthesizer.
module daufrac_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb_clk,

  input  logic [4:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,    // one cycle after the address

  output logic [5:0]  band,
  output logic [3:0]  icp,
  output logic [4:0]  preset,           // one-hot p0..p4, all low releases the filter
  output logic        en_bias,
  output logic        en_vco,
  output logic        hold,
  output logic        aac_fast,         // fast-settle gear of the amplitude control
  output logic        en_div,
  output logic        rst_b,
  output logic        en_pfd,
  output logic        en_cp,
  output logic        en_buf,
  output logic        locked,
  output logic        cal_fail,

  output logic        tap_en,
  output logic [1:0]  tap_ratio,        // 0 for /2, 1 for /4, 2 and 3 for /8
  output logic        tap_stb           // toggles once for each new tap word
);

  // TIMING IN REFERENCE CYCLES
  localparam int BIAS_CYCLES      = 1000;
  localparam int VCO_CYCLES       = 2000;
  localparam int VCO_RESET_CYCLES = 100;    // divide-by-15 held while the oscillator starts
  localparam int BAND_SETTLE      = 256;    // bank needs 0.3 us after bit 5
  localparam int PRESET_SETTLE    = 512;    // ladder needs 4 us on the 36 pF filter
  localparam int SEARCH_CYCLES    = 4096;
  localparam int GAIN_CYCLES      = 16384;
  localparam int WAKE_CYCLES      = 32;     // pump ready after 0.2 us, oscillator after 0.3 us
  localparam int CLOSE_TIMEOUT    = 10000;
  localparam int REFRESH_CYCLES   = 1100;   // three lock detector windows after its first
  localparam int STOP_CYCLES      = 2;      // tap stopped before the oscillator and dividers
  localparam int HOLD_CYCLES      = 100000 - REFRESH_CYCLES - WAKE_CYCLES - STOP_CYCLES - 2;
  localparam int TAP_STEADY       = 3;      // tap word held after each strobe

  // REGISTER ADDRESSES
  localparam logic [4:0] CONTROL       = 5'd0;
  localparam logic [4:0] BAND_OVERRIDE = 5'd1;
  localparam logic [4:0] ICP_OVERRIDE  = 5'd2;
  localparam logic [4:0] STATUS        = 5'd3;
  localparam logic [4:0] SEARCH_COUNT  = 5'd4;   // 4..11, in the order counted
  localparam logic [4:0] GAIN_COUNT    = 5'd12;  // 12..16, presets p0..p4
  localparam logic [4:0] TAP           = 5'd17;

  typedef enum logic [2:0] {
    BIAS, VCO_ON, BAND_SEARCH, GAIN_CAL, CLOSE, LOCKED, STANDBY, FAILED
  } state_t;

  typedef enum logic [2:0] {
    RUN, PRESET, WAKE, RELEASE, TRACK, SLEEP, PARK, HOLD
  } phase_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CONTROL REGISTERS
  logic       standby_request;
  logic       band_override_enable;
  logic       icp_override_enable;
  logic       restart;                // pulse
  logic [5:0] band_override;
  logic [3:0] icp_override;
  logic       tap_enable;
  logic [1:0] tap_select;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      standby_request      <= 1'b0;
      band_override_enable <= 1'b0;
      icp_override_enable  <= 1'b0;
      restart              <= 1'b0;
      band_override        <= 6'd32;
      icp_override         <= 4'd7;
      tap_enable           <= 1'b0;
      tap_select           <= 2'd0;
    end else begin
      restart <= reg_write && reg_address == CONTROL && reg_write_data[3];
      if (reg_write)
        case (reg_address)
          CONTROL: begin
            standby_request      <= reg_write_data[0];
            band_override_enable <= reg_write_data[1];
            icp_override_enable  <= reg_write_data[2];
          end
          BAND_OVERRIDE: band_override <= reg_write_data[5:0];
          ICP_OVERRIDE:  icp_override  <= reg_write_data[3:0];
          TAP: begin
            tap_enable <= reg_write_data[0];
            tap_select <= reg_write_data[2:1];
          end
          default: ;
        endcase
    end

  // FEEDBACK COUNT
  logic [15:0] fb_count;

  fb_counter counter (
    .fb_clk  (fb_clk),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .reset_n (reset_n),
    .count   (fb_count)
  );

  // SEQUENCER STATE
  state_t      state;
  phase_t      phase;
  logic [16:0] timer;
  logic [5:0]  band_code;
  logic        band_searched;         // band_code came from a search, so a retry knows its side
  logic        above;                 // kept band counted at or above the target
  logic        retry_used;
  logic        refresh_slipped;
  logic        loss_of_lock;
  logic        failed;
  logic        search_start;
  logic        gain_start;
  logic        tap_stopped;           // the last word sent to the tap had enable low

  // BAND SEARCH AND GAIN CALIBRATION
  logic             measure_done;
  logic [15:0]      measure_count;
  logic [5:0]       search_code;
  logic             search_request;
  logic [2:0]       search_step;
  logic             search_done;
  logic             search_ok;
  logic             search_above;
  logic [2:0]       gain_point;
  logic             gain_request;
  logic [4:0][15:0] gain_counts;
  logic             gain_done;
  logic             gain_ok;
  logic [3:0]       icp_code;

  band_search search (
    .clk           (ref_clk),
    .reset_n       (reset_n),
    .start         (search_start),
    .count_done    (measure_done && state == BAND_SEARCH),
    .count         (measure_count),
    .code          (search_code),
    .count_request (search_request),
    .step          (search_step),
    .done          (search_done),
    .ok            (search_ok),
    .above         (search_above)
  );

  gain_calibration gain (
    .clk           (ref_clk),
    .reset_n       (reset_n),
    .start         (gain_start),
    .count_done    (measure_done && state == GAIN_CAL),
    .count         (measure_count),
    .point         (gain_point),
    .count_request (gain_request),
    .counts        (gain_counts),
    .done          (gain_done),
    .ok            (gain_ok),
    .icp           (icp_code)
  );

  // COUNT WINDOWS
  // A request arrives with its new band or preset, which reaches the outputs one cycle later, at
  // the same edge as the settling wait starts.
  typedef enum logic [1:0] {MEASURE_IDLE, MEASURE_SETTLE, MEASURE_COUNT} measure_t;

  measure_t    measure_phase;
  logic [14:0] measure_timer;
  logic [15:0] measure_start;
  logic        measure_long;
  logic        calibrating;

  assign calibrating = state == BAND_SEARCH || state == GAIN_CAL;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      measure_phase <= MEASURE_IDLE;
      measure_timer <= '0;
      measure_start <= '0;
      measure_long  <= 1'b0;
      measure_count <= '0;
      measure_done  <= 1'b0;
    end else begin
      measure_done  <= 1'b0;
      measure_timer <= measure_timer - 15'd1;

      if (!calibrating) begin
        measure_phase <= MEASURE_IDLE;
      end else
        case (measure_phase)
          MEASURE_IDLE:
            if (search_request) begin
              // the first count of a search follows a preset change
              measure_phase <= MEASURE_SETTLE;
              measure_timer <= 15'((search_step == 3'd0 ? PRESET_SETTLE : BAND_SETTLE) - 1);
              measure_long  <= 1'b0;
            end else if (gain_request) begin
              measure_phase <= MEASURE_SETTLE;
              measure_timer <= 15'(PRESET_SETTLE - 1);
              measure_long  <= 1'b1;
            end

          MEASURE_SETTLE:
            if (measure_timer == '0) begin
              measure_phase <= MEASURE_COUNT;
              measure_start <= fb_count;
              measure_timer <= 15'((measure_long ? GAIN_CYCLES : SEARCH_CYCLES) - 1);
            end

          default:
            if (measure_timer == '0) begin
              measure_phase <= MEASURE_IDLE;
              measure_count <= fb_count - measure_start;
              measure_done  <= 1'b1;
            end
        endcase
    end

  // LOCK DETECT
  logic lock;
  logic slip;
  logic tracking;

  assign tracking = state == LOCKED || ((state == CLOSE || state == STANDBY) && phase == TRACK);

  lock_detect detector (
    .clk      (ref_clk),
    .reset_n  (reset_n),
    .enable   (tracking),
    .fb_count (fb_count),
    .lock     (lock),
    .slip     (slip)
  );

  // SEQUENCER
  state_t     calibration_entry;
  logic       begin_calibration;
  logic       retry_possible;
  logic [5:0] neighbour;

  always_comb
    if (!band_override_enable)     calibration_entry = BAND_SEARCH;
    else if (!icp_override_enable) calibration_entry = GAIN_CAL;
    else                           calibration_entry = CLOSE;

  assign begin_calibration = (state == VCO_ON && phase == RUN && timer == '0) ||
                             (state == LOCKED && slip);

  // the retry takes the band on the other side of the target
  assign neighbour      = above ? band_code + 6'd1 : band_code - 6'd1;
  assign retry_possible = band_searched && !retry_used && !band_override_enable &&
                          (above ? band_code != 6'd63 : band_code != 6'd0);

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state           <= BIAS;
      phase           <= RUN;
      timer           <= 17'(BIAS_CYCLES - 1);
      band_code       <= 6'd32;
      band_searched   <= 1'b0;
      above           <= 1'b0;
      retry_used      <= 1'b0;
      refresh_slipped <= 1'b0;
      loss_of_lock    <= 1'b0;
      failed          <= 1'b0;
      search_start    <= 1'b0;
      gain_start      <= 1'b0;
    end else if (restart) begin
      state           <= BIAS;
      phase           <= SLEEP;
      band_code       <= 6'd32;
      band_searched   <= 1'b0;
      retry_used      <= 1'b0;
      loss_of_lock    <= 1'b0;
      failed          <= 1'b0;
      search_start    <= 1'b0;
      gain_start      <= 1'b0;
    end else begin
      search_start <= 1'b0;
      gain_start   <= 1'b0;
      if (timer != '0) timer <= timer - 17'd1;

      case (state)
        BIAS:
          if (phase == SLEEP) begin
            phase <= PARK;
            timer <= 17'(STOP_CYCLES - 1);
          end else if (phase == PARK) begin
            if (timer == '0 && tap_stopped) begin
              phase <= RUN;
              timer <= 17'(BIAS_CYCLES - 1);
            end
          end else if (timer == '0) begin
            state <= VCO_ON;
            phase <= WAKE;
            timer <= 17'(VCO_RESET_CYCLES - 1);
          end

        VCO_ON:
          if (phase == WAKE && timer == '0) begin
            phase <= RUN;
            timer <= 17'(VCO_CYCLES - VCO_RESET_CYCLES - 1);
          end

        BAND_SEARCH:
          if (search_done) begin
            band_code     <= search_code;
            above         <= search_above;
            band_searched <= 1'b1;
            retry_used    <= 1'b0;
            if (!search_ok) begin
              state  <= FAILED;
              failed <= 1'b1;
            end else if (icp_override_enable) begin
              state <= CLOSE;
              phase <= PRESET;
              timer <= 17'(PRESET_SETTLE - 1);
            end else begin
              state      <= GAIN_CAL;
              gain_start <= 1'b1;
            end
          end

        GAIN_CAL:
          if (gain_done) begin
            if (!gain_ok) begin
              state  <= FAILED;
              failed <= 1'b1;
            end else begin
              state <= CLOSE;
              phase <= PRESET;
              timer <= 17'(PRESET_SETTLE - 1);
            end
          end

        CLOSE, STANDBY:
          case (phase)
            PRESET:
              if (timer == '0) begin
                phase <= WAKE;
                timer <= 17'(WAKE_CYCLES - 1);
              end

            WAKE:
              if (timer == '0) phase <= RELEASE;

            RELEASE: begin
              phase           <= TRACK;
              timer           <= 17'(state == CLOSE ? CLOSE_TIMEOUT - 1 : REFRESH_CYCLES - 1);
              refresh_slipped <= 1'b0;
            end

            TRACK:
              if (state == CLOSE) begin
                if (lock) begin
                  state <= LOCKED;
                end else if (timer == '0) begin
                  if (retry_possible) begin
                    band_code  <= neighbour;
                    retry_used <= 1'b1;
                    phase      <= PRESET;
                    timer      <= 17'(PRESET_SETTLE - 1);
                  end else begin
                    state  <= FAILED;
                    failed <= 1'b1;
                  end
                end
              end else begin
                // a refresh that slipped is reported, and the next exit relocks in CLOSE
                if (slip) refresh_slipped <= 1'b1;
                if (timer == '0) begin
                  if (refresh_slipped || slip) loss_of_lock <= 1'b1;
                  phase <= SLEEP;
                end
              end

            SLEEP: begin
              phase <= PARK;
              timer <= 17'(STOP_CYCLES - 1);
            end

            PARK:
              if (timer == '0 && tap_stopped) begin
                phase <= HOLD;
                timer <= 17'(HOLD_CYCLES - 1);
              end

            HOLD:
              if (timer == '0) begin
                phase <= WAKE;
                timer <= 17'(WAKE_CYCLES - 1);
              end

            default: ;
          endcase

        LOCKED:
          if (slip) begin
            loss_of_lock <= 1'b1;
          end else if (standby_request) begin
            state <= STANDBY;
            phase <= SLEEP;
          end

        default: ;
      endcase

      // STANDBY EXIT
      // The exit joins the wake-up sequence where it stands, so a refresh already under way is not
      // thrown away.
      if (state == STANDBY && !standby_request)
        case (phase)
          WAKE, RELEASE: state <= CLOSE;
          TRACK: begin
            state <= CLOSE;
            timer <= 17'(CLOSE_TIMEOUT - 1);
          end
          default: begin
            state <= CLOSE;
            phase <= WAKE;
            timer <= 17'(WAKE_CYCLES - 1);
          end
        endcase

      // CALIBRATION ENTRY
      // Overridden codes skip their own calibration step.
      if (begin_calibration) begin
        state        <= calibration_entry;
        phase        <= PRESET;
        timer        <= 17'(PRESET_SETTLE - 1);
        search_start <= calibration_entry == BAND_SEARCH;
        gain_start   <= calibration_entry == GAIN_CAL;
      end
    end

  // OUTPUT DECODE
  logic [4:0] preset_next;
  logic       bias_next, vco_next, hold_next, fast_next, div_next, rst_b_next;
  logic       cp_next, pfd_next, buf_next;
  logic [5:0] band_next;
  logic [3:0] icp_next;
  logic       pfd_request;
  logic       stopping;
  state_t     state_shown;            // state as the outputs show it, for the status register

  assign stopping = state == BIAS && (phase == SLEEP || phase == PARK);

  always_comb begin
    preset_next = 5'b00000;
    bias_next   = 1'b1;
    vco_next    = 1'b1;
    hold_next   = 1'b0;
    fast_next   = 1'b0;
    div_next    = 1'b1;
    rst_b_next  = 1'b1;
    cp_next     = 1'b0;
    pfd_next    = 1'b0;
    buf_next    = 1'b0;

    case (state)
      // A restart leaves the oscillator and dividers as they were until the tap has stopped, since
      // the tap runs on the divide-by-2.
      BIAS, FAILED: begin
        vco_next   = stopping && en_vco;
        div_next   = stopping && en_div;
        rst_b_next = 1'b0;
      end

      VCO_ON: begin
        preset_next = 5'b00100;
        fast_next   = 1'b1;
        rst_b_next  = phase == RUN;
      end

      BAND_SEARCH: begin
        preset_next = 5'b00100;
        fast_next   = 1'b1;
      end

      GAIN_CAL: begin
        preset_next = 5'b00001 << gain_point;
        fast_next   = 1'b1;
      end

      CLOSE, STANDBY:
        case (phase)
          PRESET:
            preset_next = 5'b00100;
          WAKE: begin
            rst_b_next = 1'b0;
            cp_next    = 1'b1;
          end
          RELEASE, TRACK: begin
            cp_next  = 1'b1;
            pfd_next = 1'b1;
          end
          SLEEP:
            cp_next = 1'b1;
          PARK: ;
          HOLD: begin
            vco_next   = 1'b0;
            hold_next  = 1'b1;
            div_next   = 1'b0;
            rst_b_next = 1'b0;
          end
          default: ;
        endcase

      default: begin
        cp_next  = 1'b1;
        pfd_next = 1'b1;
        buf_next = 1'b1;
      end
    endcase

    if (band_override_enable)    band_next = band_override;
    else if (state == BAND_SEARCH) band_next = search_code;
    else                         band_next = band_code;

    icp_next = icp_override_enable ? icp_override : icp_code;
  end

  // OUTPUT REGISTERS
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      band        <= 6'd32;
      icp         <= 4'd7;
      preset      <= 5'b00000;
      en_bias     <= 1'b0;
      en_vco      <= 1'b0;
      hold        <= 1'b0;
      aac_fast    <= 1'b0;
      en_div      <= 1'b0;
      rst_b       <= 1'b0;
      en_cp       <= 1'b0;
      pfd_request <= 1'b0;
      en_buf      <= 1'b0;
      locked      <= 1'b0;
      cal_fail    <= 1'b0;
      state_shown <= BIAS;
    end else begin
      band        <= band_next;
      icp         <= icp_next;
      preset      <= preset_next;
      en_bias     <= bias_next;
      en_vco      <= vco_next;
      hold        <= hold_next;
      aac_fast    <= fast_next;
      en_div      <= div_next;
      rst_b       <= rst_b_next;
      en_cp       <= cp_next;
      pfd_request <= pfd_next;
      en_buf      <= buf_next;
      locked      <= state == LOCKED;
      cal_fail    <= failed;
      state_shown <= state;
    end

  // en_pfd is the one output on the falling edge. It follows rst_b's release by half a period, so
  // the PFD leaves reset half a reference period before the first fb edge is due.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) en_pfd <= 1'b0;
    else          en_pfd <= pfd_request;

  // TAP WORD
  // The tap re-times only the strobe and loads the whole word on each strobe edge. The word is set a
  // cycle before its strobe and held for TAP_STEADY cycles after it; a change asked for meanwhile
  // waits, and only the latest is sent.
  logic [2:0] tap_word;                 // {enable, ratio} the tap should run
  logic [1:0] tap_busy;                 // TAP_STEADY with the strobe due, then down through the hold

  assign tap_word    = {tap_enable && buf_next, tap_select};
  assign tap_stopped = !tap_en && tap_busy != 2'(TAP_STEADY);

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      // The off word goes out once more after reset, for a tap that kept its word through it.
      tap_en    <= 1'b0;
      tap_ratio <= 2'd0;
      tap_stb   <= 1'b0;
      tap_busy  <= 2'(TAP_STEADY);
    end else if (tap_busy != '0) begin
      if (tap_busy == 2'(TAP_STEADY)) tap_stb <= !tap_stb;
      tap_busy <= tap_busy - 2'd1;
    end else if (tap_word != {tap_en, tap_ratio}) begin
      {tap_en, tap_ratio} <= tap_word;
      tap_busy            <= 2'(TAP_STEADY);
    end

  // COUNT TRACE
  logic [7:0][15:0] search_counts;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      search_counts <= '0;
    end else if (search_start) begin
      search_counts <= '0;
    end else if (measure_done && state == BAND_SEARCH) begin
      search_counts[search_step] <= measure_count;
    end

  // READ PORT
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      reg_read_data <= '0;
    end else begin
      if (reg_address >= SEARCH_COUNT && reg_address < GAIN_COUNT)
        reg_read_data <= search_counts[3'(reg_address - SEARCH_COUNT)];
      else if (reg_address >= GAIN_COUNT && reg_address < GAIN_COUNT + 5'd5)
        reg_read_data <= gain_counts[3'(reg_address - GAIN_COUNT)];
      else
        case (reg_address)
          CONTROL:       reg_read_data <= {12'd0, 1'b0, icp_override_enable, band_override_enable,
                                           standby_request};
          BAND_OVERRIDE: reg_read_data <= {10'd0, band_override};
          ICP_OVERRIDE:  reg_read_data <= {12'd0, icp_override};
          TAP:           reg_read_data <= {13'd0, tap_select, tap_enable};
          STATUS:        reg_read_data <= {icp, band, cal_fail, loss_of_lock, locked, state_shown};
          default:       reg_read_data <= '0;
        endcase
    end

endmodule
