  logic [3:0] trk, shr, bsel;
  logic [7:0] sel;
  logic       rst, col_rst;
