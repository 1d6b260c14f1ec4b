// Controller and test sequence inside d_cosim

`timescale 1ps/1ps

module logic_cosim (
  input  logic [3:0]  pins_in,
  output logic [18:0] pins_out
);

  logic       ref_clk;
  logic       fb;
  logic       lead;
  logic       lag;
  logic       rst_n;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       en;
  logic       settle;
  logic       cal;
  logic       calb;
  logic [4:0] band;
  logic [2:0] ndiv;
  logic       icp2x;
  logic       vihalf;
  logic       rstb;
  logic       force_high = 1'b0;
  logic       force_low = 1'b0;
  logic       kick = 1'b0;
  logic       done = 1'b0;

  // d_cosim puts the first pin of each vector in its top bit
  assign {ref_clk, fb, lead, lag} = pins_in;
  assign pins_out = {en, settle, cal, calb, band, ndiv, icp2x, vihalf, rstb, force_high, force_low, kick, done};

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

  string        name;
  logic [127:0] plusarg;
  int           start_n;
  int    expect_band;

  // finish a calibration and check its flags
  task automatic calibrate(input string step, input logic expect_fail);
    int         cycles;
    logic [7:0] status;
    logic [7:0] kept;
    wait_status(CAL_BUSY, 1'b1, 10, cycles);
    wait_status(CAL_DONE, 1'b1, 1000, cycles);
    read_reg(STATUS, status);
    read_reg(BAND, kept);
    check({step, ".cal_done"}, status[CAL_DONE], $sformatf("after %0d cycles", cycles));
    check({step, ".cal_fail"}, status[CAL_FAIL] === expect_fail, $sformatf("cal_fail %b, band %0d", status[CAL_FAIL], kept));
    if (expect_band >= 0)
      check({step, ".band"}, kept == expect_band, $sformatf("band %0d, expected %0d", kept, expect_band));
  endtask

  // wait for lock within the timeout
  task automatic relock(input string step, input int limit);
    int         cycles;
    logic [7:0] status;
    wait_status(LOCKED, 1'b1, limit, cycles);
    read_reg(STATUS, status);
    check({step, ".locked"}, status[LOCKED] && !status[LOCK_TIMEOUT],
          $sformatf("locked after %0d cycles, status %02h", cycles, status));
  endtask

  // stop fb at a level and count the cycles to lol_sticky
  task automatic stop_fb(input string step, input logic level);
    int         cycles;
    logic [7:0] status;
    write_reg(STATUS, 8'h70);

    // stop fb inside its own level, so no edge is added or cut
    @(posedge ref_clk);
    if (level) begin
      #1000 force_high = 1'b1;
    end else begin
      #3000 force_low = 1'b1;
    end

    // the fb edge due at the next ref edge is the first missing one
    @(posedge ref_clk);
    cycles = 0;
    status = 8'h00;
    while (!status[LOL_STICKY] && cycles < 20) begin
      @(posedge ref_clk);
      #100;
      cycles = cycles + 1;
      reg_addr = STATUS;
      #1;
      status = reg_rdata;
    end
    check({step, ".lol_sticky"}, cycles <= 4, $sformatf("%0d cycles after the first missing edge", cycles));
    force_high = 1'b0;
    force_low = 1'b0;
    relock(step, 1500);
  endtask

  // follow one calibration to lock or cal_fail, then hold the lock
  task automatic sweep_lock(input int n);
    int         cycles;
    int         held;
    logic [7:0] status;
    logic [7:0] kept;
    wait_status(CAL_BUSY, 1'b1, 10, cycles);

    // a lock timeout recalibrates once before cal_fail, so wait out both tries
    cycles = 0;
    read_reg(STATUS, status);
    while (!status[LOCKED] && !status[CAL_FAIL] && cycles < 2000) begin
      read_reg(STATUS, status);
      cycles = cycles + 1;
    end
    held = 0;
    while (status[LOCKED] && held < 250) begin
      read_reg(STATUS, status);
      held = held + 1;
    end
    read_reg(BAND, kept);
    $display("lock_sweep n %0d band %0d locked %0d cal_fail %0d lock_cycles %0d held %0d",
             n, kept, status[LOCKED], status[CAL_FAIL], cycles, held);
    check($sformatf("n%0d.locked", n), status[LOCKED] && !status[CAL_FAIL] && held == 250,
          $sformatf("band %0d, status %02h, held %0d cycles", kept, status, held));
  endtask

  // write N unless it is the reset value
  task automatic set_start_n();
    if (start_n != 16) begin
      repeat (2) @(posedge ref_clk);
      write_reg(CTRL, 8'((start_n - 12) / 2));
    end
  endtask

  initial begin
    int         cycles;
    logic [7:0] status;
    logic [7:0] value;
    int         retune [4] = '{12, 14, 18, 20};

    // assert reset with an edge, so the flip-flops see it
    rst_n = 1'b0;
    // Icarus reads a plusarg into a vector, and a case on a string fails
    if (!$value$plusargs("case_%s", plusarg))
      plusarg = "none";
    name = string'(plusarg);
    if (!$value$plusargs("n%d", start_n))
      start_n = 16;
    if (!$value$plusargs("band%d", expect_band))
      expect_band = -1;
    $display("case %s at N = %0d", name, start_n);
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;

    if (name == "main") begin
        calibrate("power_up", 1'b0);
        relock("power_up", 500);

        for (int code = 5; code < 8; code++) begin
          write_reg(CTRL, code);
          read_reg(STATUS, status);
          read_reg(CTRL, value);
          check($sformatf("bad_write_%0d", code), status[BAD_WRITE] && !status[CAL_BUSY] && value == 8'h02 && ndiv == 3'd2,
                $sformatf("status %02h ctrl %02h", status, value));
          write_reg(STATUS, 8'h40);
        end

        write_reg(CTRL, 8'h00);
        calibrate("retune_12", 1'b0);
        relock("retune_12", 500);
        write_reg(CTRL, 8'h04);
        calibrate("retune_20", 1'b0);
        relock("retune_20", 500);

        // push the control voltage off and let the loop find its way back
        write_reg(STATUS, 8'h70);
        @(posedge ref_clk);
        kick = 1'b1;
        repeat (5) @(posedge ref_clk);
        kick = 1'b0;
        wait_status(LOL_STICKY, 1'b1, 100, cycles);
        check("disturb.lol_sticky", cycles < 100, $sformatf("lol_sticky after %0d cycles", cycles));
        relock("disturb", 1500);

        stop_fb("fb_high", 1'b1);
        stop_fb("fb_low", 1'b0);

        // lock on a neighbour band by override
        read_reg(BAND, value);
        write_reg(BAND_OVR, value - 8'd1);
        write_reg(CTRL, 8'h1C);
        repeat (2) @(posedge ref_clk);
        check("override.band", band == value - 8'd1, $sformatf("band pins %0d, override %0d", band, value - 8'd1));
        write_reg(STATUS, 8'h70);
        relock("override", 1500);
    end else if (name == "unreachable") begin
        set_start_n();
        calibrate("unreachable", 1'b1);
    end else if (name == "end_band") begin
        set_start_n();
        calibrate("end_band", 1'b0);
        relock("end_band", 500);
    end else if (name == "no_lock") begin
        set_start_n();
        calibrate("no_lock", 1'b0);
        wait_status(LOCK_TIMEOUT, 1'b1, 600, cycles);
        check("no_lock.timeout", cycles > 480 && cycles < 520, $sformatf("lock_timeout %0d cycles after cal_done", cycles));
        calibrate("no_lock_again", 1'b0);
        wait_status(CAL_FAIL, 1'b1, 600, cycles);
        check("no_lock.cal_fail", cycles > 480 && cycles < 520, $sformatf("cal_fail %0d cycles after cal_done", cycles));
        wait_status(CAL_BUSY, 1'b1, 200, cycles);
        check("no_lock.gave_up", cycles >= 200, "no third calibration");
    end else if (name == "vihalf") begin
        repeat (2) @(posedge ref_clk);
        write_reg(CTRL, 8'h40 | 8'h08 | 8'((start_n - 12) / 2));
        calibrate("vihalf", 1'b0);
        relock("vihalf", 500);
    end else if (name == "lock_sweep") begin
        sweep_lock(16);
        foreach (retune[index]) begin
          write_reg(CTRL, 8'((retune[index] - 12) / 2));
          sweep_lock(retune[index]);
        end
    end else if (name == "sweep") begin
        set_start_n();
        calibrate("sweep", 1'b0);
    end else
      check("case", 1'b0, {"unknown case ", name});

    finish_report(name);
    @(posedge ref_clk);
    done = 1'b1;
  end

endmodule
