// Slicer offset calibration with pa_mute set.
// Both 6-bit trims start at code 0 (lowest threshold, mostly ones) and step up together. After each code
// change we wait for the trim DAC and the demux, count each slicer's ones over 64 decisions (slicer A on
// the even bits, slicer B on the odd bits), and a slicer's search stops at the first code that gives 32 ones
// or fewer. No crossing, because code 0 already gives 32 or fewer or code 63 still gives more, is a failure.
`default_nettype none

module offset_cal (
  input  wire logic       clk,
  input  wire logic       rst_n,
  input  wire logic       start,
  input  wire logic [7:0] data,
  output logic      [5:0] trim_a,
  output logic      [5:0] trim_b,
  output logic            done,
  output logic            fail_a,
  output logic            fail_b
);

  // trim DAC, slicer and demux latency with the registered trims and counts, then 16 cycles of
  // four decisions a slicer
  localparam int WAIT_CYCLES  = 10;
  localparam int COUNT_CYCLES = 16;
  localparam int HALF         = 32;

  typedef enum logic [1:0] {IDLE, WAIT, COUNT, DECIDE} state_t;

  state_t     state;
  logic [4:0] cycles;
  logic [6:0] ones_a, ones_b;
  logic       found_a, found_b;
  logic [2:0] even_ones, odd_ones;

  // each slicer's ones in a byte, a cycle before they are added
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      even_ones <= '0;
      odd_ones  <= '0;
    end else begin
      even_ones <= 3'(data[0]) + 3'(data[2]) + 3'(data[4]) + 3'(data[6]);
      odd_ones  <= 3'(data[1]) + 3'(data[3]) + 3'(data[5]) + 3'(data[7]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      cycles  <= '0;
      ones_a  <= '0;
      ones_b  <= '0;
      trim_a  <= 6'd32;
      trim_b  <= 6'd32;
      found_a <= 1'b0;
      found_b <= 1'b0;
      fail_a  <= 1'b0;
      fail_b  <= 1'b0;
      done    <= 1'b0;
    end else if (start) begin
      state   <= WAIT;
      cycles  <= '0;
      trim_a  <= '0;
      trim_b  <= '0;
      found_a <= 1'b0;
      found_b <= 1'b0;
      fail_a  <= 1'b0;
      fail_b  <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          cycles <= cycles + 5'd1;
          if (cycles == 5'(WAIT_CYCLES - 1)) begin
            state  <= COUNT;
            cycles <= '0;
            ones_a <= '0;
            ones_b <= '0;
          end
        end

        COUNT: begin
          ones_a <= ones_a + 7'(even_ones);
          ones_b <= ones_b + 7'(odd_ones);
          cycles <= cycles + 5'd1;
          if (cycles == 5'(COUNT_CYCLES - 1))
            state <= DECIDE;
        end

        DECIDE: begin
          // slicer A
          if (!found_a) begin
            if (ones_a <= 7'(HALF)) begin
              found_a <= 1'b1;
              fail_a  <= (trim_a == 6'd0);
            end else if (trim_a == 6'd63) begin
              found_a <= 1'b1;
              fail_a  <= 1'b1;
            end else begin
              trim_a <= trim_a + 6'd1;
            end
          end

          // slicer B
          if (!found_b) begin
            if (ones_b <= 7'(HALF)) begin
              found_b <= 1'b1;
              fail_b  <= (trim_b == 6'd0);
            end else if (trim_b == 6'd63) begin
              found_b <= 1'b1;
              fail_b  <= 1'b1;
            end else begin
              trim_b <= trim_b + 6'd1;
            end
          end

          cycles <= '0;
          state  <= WAIT;
          if ((found_a || ones_a <= 7'(HALF) || trim_a == 6'd63) &&
              (found_b || ones_b <= 7'(HALF) || trim_b == 6'd63)) begin
            state <= IDLE;
            done  <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

`default_nettype wire
