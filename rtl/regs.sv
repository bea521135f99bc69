// Register bus: controls, loop settings, status and counters. The bus is registered on entry, so a
// write lands one cycle after it is presented and read data follows the address by two cycles.
`default_nettype none

module regs (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic        reg_write,
  input  wire logic [4:0]  reg_addr,
  input  wire logic [15:0] reg_wdata,
  output logic      [15:0] reg_rdata,

  // controls and settings
  output logic             restart,
  output logic             counter_clear,
  output logic             code_override_en,
  output logic             trim_override_en,
  output logic             shape_override_en,
  output logic             range_override_en,
  output logic      [7:0]  code_override,
  output logic             range_override,
  output logic      [5:0]  trim_a_override,
  output logic      [5:0]  trim_b_override,
  output logic      [1:0]  shape_override,
  output logic      [15:0] bias_wait,
  output logic      [7:0]  agc_start,
  output logic      [7:0]  coarse_period,
  output logic      [7:0]  fine_period,
  output logic      [7:0]  coarse_step,
  output logic      [7:0]  fine_step,
  output logic      [7:0]  blank_words,
  output logic      [3:0]  settle_updates,
  output logic      [3:0]  run_limit,
  output logic      [15:0] cal_limit,
  output logic      [15:0] agc_limit,
  output logic      [15:0] range_wait,
  output logic      [15:0] los_wait,
  output logic      [7:0]  range_margin,

  // status and counters
  input  wire logic [15:0] status,
  input  wire logic [15:0] service,
  input  wire logic [7:0]  agc_code,
  input  wire logic        gain_range,
  input  wire logic [5:0]  cal_trim_a,
  input  wire logic [5:0]  cal_trim_b,
  input  wire logic [1:0]  rc_shape,
  input  wire logic [15:0] settle_words,
  input  wire logic [15:0] error_count,
  input  wire logic [31:0] bit_count
);

  logic        write_q;
  logic [4:0]  addr_q;
  logic [15:0] wdata_q;

  localparam logic [4:0] CONTROL        = 5'h00;
  localparam logic [4:0] CODE_OVERRIDE  = 5'h01;
  localparam logic [4:0] TRIM_OVERRIDE  = 5'h02;
  localparam logic [4:0] BIAS_WAIT      = 5'h03;
  localparam logic [4:0] AGC_START      = 5'h04;
  localparam logic [4:0] AGC_PERIOD     = 5'h05;
  localparam logic [4:0] AGC_STEP       = 5'h06;
  localparam logic [4:0] AGC_SETTLE     = 5'h07;
  localparam logic [4:0] CAL_LIMIT      = 5'h08;
  localparam logic [4:0] AGC_LIMIT      = 5'h09;
  localparam logic [4:0] SHAPE_OVERRIDE = 5'h0A;
  localparam logic [4:0] RANGE_WAIT     = 5'h0B;
  localparam logic [4:0] LOS_WAIT       = 5'h0C;
  localparam logic [4:0] RANGE_MARGIN   = 5'h0D;
  localparam logic [4:0] STATUS         = 5'h10;
  localparam logic [4:0] AGC_CODE       = 5'h11;
  localparam logic [4:0] CAL_TRIMS      = 5'h12;
  localparam logic [4:0] SETTLE_WORDS   = 5'h13;
  localparam logic [4:0] ERRORS         = 5'h14;
  localparam logic [4:0] BITS_LOW       = 5'h15;
  localparam logic [4:0] BITS_HIGH      = 5'h16;
  localparam logic [4:0] RC_SHAPE       = 5'h17;
  localparam logic [4:0] SERVICE        = 5'h18;

  // one-hot read select, in the order of the map
  logic [22:0] read_select;
  logic [15:0] read_data;

  // bus inputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_q <= 1'b0;
      addr_q  <= '0;
      wdata_q <= '0;
    end else begin
      write_q <= reg_write;
      addr_q  <= reg_addr;
      wdata_q <= reg_wdata;
    end
  end

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart           <= 1'b0;
      counter_clear     <= 1'b0;
      code_override_en  <= 1'b0;
      trim_override_en  <= 1'b0;
      shape_override_en <= 1'b0;
      range_override_en <= 1'b0;
      code_override     <= 8'd128;
      range_override    <= 1'b0;
      trim_a_override   <= 6'd32;
      trim_b_override   <= 6'd32;
      shape_override    <= 2'd0;
      bias_wait         <= 16'd4096;
      agc_start         <= 8'd128;
      coarse_period     <= 8'd32;
      fine_period       <= 8'd81;
      coarse_step       <= 8'd128;
      fine_step         <= 8'd16;
      blank_words       <= 8'd16;
      settle_updates    <= 4'd4;
      run_limit         <= 4'd12;
      cal_limit         <= 16'd2048;
      agc_limit         <= 16'd8192;
      range_wait        <= 16'd1536;
      los_wait          <= 16'd1024;
      range_margin      <= 8'd61;
    end else begin
      restart       <= 1'b0;
      counter_clear <= 1'b0;
      if (write_q) begin
        case (addr_q)
          CONTROL: begin
            restart           <= wdata_q[0];
            counter_clear     <= wdata_q[1];
            code_override_en  <= wdata_q[2];
            trim_override_en  <= wdata_q[3];
            shape_override_en <= wdata_q[4];
            range_override_en <= wdata_q[5];
          end
          CODE_OVERRIDE: begin
            code_override  <= wdata_q[7:0];
            range_override <= wdata_q[8];
          end
          TRIM_OVERRIDE: begin
            trim_a_override <= wdata_q[5:0];
            trim_b_override <= wdata_q[13:8];
          end
          BIAS_WAIT: bias_wait <= wdata_q;
          AGC_START: agc_start <= wdata_q[7:0];
          AGC_PERIOD: begin
            coarse_period <= wdata_q[7:0];
            fine_period   <= wdata_q[15:8];
          end
          AGC_STEP: begin
            coarse_step <= wdata_q[7:0];
            fine_step   <= wdata_q[15:8];
          end
          AGC_SETTLE: begin
            blank_words    <= wdata_q[7:0];
            settle_updates <= wdata_q[11:8];
            run_limit      <= wdata_q[15:12];
          end
          CAL_LIMIT: cal_limit <= wdata_q;
          AGC_LIMIT: agc_limit <= wdata_q;
          SHAPE_OVERRIDE: shape_override <= wdata_q[1:0];
          RANGE_WAIT: range_wait <= wdata_q;
          LOS_WAIT: los_wait <= wdata_q;
          RANGE_MARGIN: range_margin <= wdata_q[7:0];
          default: ;
        endcase
      end
    end
  end

  // reads, a cycle after the address is registered; the address is decoded on entry, so the read
  // is one level of AND-OR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_select <= '0;
    end else begin
      read_select[ 0] <= reg_addr == CONTROL;
      read_select[ 1] <= reg_addr == CODE_OVERRIDE;
      read_select[ 2] <= reg_addr == TRIM_OVERRIDE;
      read_select[ 3] <= reg_addr == BIAS_WAIT;
      read_select[ 4] <= reg_addr == AGC_START;
      read_select[ 5] <= reg_addr == AGC_PERIOD;
      read_select[ 6] <= reg_addr == AGC_STEP;
      read_select[ 7] <= reg_addr == AGC_SETTLE;
      read_select[ 8] <= reg_addr == CAL_LIMIT;
      read_select[ 9] <= reg_addr == AGC_LIMIT;
      read_select[10] <= reg_addr == SHAPE_OVERRIDE;
      read_select[11] <= reg_addr == RANGE_WAIT;
      read_select[12] <= reg_addr == LOS_WAIT;
      read_select[13] <= reg_addr == RANGE_MARGIN;
      read_select[14] <= reg_addr == STATUS;
      read_select[15] <= reg_addr == AGC_CODE;
      read_select[16] <= reg_addr == CAL_TRIMS;
      read_select[17] <= reg_addr == SETTLE_WORDS;
      read_select[18] <= reg_addr == ERRORS;
      read_select[19] <= reg_addr == BITS_LOW;
      read_select[20] <= reg_addr == BITS_HIGH;
      read_select[21] <= reg_addr == RC_SHAPE;
      read_select[22] <= reg_addr == SERVICE;
    end
  end

  assign read_data = ({16{read_select[ 0]}} & {10'd0, range_override_en, shape_override_en, trim_override_en,
                                                 code_override_en, 2'd0}) |
                     ({16{read_select[ 1]}} & {7'd0, range_override, code_override}) |
                     ({16{read_select[ 2]}} & {2'd0, trim_b_override, 2'd0, trim_a_override}) |
                     ({16{read_select[ 3]}} & bias_wait) |
                     ({16{read_select[ 4]}} & {8'd0, agc_start}) |
                     ({16{read_select[ 5]}} & {fine_period, coarse_period}) |
                     ({16{read_select[ 6]}} & {fine_step, coarse_step}) |
                     ({16{read_select[ 7]}} & {run_limit, settle_updates, blank_words}) |
                     ({16{read_select[ 8]}} & cal_limit) |
                     ({16{read_select[ 9]}} & agc_limit) |
                     ({16{read_select[10]}} & {14'd0, shape_override}) |
                     ({16{read_select[11]}} & range_wait) |
                     ({16{read_select[12]}} & los_wait) |
                     ({16{read_select[13]}} & {8'd0, range_margin}) |
                     ({16{read_select[14]}} & status) |
                     ({16{read_select[15]}} & {7'd0, gain_range, agc_code}) |
                     ({16{read_select[16]}} & {2'd0, cal_trim_b, 2'd0, cal_trim_a}) |
                     ({16{read_select[17]}} & settle_words) |
                     ({16{read_select[18]}} & error_count) |
                     ({16{read_select[19]}} & bit_count[15:0]) |
                     ({16{read_select[20]}} & bit_count[31:16]) |
                     ({16{read_select[21]}} & {14'd0, rc_shape}) |
                     ({16{read_select[22]}} & service);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_data;
  end

endmodule

`default_nettype wire
