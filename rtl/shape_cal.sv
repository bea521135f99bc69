// Shaping-code search against the RC replica, from reset release or a restart, in parallel with the bias wait.
// Codes 3, 2, 1 and 0 are tried in turn. After each code change we wait 8 cycles at the ports, count rc_high
// over the next 16 cycles, and keep the first code with fewer than 8 highs. Code 0 is kept when every code
// reads slow, and the code then holds until the next restart.
`default_nettype none

module shape_cal (
  input  wire logic       clk,
  input  wire logic       rst_n,
  input  wire logic       restart,
  input  wire logic       rc_high,         // registered at the top
  output logic      [1:0] shape,
  output logic            done
);

  // 8 cycles at the ports, plus shape's output flop and rc_high's input flop
  localparam int WAIT_CYCLES  = 10;
  localparam int COUNT_CYCLES = 16;

  typedef enum logic [1:0] {WAIT, COUNT, DECIDE, HOLD} state_t;

  state_t     state;
  logic [3:0] cycles;
  logic [4:0] highs;
  logic       fast;

  // fewer than 8 of 16
  assign fast = highs[4:3] == 2'b00;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= WAIT;
      cycles <= '0;
      highs  <= '0;
      shape  <= 2'd3;
      done   <= 1'b0;
    end else if (restart) begin
      state  <= WAIT;
      cycles <= '0;
      highs  <= '0;
      shape  <= 2'd3;
      done   <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          cycles <= cycles + 4'd1;
          if (cycles == 4'(WAIT_CYCLES - 1)) begin
            state  <= COUNT;
            cycles <= '0;
            highs  <= '0;
          end
        end

        COUNT: begin
          highs  <= highs + 5'(rc_high);
          cycles <= cycles + 4'd1;
          if (cycles == 4'(COUNT_CYCLES - 1))
            state <= DECIDE;
        end

        DECIDE: begin
          cycles <= '0;
          if (fast || shape == 2'd0) begin
            state <= HOLD;
            done  <= 1'b1;
          end else begin
            state <= WAIT;
            shape <= shape - 2'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

`default_nettype wire
