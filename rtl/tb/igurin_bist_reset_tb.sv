`timescale 1ns / 10ps

module igurin_bist_reset_tb;

  localparam real PERIOD = 20.0;

  // the tester drives clk, rst_n and test_mode, and the system side and q are left unknown
  logic       clk = 1'b0;
  logic       rst_n;
  logic       test_mode = 1'b1;
  logic       sys_ce = 1'bx;
  logic       sys_we = 1'bx;
  logic [4:0] sys_a = 5'bx;
  logic [7:0] sys_d = 8'bx;
  logic [7:0] mem_q = 8'bx;

  logic       done, fail, mem_ce, mem_we;
  logic [4:0] mem_a;
  logic [7:0] mem_d;

  always #(PERIOD / 2) clk = !clk;

  igurin_bist bist (
    .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .done(done), .fail(fail),
    .sys_ce(sys_ce), .sys_we(sys_we), .sys_a(sys_a), .sys_d(sys_d),
    .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .mem_q(mem_q)
  );

  // outputs seen unknown at any check
  logic [5:0] unknown = '0;

  task automatic check(input string when);
    logic [5:0] now;
    now = {^done === 1'bx, ^fail === 1'bx, ^mem_ce === 1'bx, ^mem_we === 1'bx,
           ^mem_a === 1'bx, ^mem_d === 1'bx};
    if (now != 0) $display("%s: done=%b fail=%b mem_ce=%b mem_we=%b mem_a=%b mem_d=%b",
                           when, done, fail, mem_ce, mem_we, mem_a, mem_d);
    unknown = unknown | now;
  endtask

  // reset is asserted from unknown, so the asynchronous reset sees an edge at power-up
  initial begin
    #0.1 rst_n = 1'b0;
    #1 check("in reset");
    repeat (2) @(posedge clk);
    #1 check("in reset after clocks");
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 4; cycle++) begin
      @(negedge clk) #1 check($sformatf("falling edge %0d", cycle));
      @(posedge clk) #1 check($sformatf("rising edge %0d", cycle));
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
