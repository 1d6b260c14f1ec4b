// Unknown outputs after reset

`timescale 1ps/1ps

module reset_tb;

  localparam int SEED = 20240;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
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

  integer seed = SEED;
  logic [16:0] pins_unknown = '0;
  logic [7:0]  read_unknown [0:3];
  int          samples = 0;

  always #2000 ref_clk = ~ref_clk;

  // drive every input at random, fb at a random time inside each cycle
  task automatic shake();
    reg_addr  = $random(seed);
    reg_wdata = $random(seed);
    reg_write = $random(seed);
    lead      = $random(seed);
    lag       = $random(seed);
    #($unsigned($random(seed)) % 1900 + 50);
    fb = $random(seed);
  endtask

  // note every output bit that is not 0 or 1
  task automatic sample();
    logic [16:0] pins;
    pins = {en, settle, cal, calb, band, ndiv, icp2x, vihalf, rstb};
    for (int i = 0; i < 17; i++)
      if (pins[i] !== 1'b0 && pins[i] !== 1'b1)
        pins_unknown[i] = 1'b1;
    for (int i = 0; i < 8; i++)
      if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1)
        read_unknown[reg_addr][i] = 1'b1;
    samples++;
  endtask

  initial begin
    int unknown;
    for (int a = 0; a < 4; a++)
      read_unknown[a] = '0;
    fb = 1'b0;

    // random inputs before reset
    repeat (20) begin
      @(negedge ref_clk);
      shake();
    end

    // random inputs during reset
    $display("reset asserted at %0t", $time);
    rst_n = 1'b0;
    repeat (20) begin
      @(negedge ref_clk);
      shake();
      #10 sample();
    end

    // random inputs after the release, register writes included
    rst_n = 1'b1;
    $display("reset released at %0t", $time);
    repeat (400) begin
      @(negedge ref_clk);
      shake();
      #10 sample();
      @(posedge ref_clk);
      #10 sample();
    end

    unknown = $countones(pins_unknown);
    for (int a = 0; a < 4; a++)
      unknown += $countones(read_unknown[a]);
    $display("reset samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("reset done");
    $finish;
  end

endmodule
