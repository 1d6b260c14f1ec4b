// Register block

module ctrl_regs (
  input  logic       clk,
  input  logic       rst_n,

  // register port
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,

  // events and state of the controller
  input  logic       locked,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       cal_busy,
  input  logic       lost,
  input  logic       timeout,
  input  logic [4:0] band,

  // settings
  output logic [2:0] ndiv,
  output logic       band_ovr_en,
  output logic       icp2x,
  output logic       vihalf,
  output logic [4:0] band_ovr,
  output logic       restart
);

  localparam logic [1:0] ADDR_CTRL     = 2'd0;
  localparam logic [1:0] ADDR_BAND_OVR = 2'd1;
  localparam logic [1:0] ADDR_STATUS   = 2'd2;
  localparam logic [1:0] ADDR_BAND     = 2'd3;
  localparam logic [2:0] NDIV_MAX      = 3'd4;

  logic lol_sticky;
  logic lock_timeout;
  logic bad_write;
  logic ctrl_write;
  logic ctrl_refused;

  assign ctrl_write   = reg_write && (reg_addr == ADDR_CTRL);
  assign ctrl_refused = ctrl_write && (reg_wdata[2:0] > NDIV_MAX);

  // A write restarts calibration when it changes N or sets recal. recal
  // itself is not stored and reads as 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      restart <= 1'b0;
    else
      restart <= ctrl_write && !ctrl_refused && (reg_wdata[3] || reg_wdata[2:0] != ndiv);

  // write the settings
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ndiv        <= 3'd2;
      band_ovr_en <= 1'b0;
      icp2x       <= 1'b0;
      vihalf      <= 1'b0;
      band_ovr    <= 5'd0;
    end else if (reg_write) begin
      if (ctrl_write && !ctrl_refused) begin
        ndiv        <= reg_wdata[2:0];
        band_ovr_en <= reg_wdata[4];
        icp2x       <= reg_wdata[5];
        vihalf      <= reg_wdata[6];
      end
      if (reg_addr == ADDR_BAND_OVR)
        band_ovr <= reg_wdata[4:0];
    end

  // Set the sticky flags on their events and clear them by writing 1 to
  // their status bits. An event in the cycle of the clearing write wins.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lol_sticky   <= 1'b0;
      lock_timeout <= 1'b0;
      bad_write    <= 1'b0;
    end else begin
      if (lost)
        lol_sticky <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[4])
        lol_sticky <= 1'b0;

      if (timeout)
        lock_timeout <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[5])
        lock_timeout <= 1'b0;

      if (ctrl_refused)
        bad_write <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[6])
        bad_write <= 1'b0;
    end

  // read back
  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {1'b0, vihalf, icp2x, band_ovr_en, 1'b0, ndiv};
      ADDR_BAND_OVR: reg_rdata = {3'b0, band_ovr};
      ADDR_STATUS:   reg_rdata = {1'b0, bad_write, lock_timeout, lol_sticky, cal_busy, cal_fail, cal_done, locked};
      default:       reg_rdata = {3'b0, band};
    endcase

endmodule
