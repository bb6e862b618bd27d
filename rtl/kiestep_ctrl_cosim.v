// Wrapper of kiestep_ctrl for ngspice's d_cosim (Icarus): one input vector and one output vector.
// d_cosim gives the first node of each bracketed list in the ngspice instance to the vector's most
// significant bit, so the instance lists the nodes in exactly this order:
//   inputs  [clk rst_n start cth czc]
//   outputs [rstn win cen fen ten trstn cmpen code0 code1 ... code(CODE_BITS-1) done ovr busy]
`timescale 1ns / 1ps
module kiestep_ctrl_cosim
  import kiestep_constants_pkg::*;
(
    input  wire [4:0]             in_vec,
    output wire [CODE_BITS+9:0]   out_vec
);
  wire [CODE_BITS-1:0] code, code_reversed;
  wire rstn, win, cen, fen, ten, trstn, cmpen, done, ovr, busy;
  kiestep_ctrl u_ctrl (
      .clk(in_vec[4]), .rst_n(in_vec[3]), .start(in_vec[2]), .cth(in_vec[1]), .czc(in_vec[0]),
      .rstn(rstn), .win(win), .cen(cen), .fen(fen), .ten(ten), .trstn(trstn), .cmpen(cmpen),
      .code(code), .done(done), .ovr(ovr), .busy(busy));

  // code0 first
  genvar k;
  generate
    for (k = 0; k < CODE_BITS; k = k + 1) begin : g_code
      assign code_reversed[CODE_BITS-1-k] = code[k];
    end
  endgenerate

  assign out_vec = {rstn, win, cen, fen, ten, trstn, cmpen, code_reversed, done, ovr, busy};
endmodule
