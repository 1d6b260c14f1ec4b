// Race counter

module race_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  output logic             active,
  output logic [WIDTH-1:0] count
);

  logic active_last;

  // bring run into this clock domain
  sync2 run_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (run),
    .q     (active)
  );

  // count the edges that see active high, restarting at each race
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active_last <= 1'b0;
      count       <= '0;
    end else begin
      active_last <= active;
      if (active) begin
        if (!active_last)
          count <= 1;
        else if (count != '1)
          count <= count + 1'b1;
      end
    end

endmodule
