// Register bus: controls, loop settings, status and counters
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
  output logic      [7:0]  code_override,
  output logic      [5:0]  trim_a_override,
  output logic      [5:0]  trim_b_override,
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

  // status and counters
  input  wire logic [15:0] status,
  input  wire logic [7:0]  agc_code,
  input  wire logic [5:0]  cal_trim_a,
  input  wire logic [5:0]  cal_trim_b,
  input  wire logic [15:0] settle_words,
  input  wire logic [15:0] error_count,
  input  wire logic [31:0] bit_count
);

  localparam logic [4:0] CONTROL       = 5'h00;
  localparam logic [4:0] CODE_OVERRIDE = 5'h01;
  localparam logic [4:0] TRIM_OVERRIDE = 5'h02;
  localparam logic [4:0] BIAS_WAIT     = 5'h03;
  localparam logic [4:0] AGC_START     = 5'h04;
  localparam logic [4:0] AGC_PERIOD    = 5'h05;
  localparam logic [4:0] AGC_STEP      = 5'h06;
  localparam logic [4:0] AGC_SETTLE    = 5'h07;
  localparam logic [4:0] CAL_LIMIT     = 5'h08;
  localparam logic [4:0] AGC_LIMIT     = 5'h09;
  localparam logic [4:0] STATUS        = 5'h10;
  localparam logic [4:0] AGC_CODE      = 5'h11;
  localparam logic [4:0] CAL_TRIMS     = 5'h12;
  localparam logic [4:0] SETTLE_WORDS  = 5'h13;
  localparam logic [4:0] ERRORS        = 5'h14;
  localparam logic [4:0] BITS_LOW      = 5'h15;
  localparam logic [4:0] BITS_HIGH     = 5'h16;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart          <= 1'b0;
      counter_clear    <= 1'b0;
      code_override_en <= 1'b0;
      trim_override_en <= 1'b0;
      code_override    <= 8'd128;
      trim_a_override  <= 6'd32;
      trim_b_override  <= 6'd32;
      bias_wait        <= 16'd4096;
      agc_start        <= 8'd128;
      coarse_period    <= 8'd32;
      fine_period      <= 8'd80;
      coarse_step      <= 8'd128;
      fine_step        <= 8'd16;
      blank_words      <= 8'd16;
      settle_updates   <= 4'd4;
      run_limit        <= 4'd12;
      cal_limit        <= 16'd2048;
      agc_limit        <= 16'd8192;
    end else begin
      restart       <= 1'b0;
      counter_clear <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CONTROL: begin
            restart          <= reg_wdata[0];
            counter_clear    <= reg_wdata[1];
            code_override_en <= reg_wdata[2];
            trim_override_en <= reg_wdata[3];
          end
          CODE_OVERRIDE: code_override <= reg_wdata[7:0];
          TRIM_OVERRIDE: begin
            trim_a_override <= reg_wdata[5:0];
            trim_b_override <= reg_wdata[13:8];
          end
          BIAS_WAIT: bias_wait <= reg_wdata;
          AGC_START: agc_start <= reg_wdata[7:0];
          AGC_PERIOD: begin
            coarse_period <= reg_wdata[7:0];
            fine_period   <= reg_wdata[15:8];
          end
          AGC_STEP: begin
            coarse_step <= reg_wdata[7:0];
            fine_step   <= reg_wdata[15:8];
          end
          AGC_SETTLE: begin
            blank_words    <= reg_wdata[7:0];
            settle_updates <= reg_wdata[11:8];
            run_limit      <= reg_wdata[15:12];
          end
          CAL_LIMIT: cal_limit <= reg_wdata;
          AGC_LIMIT: agc_limit <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CONTROL:       reg_rdata <= {12'd0, trim_override_en, code_override_en, 2'd0};
        CODE_OVERRIDE: reg_rdata <= {8'd0, code_override};
        TRIM_OVERRIDE: reg_rdata <= {2'd0, trim_b_override, 2'd0, trim_a_override};
        BIAS_WAIT:     reg_rdata <= bias_wait;
        AGC_START:     reg_rdata <= {8'd0, agc_start};
        AGC_PERIOD:    reg_rdata <= {fine_period, coarse_period};
        AGC_STEP:      reg_rdata <= {fine_step, coarse_step};
        AGC_SETTLE:    reg_rdata <= {run_limit, settle_updates, blank_words};
        CAL_LIMIT:     reg_rdata <= cal_limit;
        AGC_LIMIT:     reg_rdata <= agc_limit;
        STATUS:        reg_rdata <= status;
        AGC_CODE:      reg_rdata <= {8'd0, agc_code};
        CAL_TRIMS:     reg_rdata <= {2'd0, cal_trim_b, 2'd0, cal_trim_a};
        SETTLE_WORDS:  reg_rdata <= settle_words;
        ERRORS:        reg_rdata <= error_count;
        BITS_LOW:      reg_rdata <= bit_count[15:0];
        BITS_HIGH:     reg_rdata <= bit_count[31:16];
        default:       reg_rdata <= '0;
      endcase
    end
  end

endmodule

`default_nettype wire
