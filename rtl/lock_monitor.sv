// Lock and loss-of-lock detector

module lock_monitor #(
  parameter int LOCK_CYCLES = 32,
  parameter int LOSS_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  input  logic enable,
  input  logic lead,
  input  logic lag,
  output logic locked,
  output logic lost
);

  logic       fb_toggle;
  logic       toggle_fall;
  logic       toggle_last;
  logic [5:0] good_run;
  logic [2:0] miss_run;
  logic [2:0] still_run;
  logic       miss;
  logic       still;
  logic       miss_limit;
  logic       still_limit;

  // toggle on every feedback edge
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n)
      fb_toggle <= 1'b0;
    else
      fb_toggle <= ~fb_toggle;

  // Sample the toggle on the falling edge of ref, half a cycle away from the
  // feedback edges in lock. The rising-edge logic reads it half a cycle later,
  // which is the settling time of this crossing.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      toggle_fall <= 1'b0;
    else
      toggle_fall <= fb_toggle;

  // lead and lag are retimed on the falling edge of ref, so they are read here as they are
  assign miss        = lead | lag;
  assign still       = (toggle_fall == toggle_last);
  assign miss_limit  = miss  && (miss_run  == LOSS_CYCLES - 1);
  assign still_limit = still && (still_run == LOSS_CYCLES - 1);
  assign lost        = locked && (miss_limit || still_limit);

  // count runs of good, missed and still cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      good_run    <= '0;
      miss_run    <= '0;
      still_run   <= '0;
      locked      <= 1'b0;
    end else begin
      toggle_last <= toggle_fall;
      if (!enable) begin
        good_run  <= '0;
        miss_run  <= '0;
        still_run <= '0;
        locked    <= 1'b0;
      end else begin
        if (miss) begin
          if (miss_run != LOSS_CYCLES)
            miss_run <= miss_run + 1'b1;
        end else
          miss_run <= '0;

        if (still) begin
          if (still_run != LOSS_CYCLES)
            still_run <= still_run + 1'b1;
        end else
          still_run <= '0;

        if (miss || still)
          good_run <= '0;
        else if (good_run != LOCK_CYCLES)
          good_run <= good_run + 1'b1;

        if (lost)
          locked <= 1'b0;
        else if (!miss && !still && good_run == LOCK_CYCLES - 1)
          locked <= 1'b1;
      end
    end

endmodule
