// PLL control logic

module pll_ctrl #(
    // Lowest band[6:2] that takes the high trim range, for each N. The model bench's band search
    // keeps coarse bands 1, 3, 4, 6 and 8 at tt and 4, 7, 9, 12 and 16 at ss for N = 12 to 16, where
    // the ring needs 2.05 and 3.15 of gain at 800 MHz. Each threshold sits near 0.4 of the way from
    // tt to ss, so that a part trimmed in the low range needs at most 2.7 and one in the high range
    // at least 2.2, each with 10 % to spare.
    parameter logic [4:0] HIGH_RANGE_BAND_N12 = 5'd3,
    parameter logic [4:0] HIGH_RANGE_BAND_N13 = 5'd5,
    parameter logic [4:0] HIGH_RANGE_BAND_N14 = 5'd6,
    parameter logic [4:0] HIGH_RANGE_BAND_N15 = 5'd9,
    parameter logic [4:0] HIGH_RANGE_BAND_N16 = 5'd11,

    // Reference cycles between band tracking steps. In lock the band bank's gate filter is not
    // shorted, so a step reaches the ring with the filter's time constant, at most 22.35 us
    // (ff with high resistors and capacitors, 1,118 cycles). Five of them, rounded up to 5,600
    // cycles (112 us), let each step settle within 1 % before the next one.
    parameter int TRACK_HOLDOFF = 5600
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       vctrl_high,
    input  logic       vctrl_low,

    input  logic [2:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    input  logic       cfg_we,
    output logic [7:0] cfg_rdata,

    output logic [6:0] band,
    output logic [3:0] trim,
    output logic       trim_range,
    output logic [5:0] cp_code,
    output logic [4:0] div_n,
    output logic       hold,
    output logic [1:0] hold_sel,
    output logic       step_up,
    output logic       step_down,
    output logic       sense_short,
    output logic       sense_hold,
    output logic       enable,
    output logic       locked,
    output logic       cal_fail
);

  // Waits and windows in reference cycles
  localparam int BIAS_WAIT      = 250;
  localparam int BAND_SETTLE    = 25;
  localparam int BAND_TIMEOUT   = 1023;
  localparam int KVCO_SETTLE    = 200;
  localparam int KVCO_WINDOW    = 512;
  localparam int TRIM_SETTLE    = 100;
  localparam int TRIM_TIMEOUT   = 4095;
  localparam int ACQUIRE_WAIT   = 500;
  localparam int LOCK_WINDOW    = 64;
  localparam int TRACK_QUALIFY  = 16;
  localparam int HOLDOFF_BITS   = $clog2(TRACK_HOLDOFF + 1);

  // Windows in divided cycles, the trim's counted from the first edge after it is armed
  localparam int BAND_WINDOW    = 128;
  localparam int TRIM_OFF       = 512;
  localparam int TRIM_ON        = 1024;
  localparam int TRIM_EDGE_0    = 1;
  localparam int TRIM_EDGE_1    = TRIM_EDGE_0 + TRIM_OFF;
  localparam int TRIM_EDGE_2    = TRIM_EDGE_1 + TRIM_ON;
  localparam int TRIM_EDGE_3    = TRIM_EDGE_2 + TRIM_OFF;

  // Lock and pump limits
  localparam int LOCK_WINDOWS   = 4;
  localparam int SLIP_LIMIT     = 2;
  localparam int CP_LIMIT       = 63;

  localparam logic [1:0] HOLD_MIDDLE = 2'b00;
  localparam logic [1:0] HOLD_LOW    = 2'b01;
  localparam logic [1:0] HOLD_HIGH   = 2'b10;

  // Register addresses
  localparam logic [2:0] ADDR_CONTROL   = 3'd0;
  localparam logic [2:0] ADDR_DIVIDE    = 3'd1;
  localparam logic [2:0] ADDR_BAND      = 3'd2;
  localparam logic [2:0] ADDR_TRIM      = 3'd3;
  localparam logic [2:0] ADDR_PUMP      = 3'd4;
  localparam logic [2:0] ADDR_KVCO      = 3'd5;
  localparam logic [2:0] ADDR_STATUS    = 3'd6;
  localparam logic [2:0] ADDR_BAND_READ = 3'd7;

  typedef enum logic [3:0] {
    STEP_IDLE         = 4'd0,
    STEP_BIAS         = 4'd1,
    STEP_BAND_SETTLE  = 4'd2,
    STEP_BAND_COUNT   = 4'd3,
    STEP_KVCO_SETTLE  = 4'd4,
    STEP_KVCO_COUNT   = 4'd5,
    STEP_KVCO_DIVIDE  = 4'd6,
    STEP_TRIM_SETTLE  = 4'd7,
    STEP_TRIM_COUNT   = 4'd8,
    STEP_ACQUIRE      = 4'd9,
    STEP_LOCK_DETECT  = 4'd10,
    STEP_LOCKED       = 4'd11
  } step_t;

  // Release reset on ref_clk
  logic [1:0] reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign ref_rst_n = reset_sync[1];

  // Count divided cycles in Gray code
  logic [11:0] div_count;
  logic [11:0] div_count_next;
  logic [11:0] div_gray;

  assign div_count_next = div_count + 12'd1;

  // The ring is stopped when rst_n rises, since enable follows only after ref_clk leaves
  // its own reset, so this asynchronous release cannot meet a div_clk edge.

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count_next;
      div_gray  <= div_count_next ^ (div_count_next >> 1);
    end

  // Bring the count into ref_clk
  logic [11:0] gray_capture;
  logic [11:0] gray_sync;
  logic [11:0] div_seen;
  logic [11:0] div_last;
  logic [11:0] div_step;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_capture <= '0;
      gray_sync    <= '0;
      div_last     <= '0;
    end else begin
      gray_capture <= div_gray;
      gray_sync    <= gray_capture;
      div_last     <= div_seen;
    end

  for (genvar i = 0; i < 12; i++) begin : gray_decode
    assign div_seen[i] = ^gray_sync[11:i];
  end

  assign div_step = div_seen - div_last;

  // Sample the count on the falling edge too. At a rising edge div_seen holds the count of
  // two cycles before and div_seen_fall that of one and a half, which places the trim's
  // window edges to half a reference cycle. The falling-edge capture has half a cycle
  // (10 ns) to resolve before the rising-edge stage takes it.
  logic [11:0] gray_capture_fall;
  logic [11:0] gray_sync_fall;
  logic [11:0] div_seen_fall;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_capture_fall <= '0;
    else            gray_capture_fall <= div_gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_sync_fall <= '0;
    else            gray_sync_fall <= gray_capture_fall;

  for (genvar i = 0; i < 12; i++) begin : gray_decode_fall
    assign div_seen_fall[i] = ^gray_sync_fall[11:i];
  end

  // Sample the vctrl monitor
  logic [1:0] high_sync;
  logic [1:0] low_sync;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      high_sync <= 2'b00;
      low_sync  <= 2'b00;
    end else begin
      high_sync <= {high_sync[0], vctrl_high};
      low_sync  <= {low_sync[0], vctrl_low};
    end

  // Register block
  logic       run_enable;
  logic       track_enable;
  logic       band_override;
  logic       trim_override;
  logic       cp_override;
  logic [4:0] divide_ratio;
  logic [6:0] band_setting;
  logic [3:0] trim_setting;
  logic       trim_range_setting;
  logic [5:0] cp_setting;
  logic [7:0] kvco_constant;
  logic       relock_request;
  logic       trim_saturated;
  logic       track_limit;
  step_t      step;

  logic [4:0] divide_request;
  logic [4:0] divide_written;

  // Hold N to the divider's range
  assign divide_request = cfg_wdata[4:0];
  assign divide_written = divide_request < 5'd12 ? 5'd12 :
                          divide_request > 5'd16 ? 5'd16 : divide_request;

  // Write the registers; the Kvco constant C is the register value times 16
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      run_enable     <= 1'b1;
      track_enable   <= 1'b1;
      band_override  <= 1'b0;
      trim_override  <= 1'b0;
      cp_override    <= 1'b0;
      divide_ratio   <= 5'd16;
      band_setting   <= 7'd66;
      trim_setting   <= 4'd8;
      trim_range_setting <= 1'b0;
      cp_setting     <= 6'd32;
      kvco_constant  <= 8'd131;
      relock_request <= 1'b0;
    end else begin
      relock_request <= 1'b0;
      if (cfg_we) begin
        case (cfg_addr)
          ADDR_CONTROL: begin
            run_enable    <= cfg_wdata[0];
            track_enable  <= cfg_wdata[1];
            band_override <= cfg_wdata[2];
            trim_override <= cfg_wdata[3];
            cp_override   <= cfg_wdata[4];
          end
          ADDR_DIVIDE: begin
            divide_ratio   <= divide_written;
            relock_request <= divide_written != divide_ratio;
          end
          ADDR_BAND: band_setting  <= cfg_wdata[6:0];
          ADDR_TRIM: begin
            trim_setting       <= cfg_wdata[3:0];
            trim_range_setting <= cfg_wdata[4];
          end
          ADDR_PUMP: cp_setting    <= cfg_wdata[5:0];
          ADDR_KVCO: kvco_constant <= cfg_wdata;
          default: ;
        endcase
      end
    end

  // Read the registers
  always_comb begin
    case (cfg_addr)
      ADDR_CONTROL:   cfg_rdata = {3'b000, cp_override, trim_override, band_override, track_enable, run_enable};
      ADDR_DIVIDE:    cfg_rdata = {3'b000, divide_ratio};
      ADDR_BAND:      cfg_rdata = {1'b0, band_setting};
      ADDR_TRIM:      cfg_rdata = {3'b000, trim_range_setting, trim_setting};
      ADDR_PUMP:      cfg_rdata = {2'b00, cp_setting};
      ADDR_KVCO:      cfg_rdata = kvco_constant;
      ADDR_STATUS:    cfg_rdata = {step, track_limit, trim_saturated, cal_fail, locked};
      ADDR_BAND_READ: cfg_rdata = {1'b0, band};
      default:        cfg_rdata = 8'h00;
    endcase
  end

  assign div_n = divide_ratio;

  // Sequencer state
  logic [11:0] timer;
  logic [11:0] div_start;
  logic [11:0] div_elapsed;
  logic [4:0]  band_mask;
  logic        band_slow;
  logic        kvco_high;
  logic [11:0] kvco_low_count;
  logic [13:0] kvco_remainder;
  logic [13:0] kvco_divisor;
  logic [6:0]  kvco_quotient;
  logic [5:0]  cp_value;
  logic [3:0]  trim_mask;
  logic [1:0]  trim_window;
  logic [12:0] trim_start;
  logic [12:0] trim_first;
  logic [12:0] trim_second;
  logic signed [15:0] trim_difference;  // last trim count in half reference cycles, read by the testbench
  logic signed [15:0] trim_keep_count;  // count of the last trial code kept
  logic signed [15:0] trim_clear_count; // count of the last trial code cleared
  logic signed [15:0] trim_second_count; // count of the second trial code
  logic [2:0]  lock_windows;
  logic signed [3:0] slip;
  logic [4:0]  high_run;
  logic [4:0]  low_run;
  logic [HOLDOFF_BITS-1:0] track_holdoff;

  // Counts and decisions
  logic [11:0] band_count;
  logic [11:0] kvco_count;
  logic signed [12:0] kvco_delta;
  logic signed [15:0] trim_measured;
  logic [11:0] trim_elapsed_fall;
  logic [11:0] trim_edge;
  logic        trim_rise_seen;
  logic        trim_fall_seen;
  logic        trim_edge_seen;
  logic [12:0] trim_stamp;
  logic signed [16:0] trim_low_count;
  logic signed [16:0] trim_high_count;
  logic signed [16:0] trim_count_sum;
  logic        trim_round_up;
  logic signed [19:0] trim_code_1;
  logic signed [19:0] trim_code_4;
  logic        trim_bottom_up;
  logic        trim_bottom_saturated;
  logic [4:0]  band_coarse;
  logic [3:0]  trim_kept;
  logic [4:0]  high_range_band;
  logic        range_chosen;
  logic        lock_lost;

  assign div_elapsed = div_seen - div_start;
  assign band_count  = timer;
  assign kvco_count  = div_elapsed;
  assign kvco_delta  = $signed({1'b0, kvco_count}) - $signed({1'b0, kvco_low_count});
  assign band_slow   = band_count > BAND_WINDOW;
  assign lock_lost   = (slip >= SLIP_LIMIT) || (slip <= -SLIP_LIMIT);

  assign band_coarse = band_slow ? band[6:2] : band[6:2] & ~band_mask;

  // Choose the trim range from the band in use
  always_comb
    case (divide_ratio)
      5'd12:   high_range_band = HIGH_RANGE_BAND_N12;
      5'd13:   high_range_band = HIGH_RANGE_BAND_N13;
      5'd14:   high_range_band = HIGH_RANGE_BAND_N14;
      5'd15:   high_range_band = HIGH_RANGE_BAND_N15;
      default: high_range_band = HIGH_RANGE_BAND_N16;
    endcase
  assign range_chosen = band[6:2] >= high_range_band;

  // Stamp each trim window edge in half reference cycles. An edge already in the
  // rising-edge sample, the older one, is stamped half a cycle earlier.
  assign trim_elapsed_fall = div_seen_fall - div_start;
  always_comb
    case (trim_window)
      2'd0:    trim_edge = 12'(TRIM_EDGE_0);
      2'd1:    trim_edge = 12'(TRIM_EDGE_1);
      2'd2:    trim_edge = 12'(TRIM_EDGE_2);
      default: trim_edge = 12'(TRIM_EDGE_3);
    endcase
  assign trim_rise_seen = div_elapsed >= trim_edge;
  assign trim_fall_seen = trim_elapsed_fall >= trim_edge;
  assign trim_edge_seen = trim_fall_seen || trim_rise_seen || timer == TRIM_TIMEOUT;
  assign trim_stamp     = {timer, 1'b0} - {12'd0, trim_rise_seen};

  // Take the on window less the two off windows
  assign trim_measured = $signed({3'b000, trim_second}) + $signed({3'b000, trim_second})
                         - $signed({3'b000, trim_first}) - $signed({3'b000, trim_first})
                         - $signed({3'b000, trim_stamp}) + $signed({3'b000, trim_start});

  // Round the search's result to the null. The search ends on a code c that read
  // under-compensated and had its neighbour c + 1 read over-compensated, both counted on
  // the way, and the one whose count is nearer zero is kept.
  always_comb begin
    trim_low_count  = trim_keep_count;
    trim_high_count = trim_clear_count;
    if (trim_measured < 0) trim_low_count  = trim_measured;
    else                   trim_high_count = trim_measured;
    trim_count_sum = trim_low_count + trim_high_count;
    trim_round_up  = trim_count_sum < 0;
  end

  // Code 0 is never counted, so that the search keeps to four windows. When codes 8, 4,
  // 2 and 1 all read over-compensated, its count is taken as c0 = c1 - (c4 - c1) / 3.
  // The step is taken over three codes to divide its count error by three while staying
  // near the bottom of the gain curve. Code 0 reading over (4 c1 > c4) saturates the
  // trim, and code 1 is kept when c0 + c1 is below zero (7 c1 < c4).
  assign trim_code_1           = trim_measured;
  assign trim_code_4           = trim_second_count;
  assign trim_bottom_saturated = (trim_code_1 <<< 2) > trim_code_4;
  assign trim_bottom_up        = (trim_code_1 <<< 3) - trim_code_1 < trim_code_4;

  // Clear the trial bit when the on window reads over-compensated
  always_comb begin
    trim_kept = trim;
    if (trim_measured >= 0) trim_kept = trim & ~trim_mask;
  end

  // Sequence the calibrations and the loop
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      step              <= STEP_IDLE;
      timer             <= '0;
      div_start         <= '0;
      band_mask         <= '0;
      kvco_high         <= 1'b0;
      kvco_low_count    <= '0;
      kvco_remainder    <= '0;
      kvco_divisor      <= '0;
      kvco_quotient     <= '0;
      cp_value          <= '0;
      trim_mask         <= '0;
      trim_window       <= '0;
      trim_start        <= '0;
      trim_first        <= '0;
      trim_second       <= '0;
      trim_difference   <= '0;
      trim_keep_count   <= '0;
      trim_clear_count  <= '0;
      trim_second_count <= '0;
      lock_windows      <= '0;
      slip              <= '0;
      high_run          <= '0;
      low_run           <= '0;
      track_holdoff     <= '0;
      band              <= 7'd66;
      trim              <= 4'd8;
      trim_range        <= 1'b0;
      cp_code           <= '0;
      hold              <= 1'b1;
      hold_sel          <= HOLD_MIDDLE;
      step_up           <= 1'b0;
      step_down         <= 1'b0;
      sense_short       <= 1'b1;
      sense_hold        <= 1'b0;
      enable            <= 1'b0;
      locked            <= 1'b0;
      cal_fail          <= 1'b0;
      trim_saturated    <= 1'b0;
      track_limit       <= 1'b0;
    end else if (!run_enable) begin
      // Park everything while disabled
      step        <= STEP_IDLE;
      enable      <= 1'b0;
      hold        <= 1'b1;
      hold_sel    <= HOLD_MIDDLE;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      sense_short <= 1'b1;
      sense_hold  <= 1'b0;
      cp_code     <= '0;
      locked      <= 1'b0;
    end else if (step > STEP_BIAS && (relock_request || (step == STEP_LOCKED && lock_lost))) begin
      // Open the loop and search again
      step           <= STEP_BAND_SETTLE;
      timer          <= '0;
      hold           <= 1'b1;
      hold_sel       <= HOLD_MIDDLE;
      step_up        <= 1'b0;
      step_down      <= 1'b0;
      sense_short    <= 1'b1;
      sense_hold     <= 1'b0;
      cp_code        <= '0;
      locked         <= 1'b0;
      cal_fail       <= 1'b0;
      trim_saturated <= 1'b0;
      track_limit    <= 1'b0;
      band_mask      <= 5'b10000;
      band           <= 7'b1000010;
    end else begin
      case (step)
        STEP_IDLE: begin
          step        <= STEP_BIAS;
          timer       <= '0;
          enable      <= 1'b1;
          hold        <= 1'b1;
          hold_sel    <= HOLD_MIDDLE;
          sense_short <= 1'b1;
          sense_hold  <= 1'b0;
          cp_code     <= '0;
          locked      <= 1'b0;
        end

        // Let the bias and C_avg settle
        STEP_BIAS: begin
          timer <= timer + 12'd1;
          if (timer == BIAS_WAIT - 1) begin
            step           <= STEP_BAND_SETTLE;
            timer          <= '0;
            cal_fail       <= 1'b0;
            trim_saturated <= 1'b0;
            track_limit    <= 1'b0;
            band_mask      <= 5'b10000;
            band           <= 7'b1000010;
          end
        end

        // Search band[6:2] from the top bit down
        STEP_BAND_SETTLE: begin
          timer <= timer + 12'd1;
          if (band_override) begin
            band      <= band_setting;
            step      <= STEP_KVCO_SETTLE;
            timer     <= '0;
            hold_sel  <= cp_override ? HOLD_MIDDLE : HOLD_LOW;
            kvco_high <= 1'b0;
          end else if (timer == BAND_SETTLE - 1) begin
            step      <= STEP_BAND_COUNT;
            timer     <= 12'd1;
            div_start <= div_seen;
          end
        end

        STEP_BAND_COUNT: begin
          timer <= timer + 12'd1;
          if (div_elapsed >= BAND_WINDOW || timer == BAND_TIMEOUT) begin
            timer <= '0;
            if (band_mask[0]) begin
              band      <= {band_coarse, 2'b10};
              step      <= STEP_KVCO_SETTLE;
              hold_sel  <= cp_override ? HOLD_MIDDLE : HOLD_LOW;
              kvco_high <= 1'b0;
            end else begin
              band      <= {band_coarse | (band_mask >> 1), 2'b10};
              band_mask <= band_mask >> 1;
              step      <= STEP_BAND_SETTLE;
            end
          end
        end

        // Count Kvco at vcm - 0.3 V and vcm + 0.3 V
        STEP_KVCO_SETTLE: begin
          timer <= timer + 12'd1;
          if (cp_override) begin
            cp_value    <= cp_setting;
            hold_sel    <= HOLD_MIDDLE;
            step        <= STEP_TRIM_SETTLE;
            timer       <= '0;
            trim_mask   <= 4'b1000;
            trim        <= 4'b1000;
            trim_range  <= range_chosen;
            sense_short <= 1'b0;
            sense_hold  <= 1'b1;
            step_down   <= 1'b1;
          end else if (timer == KVCO_SETTLE - 1) begin
            step      <= STEP_KVCO_COUNT;
            timer     <= 12'd1;
            div_start <= div_seen;
          end
        end

        STEP_KVCO_COUNT: begin
          timer <= timer + 12'd1;
          if (timer == KVCO_WINDOW) begin
            timer <= '0;
            if (!kvco_high) begin
              kvco_low_count <= kvco_count;
              kvco_high      <= 1'b1;
              hold_sel       <= HOLD_HIGH;
              step           <= STEP_KVCO_SETTLE;
            end else begin
              hold_sel <= HOLD_MIDDLE;
              step     <= STEP_KVCO_DIVIDE;
              kvco_quotient <= '0;

              // No band reaches the reference within the held range
              if (kvco_low_count > KVCO_WINDOW || kvco_count < KVCO_WINDOW)
                cal_fail <= 1'b1;

              if (kvco_delta <= 0) begin
                kvco_remainder <= '0;
                kvco_divisor   <= 14'd1;
                kvco_quotient  <= 7'd64;
              end else begin
                // Round by dividing 2C + delta by 2 delta
                kvco_remainder <= {kvco_constant, 5'b00000} + 14'(kvco_delta);
                kvco_divisor   <= {kvco_delta[12:0], 1'b0};
              end
            end
          end
        end

        STEP_KVCO_DIVIDE: begin
          if (kvco_remainder >= kvco_divisor && kvco_quotient <= CP_LIMIT) begin
            kvco_remainder <= kvco_remainder - kvco_divisor;
            kvco_quotient  <= kvco_quotient + 7'd1;
          end else begin
            if (kvco_quotient > CP_LIMIT) begin
              cp_value <= 6'(CP_LIMIT);
              cal_fail <= 1'b1;
            end else if (kvco_quotient == 0) begin
              cp_value <= 6'd1;
              cal_fail <= 1'b1;
            end else begin
              cp_value <= kvco_quotient[5:0];
            end
            step        <= STEP_TRIM_SETTLE;
            timer       <= '0;
            trim_mask   <= 4'b1000;
            trim        <= 4'b1000;
            trim_range  <= range_chosen;
            sense_short <= 1'b0;
            sense_hold  <= 1'b1;
            step_down   <= 1'b1;
          end
        end

        // Trim the sensing gain toward the null
        STEP_TRIM_SETTLE: begin
          timer <= timer + 12'd1;
          if (trim_override) begin
            trim       <= trim_setting;
            trim_range <= trim_range_setting;
            step_up    <= 1'b0;
            step_down  <= 1'b0;
            step       <= STEP_ACQUIRE;
            timer      <= '0;
            sense_hold <= 1'b0;
            hold       <= 1'b0;
            cp_code    <= cp_value;
          end else if (timer == TRIM_SETTLE - 1) begin
            step        <= STEP_TRIM_COUNT;
            timer       <= 12'd1;
            div_start   <= div_seen_fall;
            trim_window <= 2'd0;
          end
        end

        // Windows of 512 down, 1,024 up and 512 down from the next divided edge
        STEP_TRIM_COUNT: begin
          timer <= timer + 12'd1;
          if (trim_window == 2'd0 && trim_edge_seen) begin
            trim_start  <= trim_stamp;
            trim_window <= 2'd1;
          end else if (trim_window == 2'd1 && trim_edge_seen) begin
            trim_first  <= trim_stamp;
            trim_window <= 2'd2;
            step_down   <= 1'b0;
            step_up     <= 1'b1;
          end else if (trim_window == 2'd2 && trim_edge_seen) begin
            trim_second <= trim_stamp;
            trim_window <= 2'd3;
            step_up     <= 1'b0;
            step_down   <= 1'b1;
          end else if (trim_window == 2'd3 && trim_edge_seen) begin
            trim_difference <= trim_measured;
            timer <= '0;
            if (trim_measured < 0) trim_keep_count  <= trim_measured;
            else                   trim_clear_count <= trim_measured;
            if (trim_mask == 4'b0100) trim_second_count <= trim_measured;
            if (trim_mask[0]) begin
              // Keep the nearer of the last two codes and close the loop
              if (trim_kept == 4'd15) begin
                trim           <= trim_kept;
                trim_saturated <= 1'b1;
              end else if (trim_kept != 4'd0) begin
                trim <= trim_kept + {3'b000, trim_round_up};
              end else begin
                trim           <= {3'b000, trim_bottom_up};
                trim_saturated <= trim_bottom_saturated;
              end
              step_down  <= 1'b0;
              step       <= STEP_ACQUIRE;
              sense_hold <= 1'b0;
              hold       <= 1'b0;
              cp_code    <= cp_value;
            end else begin
              trim      <= trim_kept | (trim_mask >> 1);
              trim_mask <= trim_mask >> 1;
              step      <= STEP_TRIM_SETTLE;
            end
          end
        end

        // Close the loop from vcm
        STEP_ACQUIRE: begin
          timer <= timer + 12'd1;
          if (timer == ACQUIRE_WAIT - 1) begin
            step         <= STEP_LOCK_DETECT;
            timer        <= 12'd1;
            div_start    <= div_seen;
            lock_windows <= '0;
          end
        end

        // Four windows within one count of 64
        STEP_LOCK_DETECT: begin
          timer <= timer + 12'd1;
          if (timer == LOCK_WINDOW) begin
            timer     <= 12'd1;
            div_start <= div_seen;
            if (div_elapsed >= LOCK_WINDOW - 1 && div_elapsed <= LOCK_WINDOW + 1) begin
              lock_windows <= lock_windows + 3'd1;
              if (lock_windows == LOCK_WINDOWS - 1) begin
                step          <= STEP_LOCKED;
                locked        <= 1'b1;
                slip          <= '0;
                high_run      <= '0;
                low_run       <= '0;

                // Restart the holdoff at every lock. The hold switch released the gate filter
                // only at acquire, well under one holdoff before.
                track_holdoff <= HOLDOFF_BITS'(TRACK_HOLDOFF);
              end
            end else begin
              lock_windows <= '0;
            end
          end
        end

        // Watch for slips and track the band
        STEP_LOCKED: begin
          slip <= slip + $signed({1'b0, div_step[2:0]}) - 4'sd1;

          high_run <= high_sync[1] ? (high_run == TRACK_QUALIFY ? high_run : high_run + 5'd1) : '0;
          low_run  <= low_sync[1]  ? (low_run  == TRACK_QUALIFY ? low_run  : low_run  + 5'd1) : '0;
          if (track_holdoff != 0) track_holdoff <= track_holdoff - 1'b1;

          if (track_enable && !band_override && track_holdoff == 0) begin
            if (high_run == TRACK_QUALIFY) begin
              high_run <= '0;
              if (band == 7'd127) track_limit <= 1'b1;
              else begin
                band          <= band + 7'd1;
                track_holdoff <= HOLDOFF_BITS'(TRACK_HOLDOFF);
              end
            end else if (low_run == TRACK_QUALIFY) begin
              low_run <= '0;
              if (band == 7'd0) track_limit <= 1'b1;
              else begin
                band          <= band - 7'd1;
                track_holdoff <= HOLDOFF_BITS'(TRACK_HOLDOFF);
              end
            end
          end
        end

        default: step <= STEP_IDLE;
      endcase
    end

endmodule
