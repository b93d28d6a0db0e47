`timescale 1ns / 10ps

module igurin_bist_tb;

  localparam real PERIOD = 20.0;
  localparam int CASES = 3;

  // 320 march operations and the two-cycle drain, with room to spare
  localparam int TIMEOUT_CYCLES = 400;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_mode = 1'b0;

  always #(PERIOD / 2) clk = !clk;

  // one self-test and one macro model per case
  string      names [CASES] = '{"clean", "stuck_at", "coupling"};
  logic       expect_fail [CASES] = '{1'b0, 1'b1, 1'b1};
  logic       done [CASES];
  logic       fail [CASES];
  int         violations [CASES];

  logic       mem_ce [CASES];
  logic       mem_we [CASES];
  logic [4:0] mem_a [CASES];
  logic [7:0] mem_d [CASES];
  logic [7:0] mem_q [CASES];

  for (genvar index = 0; index < CASES; index++) begin : bench_case
    igurin_bist bist (
      .clk(clk), .rst_n(rst_n), .test_mode(test_mode),
      .done(done[index]), .fail(fail[index]),
      .sys_ce(1'b0), .sys_we(1'b0), .sys_a(5'd0), .sys_d(8'h00),
      .mem_ce(mem_ce[index]), .mem_we(mem_we[index]), .mem_a(mem_a[index]),
      .mem_d(mem_d[index]), .mem_q(mem_q[index])
    );

    // word 13 bit 5 stuck at 0, and a rising write on word 21 bit 2 setting word 6 bit 2
    igurin_sram32x8_model #(
      .STUCK(index == 1), .STUCK_WORD(13), .STUCK_BIT(5), .STUCK_VALUE(1'b0),
      .COUPLING(index == 2), .AGGRESSOR_WORD(21), .VICTIM_WORD(6), .COUPLING_BIT(2),
      .COUPLING_VALUE(1'b1)
    ) macro (
      .CLK(clk), .CE(mem_ce[index]), .WE(mem_we[index]), .A(mem_a[index]),
      .D(mem_d[index]), .Q(mem_q[index]), .MARGIN(1'b0), .SLEEP(1'b0)
    );

    assign violations[index] = macro.violations;
  end

  // run
  int cycles;
  int failures;
  logic all_done;

  always_comb begin
    all_done = 1'b1;
    for (int index = 0; index < CASES; index++)
      all_done = all_done && done[index] === 1'b1;
  end

  initial begin
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 test_mode = 1'b1;

    cycles = 0;
    while (!all_done && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    repeat (2) @(posedge clk);

    failures = 0;
    for (int index = 0; index < CASES; index++) begin
      string outcome;
      if (done[index] !== 1'b1)
        outcome = "timeout";
      else if (fail[index] !== expect_fail[index])
        outcome = $sformatf("fail=%b, expected %b", fail[index], expect_fail[index]);
      else if (violations[index] != 0)
        outcome = $sformatf("%0d macro timing violations", violations[index]);
      else
        outcome = "ok";
      if (outcome != "ok") failures++;
      $display("case %s: done=%b fail=%b cycles=%0d %s", names[index], done[index],
               fail[index], cycles, outcome);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
