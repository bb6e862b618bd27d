// Self-checking bench of kiestep_ctrl in Icarus, around a behavioural charge model of the analog core.
//
// The model keeps the integrator's charge q in LSB (If x T): the window adds 512 x / 100 each cycle,
// a coarse cycle removes 32, a fine cycle 1; the charge moves linearly within a cycle. Each
// comparator strobes on CLK's falling edge while CMPEN is high and holds its decision (CTH: q above
// the effective threshold QTH; CZC: q above 0), as the comparators' set-reset latches do.
// Checked for each input: the sequence (C_r reset through reset cycles 0..1 and in idle, TEN N_CHK cycles in reset and then N_ADD
// cycles from the check on, or until the load, RST low exactly during the 100 WIN cycles, CEN and FEN never together, CMPEN through check/coarse/fine), DONE rising
// 103 + Nc + Nf cycles after RST opens with CODE already stable a cycle before, CODE = 32 Nc + Nf,
// the code within [0, 1.5] LSB above 512 x (the half-cycle strobe), OVR exactly when a cap is hit.
// Reset test: RST_N asserted at reset and in the middle of conversions; every output must be known
// (no X or Z) and at its reset value, and known at every clock edge after the first reset.
// Prints "failures = N" and "unknown_outputs = N".
`timescale 1ns / 1ps
module tb_kiestep_ctrl;
  localparam real QTH = 70.4;   // effective coarse threshold, 2.2 Qc (plan section 1)
  logic clk = 0, rst_n = 0, start = 0, cth = 0, czc = 0;
  logic rstn, win, cen, fen, ten, trstn, cmpen, done, ovr, busy;
  wire  rst = ~rstn;   // the integrator's reset, as the analog core sees it
  logic [9:0] code;
  int failures = 0, unknown_outputs = 0, checks = 0;

  kiestep_ctrl dut (.*);
  always #5 clk = ~clk;

  real q = 0.0, x_in = 0.0;
  real q_start = 0.0, q_next = 0.0;
  // Charge at the start of each cycle and at its end, from the registered outputs of the cycle
  // (read 0.1 ns after the edge, once the registers have settled).
  always @(posedge clk) begin
    #0.1;
    q = q_next;
    q_start = q;
    q_next = q;
    if (win) q_next = q_next + 512.0 * x_in / 100.0;
    if (cen) q_next = q_next - 32.0;
    if (fen) q_next = q_next - 1.0;
  end
  always @(negedge clk) if (cmpen) begin
    real q_mid;
    q_mid = (q_start + q_next) / 2.0;
    cth <= q_mid > QTH;
    czc <= q_mid > 0.0;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0t x=%0.4f: %s", $time, x_in, what);
  endtask

  // unknown outputs at any clock edge once the first reset has been applied
  bit reset_seen = 0;
  always @(posedge clk) if (reset_seen) begin
    if (^{rstn, win, cen, fen, ten, trstn, cmpen, code, done, ovr, busy} === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN t=%0t outputs %b", $time, {rstn, win, cen, fen, ten, trstn, cmpen, code, done, ovr, busy});
    end
  end

  task automatic check_reset_values(input string when);
    checks++;
    if (^{rstn, win, cen, fen, ten, trstn, cmpen, code, done, ovr, busy} === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN after reset (%s)", when);
    end else if (!(rstn === 0 && win === 0 && cen === 0 && fen === 0 && ten === 0 && trstn === 0 &&
                   cmpen === 0 && code === 0 && done === 0 && ovr === 0 && busy === 0))
      fail($sformatf("outputs after reset (%s) not at reset values", when));
  endtask

  task automatic convert(input real x);
    int n_trst = 0, n_ten = 0, n_ten_after = 0, n_win = 0, n_cen = 0, n_fen = 0, cyc = 0, t_open = -1, t_done = -1;
    logic [9:0] code_before;
    real ideal;
    x_in = x;
    q = 0.0; q_next = 0.0;
    @(negedge clk) start = 1;
    while ((done !== 1 || cyc == 0) && cyc < 400) begin
      @(posedge clk); #1;
      start = 0;
      cyc++;
      if (!trstn && rst && t_open < 0) n_trst++;
      if (!trstn && (win || cen || fen)) fail("C_r reset while WIN, CEN or FEN");
      if (ten && rst && t_open < 0) n_ten++;
      if (ten && !rst && !win) n_ten_after++;
      if (win) n_win++;
      if (cen) n_cen++;
      if (fen) n_fen++;
      if (cen && fen) fail("CEN and FEN together");
      if (win && rst) fail("WIN while RST");
      if (!win && !rst && busy && !(cen || fen || cmpen)) fail("idle cycle between window and rundown");
      if ((cen || fen) && !cmpen) fail("rundown without comparator clock");
      if (t_open < 0 && !rst) t_open = cyc;
      if (done !== 1) code_before = code;
      if (done === 1) t_done = cyc;
    end
    checks++;
    if (done !== 1) begin
      fail("no DONE within 400 cycles");
      return;
    end
    if (n_trst != 2) fail($sformatf("C_r reset for %0d cycles of reset, not 2", n_trst));
    if (trstn !== 0) fail("C_r not held in reset after DONE");
    if (n_ten != dut.N_CHK) fail($sformatf("TEN for %0d cycles in reset, not %0d", n_ten, dut.N_CHK));
    if (n_ten_after != ((1 + n_cen + n_fen) < dut.N_ADD ? (1 + n_cen + n_fen) : dut.N_ADD))
      fail($sformatf("TEN for %0d cycles after the window, not min(%0d, 1 + Nc + Nf)", n_ten_after, dut.N_ADD));
    if (n_win != 100) fail($sformatf("WIN for %0d cycles, not 100", n_win));
    if (code_before !== code) fail("CODE changed on DONE's edge");
    if (t_done - t_open != 103 + n_cen + n_fen)
      fail($sformatf("DONE %0d cycles after RST opened, not 103 + Nc + Nf = %0d",
                     t_done - t_open, 103 + n_cen + n_fen));
    if (!ovr && code != 32 * n_cen + n_fen) fail($sformatf("CODE %0d is not 32 x %0d + %0d", code, n_cen, n_fen));
    ideal = 512.0 * x;
    if (ovr) begin
      if (n_cen != 17 && n_fen != 127) fail("OVR without a count at its cap");
    end else if (code - ideal < 0.0 || code - ideal > 1.5)
      fail($sformatf("code %0d for ideal %0.2f", code, ideal));
  endtask

  initial begin
    real xs[$];
    #20 reset_seen = 1;
    check_reset_values("power-on");
    #12 rst_n = 1;
    // inputs over the whole range, both sides of coarse boundaries and of the threshold
    xs = '{0.0, 0.001, 0.05, 0.0625, 0.0626, 0.10, 0.1375, 0.138, 0.25, 0.5, 0.6, 0.9, 0.95, 0.99,
           0.999, 1.0, 1.02};
    foreach (xs[i]) convert(xs[i]);
    // far over range: the coarse cap must stop the count and flag OVR
    convert(1.2);
    checks++;
    if (!ovr) fail("no OVR at 1.2 of full scale");
    // reset in the middle of a conversion (window, then rundown)
    x_in = 0.7; q = 0.0; q_next = 0.0;
    @(negedge clk) start = 1; @(negedge clk) start = 0;
    repeat (60) @(posedge clk);
    #2 rst_n = 0; #3 check_reset_values("in the window"); #5 rst_n = 1;
    @(negedge clk) start = 1; @(negedge clk) start = 0;
    repeat (130) @(posedge clk);
    #2 rst_n = 0; #3 check_reset_values("in the rundown"); #5 rst_n = 1;
    // and the converter still converts afterwards
    convert(0.3);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
  initial begin
    #200000 $display("failures = %0d", failures + 1000);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("FAIL: the bench did not finish");
    $finish;
  end
endmodule
