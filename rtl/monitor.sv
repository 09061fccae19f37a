module monitor (
  input  logic               ref_clk,
  input  logic               rst_n,

  input  logic [2:0]         mon_increment,
  input  logic               running,
  input  logic               spread_active,
  input  logic [1:0]         triangle_quarter,
  input  logic signed [23:0] phi,
  input  logic               phi_valid,

  output logic [14:0]        frequency_count,
  output logic               frequency_valid,
  output logic [3:0][19:0]   quarter_count,
  output logic               quarter_valid,
  output logic [23:0]        phi_mean,
  output logic [23:0]        phi_peak,
  output logic               phi_stats_valid
);

  localparam int FREQUENCY_CYCLES = 3200;
  localparam int TRIANGLES        = 256;
  localparam int PHI_SAMPLES      = 1024;

  logic ref_rst_n;
  reset_sync #(.FALLING(1'b1)) ref_reset (.clk(ref_clk), .rst_n, .sync_rst_n(ref_rst_n));

  // mean frequency
  logic [11:0] frequency_cycle;
  logic [14:0] frequency_sum;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      frequency_cycle <= '0;
      frequency_sum   <= '0;
      frequency_count <= '0;
      frequency_valid <= 1'b0;
    end else if (frequency_cycle == 12'(FREQUENCY_CYCLES - 1)) begin
      frequency_cycle <= '0;
      frequency_sum   <= '0;
      frequency_count <= frequency_sum + 15'(mon_increment);
      frequency_valid <= 1'b1;
    end else begin
      frequency_cycle <= frequency_cycle + 12'd1;
      frequency_sum   <= frequency_sum + 15'(mon_increment);
    end
  end

  // quarter counts, a window starts at the top of the triangle
  logic [1:0]        last_quarter;
  logic              last_active, collecting, triangle_end, triangle_start;
  logic [7:0]        triangles;
  logic [3:0][19:0]  quarter_sum;

  assign triangle_end   = last_active && last_quarter == 2'd3 && triangle_quarter == 2'd0;
  assign triangle_start = triangle_quarter == 2'd0 && (!last_active || last_quarter == 2'd3);

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      last_quarter  <= '0;
      last_active   <= 1'b0;
      collecting    <= 1'b0;
      triangles     <= '0;
      quarter_sum   <= '0;
      quarter_count <= '0;
      quarter_valid <= 1'b0;
    end else begin
      last_quarter <= triangle_quarter;
      last_active  <= spread_active;

      if (!spread_active) begin
        collecting  <= 1'b0;
        triangles   <= '0;
        quarter_sum <= '0;
      end else if (collecting && triangle_end && triangles == 8'(TRIANGLES - 1)) begin
        quarter_count    <= quarter_sum;
        quarter_valid    <= 1'b1;
        triangles        <= '0;
        quarter_sum      <= '0;
        quarter_sum[0]   <= 20'(mon_increment);
      end else if (collecting) begin
        if (triangle_end) triangles <= triangles + 8'd1;
        quarter_sum[triangle_quarter] <= quarter_sum[triangle_quarter] + 20'(mon_increment);
      end else if (triangle_start) begin
        collecting     <= 1'b1;
        triangles      <= '0;
        quarter_sum    <= '0;
        quarter_sum[0] <= 20'(mon_increment);
      end
    end
  end

  // mean and peak |phi| over valid samples
  logic [23:0] magnitude;
  logic [33:0] phi_sum, phi_sum_next;
  logic [23:0] peak, peak_next;
  logic [9:0]  samples;

  assign magnitude    = phi[23] ? 24'(-phi) : 24'(phi);
  assign phi_sum_next = phi_sum + 34'(magnitude);
  assign peak_next    = (magnitude > peak) ? magnitude : peak;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phi_sum         <= '0;
      peak            <= '0;
      samples         <= '0;
      phi_mean        <= '0;
      phi_peak        <= '0;
      phi_stats_valid <= 1'b0;
    end else if (!running) begin
      phi_sum <= '0;
      peak    <= '0;
      samples <= '0;
    end else if (phi_valid) begin
      if (samples == 10'(PHI_SAMPLES - 1)) begin
        phi_mean        <= 24'(phi_sum_next >> 10);
        phi_peak        <= peak_next;
        phi_stats_valid <= 1'b1;
        phi_sum         <= '0;
        peak            <= '0;
        samples         <= '0;
      end else begin
        phi_sum <= phi_sum_next;
        peak    <= peak_next;
        samples <= samples + 10'd1;
      end
    end
  end

endmodule
