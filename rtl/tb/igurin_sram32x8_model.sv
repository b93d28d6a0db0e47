`timescale 1ns / 10ps

module igurin_sram32x8_model #(
  parameter real ACCESS = 4.0,
  parameter real Q_HOLD = 0.1,
  parameter real SETUP = 1.0,
  parameter real HOLD = 0.3,
  parameter real WAKE = 20.0,
  // an ACT width plus the precharge time, the least idle time before SLEEP rises
  parameter real SLEEP_IDLE = 5.0,

  parameter bit STUCK = 1'b0,
  parameter int STUCK_WORD = 0,
  parameter int STUCK_BIT = 0,
  parameter bit STUCK_VALUE = 1'b0,

  // idempotent coupling fault, set by a rising write on the aggressor bit
  parameter bit COUPLING = 1'b0,
  parameter int AGGRESSOR_WORD = 0,
  parameter int VICTIM_WORD = 0,
  parameter int COUPLING_BIT = 0,
  parameter bit COUPLING_VALUE = 1'b1
) (
  input  logic       CLK,
  input  logic       CE,
  input  logic       WE,
  input  logic [4:0] A,
  input  logic [7:0] D,
  output logic [7:0] Q,
  input  logic       MARGIN,
  input  logic       SLEEP
);

  logic [7:0] memory [0:31];
  logic [7:0] word;
  int violations = 0;

  initial Q = 8'hxx;

  // input timing checks
  realtime last_change = -1.0e9;
  realtime last_edge = -1.0e9;
  realtime last_active_edge = -1.0e9;
  realtime wake = -1.0e9;

  always @(CE or WE or A or D) begin
    last_change = $realtime;
    if ($realtime - last_edge < HOLD) begin
      violations++;
      $display("%m: hold violation at %0t", $realtime);
    end
  end

  // retention mode: q is low from SLEEP rising until the first read after wake
  always @(SLEEP) if (SLEEP === 1'b1) begin
    if ($realtime - last_active_edge < SLEEP_IDLE) begin
      violations++;
      $display("%m: SLEEP rose %0t after an access at %0t", $realtime - last_active_edge, $realtime);
    end
    Q <= 8'h00;
  end

  always @(SLEEP) if (SLEEP === 1'b0 && $realtime > 0) wake = $realtime;

  always @(posedge CLK) begin
    last_edge = $realtime;
    if ($realtime - last_change < SETUP) begin
      violations++;
      $display("%m: setup violation at %0t", $realtime);
    end

    if (CE === 1'b1 && (SLEEP !== 1'b0 || $realtime - wake < WAKE)) begin
      violations++;
      $display("%m: access while asleep or within the wake time at %0t", $realtime);
    end else if (CE === 1'b1) begin
      last_active_edge = $realtime;
      if (WE === 1'b1) begin
        for (int bit_index = 0; bit_index < 8; bit_index++)
          if (COUPLING && A == AGGRESSOR_WORD && bit_index == COUPLING_BIT
              && memory[A][bit_index] === 1'b0 && D[bit_index] === 1'b1)
            memory[VICTIM_WORD][COUPLING_BIT] = COUPLING_VALUE;
        memory[A] = D;
        if (STUCK) memory[STUCK_WORD][STUCK_BIT] = STUCK_VALUE;
      end else if (WE === 1'b0) begin
        word = memory[A];
        if (STUCK && A == STUCK_WORD) word[STUCK_BIT] = STUCK_VALUE;
        // q is unknown between its hold and the access time, so a compare that samples early sees x
        Q <= #(Q_HOLD) 8'hxx;
        Q <= #(ACCESS) word;
      end else begin
        violations++;
        $display("%m: unknown WE at %0t", $realtime);
      end
    end else if (CE !== 1'b0) begin
      violations++;
      $display("%m: unknown CE at %0t", $realtime);
    end
  end

endmodule
