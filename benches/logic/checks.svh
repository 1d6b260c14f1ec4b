// Register access and checks shared by the logic testbenches

integer checks = 0;
integer failures = 0;

localparam logic [1:0] CTRL     = 2'd0;
localparam logic [1:0] BAND_OVR = 2'd1;
localparam logic [1:0] STATUS   = 2'd2;
localparam logic [1:0] BAND     = 2'd3;

localparam int LOCKED       = 0;
localparam int CAL_DONE     = 1;
localparam int CAL_FAIL     = 2;
localparam int CAL_BUSY     = 3;
localparam int LOL_STICKY   = 4;
localparam int LOCK_TIMEOUT = 5;
localparam int BAD_WRITE    = 6;

// report one check
task automatic check(input string name, input logic pass, input string detail);
  checks = checks + 1;
  if (pass === 1'b1)
    $display("check %s pass (%s)", name, detail);
  else begin
    failures = failures + 1;
    $display("check %s FAIL (%s)", name, detail);
  end
endtask

// write a register between rising edges
task automatic write_reg(input logic [1:0] addr, input logic [7:0] data);
  @(negedge ref_clk);
  reg_addr  = addr;
  reg_wdata = data;
  reg_write = 1'b1;
  @(negedge ref_clk);
  reg_write = 1'b0;
endtask

// read a register between rising edges
task automatic read_reg(input logic [1:0] addr, output logic [7:0] data);
  @(negedge ref_clk);
  reg_addr = addr;
  #1;
  data = reg_rdata;
endtask

// wait for a status bit, counting reference cycles
task automatic wait_status(input int bit_index, input logic value, input int limit, output int cycles);
  logic [7:0] status;
  cycles = 0;
  read_reg(STATUS, status);
  while (status[bit_index] !== value && cycles < limit) begin
    read_reg(STATUS, status);
    cycles = cycles + 1;
  end
endtask

// print the totals the bench script reads
task automatic finish_report(input string name);
  $display("%s checks = %0d", name, checks);
  $display("%s failed = %0d", name, failures);
  $display("%s done", name);
endtask
