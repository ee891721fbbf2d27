// Segment and LSB mirror-handoff decoder for the bretrim switch row, retimed on CLK.
module bretrim_decoder (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [9:0]      code,
  output logic [15:1]     seg,
  output logic [5:0][4:0] lsel
);

  localparam logic [4:0] DUMP = 5'b10000;  // lsel one-hot for D3

  logic [3:0]      msb;
  logic [5:0]      lsb;
  logic [1:0]      lsb_mirror;
  logic [15:1]     seg_next;
  logic [5:0][4:0] lsel_next;

  assign msb        = code[9:6];
  assign lsb        = code[5:0];
  assign lsb_mirror = msb[3:2];

  // DECODE
  always_comb begin
    for (int j = 1; j <= 15; j++)
      seg_next[j] = (msb >= 4'(j));

    for (int i = 0; i < 6; i++)
      lsel_next[i] = lsb[i] ? (5'b00001 << lsb_mirror) : DUMP;
  end

  // RETIMING
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg  <= '0;
      lsel <= {6{DUMP}};
    end else begin
      seg  <= seg_next;
      lsel <= lsel_next;
    end
  end

endmodule
