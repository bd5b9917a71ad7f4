// PLL calibration and lock monitor

module pll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tap,
  input  logic        vlo,
  input  logic        vhi,
  input  logic        standby,

  input  logic [1:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic        en_bias,
  output logic        en_vco,
  output logic        hold,
  output logic [3:0]  band,
  output logic        div_rstb,
  output logic        pfd_rstb,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  logic       rst_sync_n;
  logic [9:0] gray, gray_sync;
  logic       vlo_sync, vhi_sync;
  logic       we_sync, standby_sync;
  logic       window_done, window_restart;
  logic [9:0] window_count, last_count;
  logic       standby_bit, restart, override_en;
  logic [3:0] override_band;
  logic       lol_event;
  logic [3:0] state;

  reset_sync u_reset_sync (
    .clk      (clk),
    .rst_n_in (rst_n),
    .rst_n    (rst_sync_n)
  );

  // count tap edges in their own domain
  tap_counter #(.WIDTH(10)) u_tap_counter (
    .tap   (tap),
    .rst_n (rst_n),
    .gray  (gray)
  );

  // bring the count and the comparators into clk
  sync2 #(.WIDTH(10)) u_gray_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (gray),
    .q     (gray_sync)
  );

  sync2 #(.WIDTH(1)) u_vlo_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (vlo),
    .q     (vlo_sync)
  );

  sync2 #(.WIDTH(1)) u_vhi_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (vhi),
    .q     (vhi_sync)
  );

  // bring the host's write strobe and standby pin into clk
  sync2 #(.WIDTH(1)) u_we_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (we),
    .q     (we_sync)
  );

  sync2 #(.WIDTH(1)) u_standby_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (standby),
    .q     (standby_sync)
  );

  tap_window #(.WIDTH(10)) u_window (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .gray_sync  (gray_sync),
    .restart    (window_restart),
    .done       (window_done),
    .count      (window_count),
    .last_count (last_count)
  );

  pll_seq u_seq (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .window_done    (window_done),
    .window_count   (window_count),
    .window_restart (window_restart),
    .railed         (vlo_sync | vhi_sync),
    .standby_req    (standby_sync | standby_bit),
    .restart        (restart),
    .override_en    (override_en),
    .override_band  (override_band),
    .en_bias        (en_bias),
    .en_vco         (en_vco),
    .hold           (hold),
    .band           (band),
    .div_rstb       (div_rstb),
    .pfd_rstb       (pfd_rstb),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .lol_event      (lol_event),
    .state          (state)
  );

  pll_regs u_regs (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .addr          (addr),
    .wdata         (wdata),
    .we_sync       (we_sync),
    .rdata         (rdata),
    .band          (band),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .lol_event     (lol_event),
    .state         (state),
    .last_count    (last_count),
    .standby_bit   (standby_bit),
    .restart       (restart),
    .override_en   (override_en),
    .override_band (override_band),
    .lol           (lol)
  );

endmodule
