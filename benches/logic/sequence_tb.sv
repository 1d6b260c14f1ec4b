// Controller sequences on a behavioural loop

`timescale 1ps/1ps

module sequence_tb;

  localparam real REF_PERIOD = 4000.0;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       fb;
  logic       lead;
  logic       lag;
  logic       en;
  logic       settle;
  logic       cal;
  logic       calb;
  logic [4:0] band;
  logic [2:0] ndiv;
  logic       icp2x;
  logic       vihalf;
  logic       rstb;

  pll_ctrl dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .fb        (fb),
    .lead      (lead),
    .lag       (lag),
    .en        (en),
    .settle    (settle),
    .cal       (cal),
    .calb      (calb),
    .band      (band),
    .ndiv      (ndiv),
    .icp2x     (icp2x),
    .vihalf    (vihalf),
    .rstb      (rstb)
  );

  `include "checks.svh"

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // Behavioural loop: fb runs free at its band's frequency while cal is
  // high, and follows ref 20 ps late once the loop is closed and lockable.
  real  fvco_ghz [0:31];
  logic lockable = 1'b1;
  logic force_high = 1'b0;
  logic force_low = 1'b0;
  logic fb_free = 1'b0;
  logic fb_locked;
  event retune;

  function automatic real fb_period();
    real fb_ghz;
    fb_ghz = fvco_ghz[band] / (2 * ndiv + 12);
    if (en !== 1'b1 || fb_ghz <= 0.0)
      return 0.0;
    return 1000.0 / fb_ghz;
  endfunction

  initial forever begin
    if (rstb !== 1'b1 || fb_period() == 0.0) begin
      fb_free = 1'b0;
      @(rstb or band or ndiv or en or retune);
    end else begin
      #(fb_period() / 2) fb_free = 1'b1;
      #(fb_period() / 2) fb_free = 1'b0;
    end
  end

  assign #20 fb_locked = ref_clk;
  assign fb   = force_high ? 1'b1 : force_low ? 1'b0 : (!cal && lockable) ? fb_locked : fb_free;
  assign lead = (!cal && !lockable) || force_low;
  assign lag  = 1'b0;

  // set the bands as f0 ((8 + band) / 8)^0.8
  task automatic set_bands(input real f0_ghz);
    for (int b = 0; b < 32; b++)
      fvco_ghz[b] = f0_ghz * (((8.0 + b) / 8.0) ** 0.8);
    -> retune;
  endtask

  // set the bands as a straight line of fb to ref ratios at N = 16
  task automatic set_ratios(input real first, input real step);
    for (int b = 0; b < 32; b++)
      fvco_ghz[b] = 4.0 * (first + step * b);
    -> retune;
  endtask

  // band whose frequency lies closest to N x 250 MHz
  function automatic int closest_band(input int n);
    real best_error;
    real error;
    int  best;
    best = 0;
    best_error = 1.0e9;
    for (int b = 0; b < 32; b++) begin
      error = fvco_ghz[b] - 0.25 * n;
      if (error < 0.0)
        error = -error;
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  // run a calibration to its end and check the band it keeps
  task automatic calibrate(input string name, input int n, input logic expect_fail);
    int         cycles;
    logic [7:0] status;
    logic [7:0] kept;
    wait_status(CAL_BUSY, 1'b1, 10, cycles);
    wait_status(CAL_DONE, 1'b1, 2000, cycles);
    read_reg(STATUS, status);
    read_reg(BAND, kept);
    check({name, ".cal_done"}, status[CAL_DONE], $sformatf("after %0d cycles", cycles));
    check({name, ".cal_fail"}, status[CAL_FAIL] === expect_fail, $sformatf("cal_fail %b", status[CAL_FAIL]));
    if (!expect_fail)
      check({name, ".band"}, kept == closest_band(n), $sformatf("band %0d, closest %0d", kept, closest_band(n)));
  endtask

  // lose fb at a level and count the cycles to lol_sticky
  task automatic stop_fb(input string name, input logic level);
    int         cycles;
    logic [7:0] status;
    write_reg(STATUS, 8'h70);
    @(posedge ref_clk);
    #1000;
    if (level) force_high = 1'b1; else force_low = 1'b1;
    // the next fb edge is the first that is missing
    @(posedge ref_clk);
    cycles = 0;
    status = 8'h00;
    while (!status[LOL_STICKY] && cycles < 20) begin
      @(posedge ref_clk);
      #1;
      cycles = cycles + 1;
      reg_addr = STATUS;
      #1;
      status = reg_rdata;
    end
    check({name, ".lol_sticky"}, cycles <= 4, $sformatf("%0d cycles after the first missing edge", cycles));
    force_high = 1'b0;
    force_low = 1'b0;
    wait_status(LOCKED, 1'b1, 1000, cycles);
    check({name, ".relock"}, cycles < 1000, $sformatf("locked again after %0d cycles", cycles));
  endtask

  initial begin
    int         cycles;
    logic [7:0] value;
    logic [7:0] status;

    // assert reset with an edge, so the flip-flops see it
    rst_n = 1'b0;
    set_bands(2.5);

    // reset values
    #(10 * REF_PERIOD);
    read_reg(CTRL, value);
    check("reset.ctrl", value == 8'h02, $sformatf("ctrl %02h", value));
    read_reg(BAND_OVR, value);
    check("reset.band_ovr", value == 8'h00, $sformatf("band_ovr %02h", value));
    read_reg(STATUS, value);
    check("reset.status", value == 8'h00, $sformatf("status %02h", value));
    read_reg(BAND, value);
    check("reset.band", value == 8'h00, $sformatf("band %02h", value));
    check("reset.pins", {en, cal, calb, rstb, ndiv} == {4'b0100, 3'd2}, $sformatf("en cal calb rstb ndiv %b %b %b %b %0d", en, cal, calb, rstb, ndiv));

    // power-up at N = 16
    rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);
    #1;
    check("power_up.settle", settle && en && cal && !calb, $sformatf("settle %b en %b cal %b", settle, en, cal));
    calibrate("power_up", 16, 1'b0);
    wait_status(LOCKED, 1'b1, 100, cycles);
    check("power_up.locked", cycles >= 26 && cycles <= 40, $sformatf("locked %0d cycles after cal_done", cycles));
    check("power_up.pins", !cal && calb && rstb && !settle, $sformatf("cal %b calb %b rstb %b settle %b", cal, calb, rstb, settle));

    // refuse ndiv codes 5 to 7
    for (int code = 5; code < 8; code++) begin
      write_reg(CTRL, code);
      read_reg(STATUS, status);
      read_reg(CTRL, value);
      check($sformatf("bad_write_%0d.refused", code), status[BAD_WRITE] && value == 8'h02 && ndiv == 3'd2,
            $sformatf("status %02h ctrl %02h", status, value));
      check($sformatf("bad_write_%0d.no_restart", code), !status[CAL_BUSY] && status[LOCKED], $sformatf("status %02h", status));
      write_reg(STATUS, 8'h40);
      read_reg(STATUS, status);
      check($sformatf("bad_write_%0d.cleared", code), !status[BAD_WRITE], $sformatf("status %02h", status));
    end

    // a write that keeps N does not restart
    write_reg(CTRL, 8'h22);
    repeat (3) @(posedge ref_clk);
    read_reg(STATUS, status);
    check("icp2x.no_restart", !status[CAL_BUSY] && icp2x, $sformatf("status %02h icp2x %b", status, icp2x));
    write_reg(CTRL, 8'h02);

    // retune to N = 12 and N = 20
    write_reg(CTRL, 8'h00);
    calibrate("retune_12", 12, 1'b0);
    write_reg(CTRL, 8'h04);
    calibrate("retune_20", 20, 1'b0);
    write_reg(CTRL, 8'h0A);
    read_reg(CTRL, value);
    check("recal.reads_zero", value == 8'h02, $sformatf("ctrl %02h", value));
    calibrate("recal_16", 16, 1'b0);
    wait_status(LOCKED, 1'b1, 100, cycles);

    // band override
    write_reg(BAND_OVR, 8'd9);
    write_reg(CTRL, 8'h12);
    read_reg(BAND, value);
    check("override.band", band == 5'd9 && value == 8'd9, $sformatf("band pins %0d, band register %0d", band, value));
    write_reg(CTRL, 8'h1A);
    wait_status(CAL_DONE, 1'b1, 100, cycles);
    check("override.no_search", cycles < 40 && band == 5'd9, $sformatf("cal_done after %0d cycles, band %0d", cycles, band));
    write_reg(CTRL, 8'h0A);
    calibrate("override_off", 16, 1'b0);
    wait_status(LOCKED, 1'b1, 100, cycles);

    // fb stopped high and low
    stop_fb("fb_high", 1'b1);
    stop_fb("fb_low", 1'b0);

    // judge cal_fail on the kept band only, 40 and 160 counts
    set_ratios(1.1, 0.05);
    write_reg(CTRL, 8'h0A);
    calibrate("kept_near", 16, 1'b0);
    set_ratios(1.2, 0.05);
    write_reg(CTRL, 8'h0A);
    calibrate("kept_far", 16, 1'b1);
    set_ratios(1.05, 0.05);
    write_reg(CTRL, 8'h4A);
    calibrate("fine_near", 16, 1'b0);
    set_ratios(1.09, 0.05);
    write_reg(CTRL, 8'h4A);
    calibrate("fine_far", 16, 1'b1);
    write_reg(CTRL, 8'h02);

    // a loop that cannot lock: one recalibration, then cal_fail
    set_bands(2.5);
    lockable = 1'b0;
    write_reg(CTRL, 8'h0A);
    calibrate("no_lock", 16, 1'b0);
    wait_status(LOCK_TIMEOUT, 1'b1, 600, cycles);
    check("no_lock.timeout", cycles >= 495 && cycles <= 505, $sformatf("lock_timeout %0d cycles after cal_done", cycles));
    wait_status(CAL_BUSY, 1'b1, 5, cycles);
    check("no_lock.recal", cycles < 5, "calibration restarted");
    calibrate("no_lock_again", 16, 1'b0);
    wait_status(CAL_FAIL, 1'b1, 600, cycles);
    check("no_lock.cal_fail", cycles >= 495 && cycles <= 505, $sformatf("cal_fail %0d cycles after cal_done", cycles));
    wait_status(CAL_BUSY, 1'b1, 1000, cycles);
    check("no_lock.gave_up", cycles >= 1000, "no third calibration");
    lockable = 1'b1;

    // a dead oscillator must not hang the calibration
    set_ratios(0.0, 0.0);
    write_reg(CTRL, 8'h0A);
    calibrate("dead", 16, 1'b1);

    finish_report("sequence");
    $finish;
  end

  // stop a hung run
  initial begin
    #(40000 * REF_PERIOD);
    check("sequence.time_limit", 1'b0, "the run did not finish in 40000 cycles");
    finish_report("sequence");
    $finish;
  end

endmodule
