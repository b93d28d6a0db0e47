module igurin_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  output logic       done,
  output logic       fail,

  input  logic       sys_ce,
  input  logic       sys_we,
  input  logic [4:0] sys_a,
  input  logic [7:0] sys_d,

  output logic       mem_ce,
  output logic       mem_we,
  output logic [4:0] mem_a,
  output logic [7:0] mem_d,
  input  logic [7:0] mem_q
);

  // march c-: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  typedef enum logic [1:0] {IDLE, MARCH, DRAIN, FINISHED} state_t;

  state_t     state;
  logic [2:0] element;
  logic [4:0] address;
  logic       second;

  function automatic logic descending(input logic [2:0] index);
    return index == 3'd3 || index == 3'd4;
  endfunction

  // element decode
  logic single, read_op, op_value, last_op, last_address, issuing;

  always_comb begin
    single = element == 3'd0 || element == LAST_ELEMENT;
    read_op = element == LAST_ELEMENT || (!single && !second);
    case (element)
      3'd1, 3'd3: op_value = second;
      3'd2, 3'd4: op_value = !second;
      default:    op_value = 1'b0;
    endcase
    last_op = single || second;
    last_address = descending(element) ? address == 5'd0 : address == 5'd31;
    issuing = state == MARCH;
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      element <= 3'd0;
      address <= 5'd0;
      second <= 1'b0;
    end else if (!test_mode) begin
      state <= IDLE;
      element <= 3'd0;
      address <= 5'd0;
      second <= 1'b0;
    end else begin
      case (state)
        IDLE: state <= MARCH;
        MARCH: begin
          second <= !last_op;
          if (last_op) begin
            if (!last_address)
              address <= descending(element) ? address - 5'd1 : address + 5'd1;
            else if (element == LAST_ELEMENT)
              state <= DRAIN;
            else begin
              element <= element + 3'd1;
              address <= descending(element + 3'd1) ? 5'd31 : 5'd0;
            end
          end
        end
        DRAIN: state <= FINISHED;
        default: state <= FINISHED;
      endcase
    end
  end

  // launch on the falling edge
  // the backgrounds are solid (8'h00 and 8'hff), so coupling between bits of one word is not covered
  logic       launch_ce, launch_we;
  logic [4:0] launch_a;
  logic [7:0] launch_d;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      launch_ce <= 1'b0;
      launch_we <= 1'b0;
      launch_a <= 5'd0;
      launch_d <= 8'h00;
    end else begin
      launch_ce <= issuing;
      launch_we <= issuing && !read_op;
      launch_a <= address;
      launch_d <= {8{op_value}};
    end
  end

  assign mem_ce = test_mode ? launch_ce : sys_ce;
  assign mem_we = test_mode ? launch_we : sys_we;
  assign mem_a  = test_mode ? launch_a  : sys_a;
  assign mem_d  = test_mode ? launch_d  : sys_d;

  // compare
  // q of a read is sampled on the rising edge after the one on which the macro latched it,
  // so the expectation is carried one cycle behind the launch.
  logic check, expected;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check <= 1'b0;
      expected <= 1'b0;
      fail <= 1'b0;
      done <= 1'b0;
    end else begin
      check <= issuing && read_op;
      expected <= op_value;
      fail <= fail || (check && mem_q != {8{expected}});
      done <= test_mode && (done || state == DRAIN);
    end
  end

endmodule
