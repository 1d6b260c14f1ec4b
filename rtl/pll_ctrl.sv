// PLL controller

module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,

  // register port, synchronous to ref_clk
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,

  // from the PLL
  input  logic       fb,
  input  logic       lead,
  input  logic       lag,

  // to the PLL
  output logic       en,
  output logic       settle,
  output logic       cal,
  output logic       calb,
  output logic [4:0] band,
  output logic [2:0] ndiv,
  output logic       icp2x,
  output logic       vihalf,
  output logic       rstb
);

  localparam int WIDTH = 10;

  logic             ref_rst_n;
  logic             fb_rst_n;
  logic             run;
  logic             ref_active;
  logic             fb_active;
  logic             fb_active_ref;
  logic [WIDTH-1:0] ref_count;
  logic [WIDTH-1:0] fb_count;
  logic             band_ovr_en;
  logic [4:0]       band_ovr;
  logic             restart;
  logic             track;
  logic             locked;
  logic             lost;
  logic             cal_busy;
  logic             cal_done;
  logic             cal_fail;
  logic             timeout;

  // reset release in each clock domain
  reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync fb_reset (
    .clk        (fb),
    .rst_n      (rst_n),
    .rst_sync_n (fb_rst_n)
  );

  // equal race counters, one in each domain
  race_counter #(.WIDTH(WIDTH)) ref_race (
    .clk    (ref_clk),
    .rst_n  (ref_rst_n),
    .run    (run),
    .active (ref_active),
    .count  (ref_count)
  );

  race_counter #(.WIDTH(WIDTH)) fb_race (
    .clk    (fb),
    .rst_n  (fb_rst_n),
    .run    (run),
    .active (fb_active),
    .count  (fb_count)
  );

  // report the fb counter running back to the reference domain
  sync2 fb_active_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (fb_active),
    .q     (fb_active_ref)
  );

  ctrl_regs regs (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_write   (reg_write),
    .reg_rdata   (reg_rdata),
    .locked      (locked),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail),
    .cal_busy    (cal_busy),
    .lost        (lost),
    .timeout     (timeout),
    .band        (band),
    .ndiv        (ndiv),
    .band_ovr_en (band_ovr_en),
    .icp2x       (icp2x),
    .vihalf      (vihalf),
    .band_ovr    (band_ovr),
    .restart     (restart)
  );

  cal_fsm #(.WIDTH(WIDTH)) sequencer (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .restart     (restart),
    .band_ovr_en (band_ovr_en),
    .band_ovr    (band_ovr),
    .vihalf      (vihalf),
    .ref_count   (ref_count),
    .fb_count    (fb_count),
    .fb_active   (fb_active_ref),
    .run         (run),
    .locked      (locked),
    .track       (track),
    .en          (en),
    .settle      (settle),
    .cal         (cal),
    .calb        (calb),
    .rstb        (rstb),
    .band        (band),
    .cal_busy    (cal_busy),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail),
    .timeout     (timeout)
  );

  lock_monitor lock (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .fb       (fb),
    .fb_rst_n (fb_rst_n),
    .enable   (track),
    .lead     (lead),
    .lag      (lag),
    .locked   (locked),
    .lost     (lost)
  );

endmodule
