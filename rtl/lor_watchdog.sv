module lor_watchdog (
  input  logic mon_clk,
  input  logic rst_n,
  input  logic ref_toggle,
  output logic lor
);

  // 13 quiet cycles after the two synchroniser flops and the change detector set lor on the
  // 16th mon_clk edge after the last toggle
  localparam int QUIET = 13;
  localparam int CLEAN = 16;
  localparam int GAP   = 8;

  logic mon_rst_n;
  reset_sync mon_reset (.clk(mon_clk), .rst_n, .sync_rst_n(mon_rst_n));

  // two synchroniser flops, then one more to see the change
  logic [2:0] toggle_sync;
  logic       change;
  assign change = toggle_sync[2] ^ toggle_sync[1];

  // quiet counts cycles since the last change, clean counts changes no more than GAP apart
  logic [4:0] quiet, clean;

  always_ff @(posedge mon_clk or negedge mon_rst_n) begin
    if (!mon_rst_n) begin
      toggle_sync <= '0;
      quiet       <= '0;
      clean       <= '0;
      lor         <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], ref_toggle};

      if (change) begin
        quiet <= '0;
        if (quiet < 5'(GAP)) clean <= (clean == 5'(CLEAN)) ? clean : clean + 5'd1;
        else                 clean <= '0;
      end else if (quiet != 5'(QUIET)) begin
        quiet <= quiet + 5'd1;
      end

      if (!change && quiet == 5'(QUIET - 1)) lor <= 1'b1;
      else if (change && clean == 5'(CLEAN - 1) && quiet < 5'(GAP)) lor <= 1'b0;
    end
  end

endmodule
