module regs (
  // apb
  input  logic              pclk,
  input  logic              presetn,
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  // reference domain, falling edge of ref_clk
  input  logic              ref_clk,
  input  logic              rst_n,
  output logic              restart,
  output logic              cal_stored,
  output logic              spread_enable,
  output logic [28:0]       n_target,
  output logic [3:0]        cal_band,
  output logic [9:0]        cal_code,
  output logic [23:0]       cal_gain,
  output logic              cal_gain_settled,
  output logic [23:0]       cal_kdco,
  output logic [15:0]       cal_c0,
  output logic [9:0]        lock_cycles,
  output logic [15:0]       bias_wait_cycles,

  // status levels from any domain
  input  logic              lock,
  input  logic              lol,
  input  logic              lor,
  input  logic              cal_fail,
  input  logic              running,

  // readings from the reference domain
  input  logic [3:0]        result_band,
  input  logic [9:0]        result_code,
  input  logic [23:0]       result_gain,
  input  logic [23:0]       result_kdco,
  input  logic [14:0]       frequency_count,
  input  logic              frequency_valid,
  input  logic [3:0][19:0]  quarter_count,
  input  logic              quarter_valid,
  input  logic [23:0]       phi_mean,
  input  logic [23:0]       phi_peak,
  input  logic              phi_stats_valid
);

  // register addresses
  localparam logic [7:0] CONTROL          = 8'h00;
  localparam logic [7:0] N_TARGET         = 8'h04;
  localparam logic [7:0] CAL_BAND_CODE    = 8'h08;
  localparam logic [7:0] CAL_GAIN         = 8'h0c;
  localparam logic [7:0] CAL_KDCO         = 8'h10;
  localparam logic [7:0] TDC_TARGET       = 8'h14;
  localparam logic [7:0] LOCK_CYCLES      = 8'h18;
  localparam logic [7:0] BIAS_WAIT_CYCLES = 8'h1c;
  localparam logic [7:0] STATUS           = 8'h20;
  localparam logic [7:0] RESULT_BAND_CODE = 8'h24;
  localparam logic [7:0] RESULT_GAIN      = 8'h28;
  localparam logic [7:0] RESULT_KDCO      = 8'h2c;
  localparam logic [7:0] FREQUENCY        = 8'h30;
  localparam logic [7:0] QUARTER_0        = 8'h34;
  localparam logic [7:0] QUARTER_1        = 8'h38;
  localparam logic [7:0] QUARTER_2        = 8'h3c;
  localparam logic [7:0] QUARTER_3        = 8'h40;
  localparam logic [7:0] PHI_MEAN         = 8'h44;
  localparam logic [7:0] PHI_PEAK         = 8'h48;

  // configuration word: cal_stored, spread_enable, n_target, band, code, gain, gain settled, kdco,
  // tdc target, lock_cycles, bias_wait_cycles. The host side holds the target in ps and the shadow
  // in output periods of its N (4 integer and 12 fraction bits).
  localparam int CONFIG_BITS = 1 + 1 + 29 + 4 + 10 + 24 + 1 + 24 + 16 + 10 + 16;
  localparam int TARGET_LSB  = 10 + 16;
  localparam logic [28:0] N_RESET         = 29'h1800_0000;
  localparam logic [15:0] TARGET_RESET_PS = 16'd1900;
  localparam logic [15:0] C0_RESET        = 16'((((64'(TARGET_RESET_PS) * 64'(N_RESET >> 8) * 64'd429497) >> 36) + 64'd1) >> 1);
  localparam logic [CONFIG_BITS-1:0] HOST_RESET = {
    1'b0, 1'b0, N_RESET, 4'd8, 10'd512, 24'h1c_0000, 1'b0, 24'd250000, TARGET_RESET_PS, 10'd64, 16'd100
  };
  localparam logic [CONFIG_BITS-1:0] SHADOW_RESET = {
    HOST_RESET[CONFIG_BITS-1:TARGET_LSB+16], C0_RESET, HOST_RESET[TARGET_LSB-1:0]
  };

  // reading word: calibration results, then the monitor
  localparam int READING_BITS = 4 + 10 + 24 + 24 + 15 + 1 + 80 + 1 + 24 + 24 + 1;

  logic pclk_rst_n, ref_rst_n;
  reset_sync #(.FALLING(1'b0)) pclk_reset (.clk(pclk), .rst_n(presetn), .sync_rst_n(pclk_rst_n));
  reset_sync #(.FALLING(1'b1)) ref_reset  (.clk(ref_clk), .rst_n, .sync_rst_n(ref_rst_n));

  // pclk domain
  logic [CONFIG_BITS-1:0]  staging, held;
  logic                    pending, config_req;
  logic [1:0]              config_ack_sync;
  logic                    busy, idle;
  logic [READING_BITS-1:0] reading;
  logic [1:0]              reading_req_sync;
  logic                    reading_ack;
  logic [4:0]              status_meta, status_sync;
  logic [31:0]             quarter_1_hold, quarter_2_hold, quarter_3_hold, phi_peak_hold;

  // reference domain
  logic [CONFIG_BITS-1:0]  shadow;
  logic [1:0]              config_req_sync;
  logic                    config_ack;
  logic [READING_BITS-1:0] snapshot;
  logic [1:0]              reading_ack_sync;
  logic                    reading_req;

  // host registers
  logic        staged_cal_stored, staged_spread_enable;
  logic [28:0] staged_n_target;
  logic [3:0]  staged_band;
  logic [9:0]  staged_code;
  logic [23:0] staged_gain, staged_kdco;
  logic        staged_gain_settled;
  logic [15:0] staged_target_ps;
  logic [9:0]  staged_lock_cycles;
  logic [15:0] staged_bias_wait_cycles;
  assign staging = {staged_cal_stored, staged_spread_enable, staged_n_target, staged_band, staged_code,
                    staged_gain, staged_gain_settled, staged_kdco, staged_target_ps, staged_lock_cycles, staged_bias_wait_cycles};

  // fields of the last reading
  logic [3:0]       read_band;
  logic [9:0]       read_code;
  logic [23:0]      read_gain, read_kdco;
  logic [14:0]      read_frequency;
  logic             read_frequency_valid;
  logic [3:0][19:0] read_quarter;
  logic             read_quarter_valid;
  logic [23:0]      read_phi_mean, read_phi_peak;
  logic             read_phi_valid;
  assign {read_band, read_code, read_gain, read_kdco, read_frequency, read_frequency_valid,
          read_quarter, read_quarter_valid, read_phi_mean, read_phi_peak, read_phi_valid} = reading;

  // apb decode
  logic access, write_access, read_access, mapped, writable;
  assign access       = psel && penable;
  assign write_access = access && pwrite && writable;
  assign read_access  = access && !pwrite && mapped;
  assign mapped       = paddr[1:0] == 2'd0 && paddr <= PHI_PEAK;
  assign writable     = paddr[1:0] == 2'd0 && paddr <= BIAS_WAIT_CYCLES;
  assign pready       = 1'b1;
  assign pslverr      = access && (!mapped || (pwrite && !writable));

  assign idle = !config_req && !config_ack_sync[1];
  assign busy = pending || !idle;

  // read words
  logic [31:0] control_word, status_word, quarter_word, phi_mean_word;
  assign control_word  = {23'd0, busy, 5'd0, staged_cal_stored, staged_spread_enable, 1'b0};
  assign status_word   = {23'd0, busy, 3'd0, status_sync};
  assign quarter_word  = {read_quarter_valid, 11'd0, read_quarter[0]};
  assign phi_mean_word = {read_phi_valid, 7'd0, read_phi_mean};

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        CONTROL:          prdata = control_word;
        N_TARGET:         prdata = {3'd0, staged_n_target};
        CAL_BAND_CODE:    prdata = {12'd0, staged_band, 6'd0, staged_code};
        CAL_GAIN:         prdata = {7'd0, staged_gain_settled, staged_gain};
        CAL_KDCO:         prdata = {8'd0, staged_kdco};
        TDC_TARGET:       prdata = {16'd0, staged_target_ps};
        LOCK_CYCLES:      prdata = {22'd0, staged_lock_cycles};
        BIAS_WAIT_CYCLES: prdata = {16'd0, staged_bias_wait_cycles};
        STATUS:           prdata = status_word;
        RESULT_BAND_CODE: prdata = {12'd0, read_band, 6'd0, read_code};
        RESULT_GAIN:      prdata = {8'd0, read_gain};
        RESULT_KDCO:      prdata = {8'd0, read_kdco};
        FREQUENCY:        prdata = {read_frequency_valid, 16'd0, read_frequency};
        QUARTER_0:        prdata = quarter_word;
        QUARTER_1:        prdata = quarter_1_hold;
        QUARTER_2:        prdata = quarter_2_hold;
        QUARTER_3:        prdata = quarter_3_hold;
        PHI_MEAN:         prdata = phi_mean_word;
        PHI_PEAK:         prdata = phi_peak_hold;
        default:          prdata = '0;
      endcase
    end
  end

  // tdc target in output periods of the staged N. It follows the host registers one edge later,
  // so an apply waits a cycle after a write to either.
  logic [15:0] target_periods;
  logic        target_stale, apply_start;

  target_conversion conversion (
    .clk(pclk), .rst_n(pclk_rst_n), .target_ps(staged_target_ps), .n_target(staged_n_target),
    .c0(target_periods)
  );

  assign apply_start = pending && idle && !target_stale;

  // host registers and the apply request
  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      {staged_cal_stored, staged_spread_enable, staged_n_target, staged_band, staged_code, staged_gain,
       staged_gain_settled, staged_kdco, staged_target_ps, staged_lock_cycles, staged_bias_wait_cycles} <= HOST_RESET;
      held         <= SHADOW_RESET;
      pending      <= 1'b0;
      config_req   <= 1'b0;
      target_stale <= 1'b0;
    end else begin
      target_stale <= write_access && (paddr == N_TARGET || paddr == TDC_TARGET);

      if (write_access) begin
        case (paddr)
          CONTROL:          {staged_cal_stored, staged_spread_enable} <= pwdata[2:1];
          N_TARGET:         staged_n_target <= pwdata[28:0];
          CAL_BAND_CODE:    {staged_band, staged_code} <= {pwdata[19:16], pwdata[9:0]};
          CAL_GAIN:         {staged_gain_settled, staged_gain} <= pwdata[24:0];
          CAL_KDCO:         staged_kdco <= pwdata[23:0];
          TDC_TARGET:       staged_target_ps <= pwdata[15:0];
          LOCK_CYCLES:      staged_lock_cycles <= pwdata[9:0];
          BIAS_WAIT_CYCLES: staged_bias_wait_cycles <= pwdata[15:0];
          default: ;
        endcase
      end

      // an apply while busy waits and takes the registers as they stand when it starts, with the
      // target converted to periods
      if (apply_start) begin
        held       <= {staging[CONFIG_BITS-1:TARGET_LSB+16], target_periods, staging[TARGET_LSB-1:0]};
        config_req <= 1'b1;
      end else if (config_req && config_ack_sync[1]) begin
        config_req <= 1'b0;
      end

      if (write_access && paddr == CONTROL && pwdata[0]) pending <= 1'b1;
      else if (apply_start)                               pending <= 1'b0;
    end
  end

  // synchronisers into pclk
  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      config_ack_sync  <= '0;
      reading_req_sync <= '0;
      status_meta      <= 5'b00010;
      status_sync      <= 5'b00010;
    end else begin
      config_ack_sync  <= {config_ack_sync[0], config_ack};
      reading_req_sync <= {reading_req_sync[0], reading_req};
      status_meta      <= {running, cal_fail, lor, lol, lock};
      status_sync      <= status_meta;
    end
  end

  // readings arrive whole, and a read of the first of a group keeps the rest of it
  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      reading        <= '0;
      reading_ack    <= 1'b0;
      quarter_1_hold <= '0;
      quarter_2_hold <= '0;
      quarter_3_hold <= '0;
      phi_peak_hold  <= '0;
    end else begin
      if (reading_req_sync[1] && !reading_ack) begin
        reading     <= snapshot;
        reading_ack <= 1'b1;
      end else if (!reading_req_sync[1]) begin
        reading_ack <= 1'b0;
      end

      if (read_access && paddr == QUARTER_0) begin
        quarter_1_hold <= {read_quarter_valid, 11'd0, read_quarter[1]};
        quarter_2_hold <= {read_quarter_valid, 11'd0, read_quarter[2]};
        quarter_3_hold <= {read_quarter_valid, 11'd0, read_quarter[3]};
      end
      if (read_access && paddr == PHI_MEAN) phi_peak_hold <= {read_phi_valid, 7'd0, read_phi_peak};
    end
  end

  assign {cal_stored, spread_enable, n_target, cal_band, cal_code, cal_gain, cal_gain_settled, cal_kdco, cal_c0,
          lock_cycles, bias_wait_cycles} = shadow;

  // held is stable from config_req until the acknowledge returns, so it is copied without a
  // synchroniser of its own
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      config_req_sync <= '0;
      config_ack      <= 1'b0;
      shadow          <= SHADOW_RESET;
      restart         <= 1'b0;
    end else begin
      config_req_sync <= {config_req_sync[0], config_req};
      restart         <= 1'b0;
      if (config_req_sync[1] && !config_ack) begin
        shadow     <= held;
        restart    <= 1'b1;
        config_ack <= 1'b1;
      end else if (!config_req_sync[1]) begin
        config_ack <= 1'b0;
      end
    end
  end

  // a new snapshot each time the previous one has been taken
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      reading_ack_sync <= '0;
      reading_req      <= 1'b0;
      snapshot         <= '0;
    end else begin
      reading_ack_sync <= {reading_ack_sync[0], reading_ack};
      if (!reading_req && !reading_ack_sync[1]) begin
        snapshot    <= {result_band, result_code, result_gain, result_kdco, frequency_count,
                        frequency_valid, quarter_count, quarter_valid, phi_mean, phi_peak,
                        phi_stats_valid};
        reading_req <= 1'b1;
      end else if (reading_req && reading_ack_sync[1]) begin
        reading_req <= 1'b0;
      end
    end
  end

endmodule
