// Wrapper of kiestep_ctrl for ngspice's d_cosim (Icarus): one input vector and one output vector.
// d_cosim gives the first node of each bracketed list in the ngspice instance to the vector's most
// significant bit, so the instance lists the nodes in exactly this order:
//   inputs  [clk rst_n start cth czc]
//   outputs [rstn win cen fen ten trstn cmpen code0 code1 ... code9 done ovr busy]
`timescale 1ns / 1ps
module kiestep_ctrl_cosim (
    input  wire [4:0]  in_vec,
    output wire [19:0] out_vec
);
  wire [9:0] code;
  wire rstn, win, cen, fen, ten, trstn, cmpen, done, ovr, busy;
  kiestep_ctrl u_ctrl (
      .clk(in_vec[4]), .rst_n(in_vec[3]), .start(in_vec[2]), .cth(in_vec[1]), .czc(in_vec[0]),
      .rstn(rstn), .win(win), .cen(cen), .fen(fen), .ten(ten), .trstn(trstn), .cmpen(cmpen),
      .code(code), .done(done), .ovr(ovr), .busy(busy));
  assign out_vec = {rstn, win, cen, fen, ten, trstn, cmpen,
                    code[0], code[1], code[2], code[3], code[4],
                    code[5], code[6], code[7], code[8], code[9],
                    done, ovr, busy};
endmodule
