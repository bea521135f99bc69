// Two bytes into one 16-bit word, oldest bit in word[0]
`default_nettype none

module gearbox (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic        word_tick,
  input  wire logic [7:0]  data,
  output logic      [15:0] word,
  output logic             word_valid
);

  logic [7:0] older;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      older      <= '0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= word_tick;
      if (word_tick)
        word <= {data, older};
      else
        older <= data;
    end
  end

endmodule

`default_nettype wire
