// Self-checking testbench of kiestep_ctrl in Icarus, around a behavioural charge model of the analog core.
`timescale 1ns / 1ps
module tb_kiestep_ctrl;
  import kiestep_constants_pkg::*;
  localparam real QTH = 2.2 * FINE_PER_COARSE;   // effective coarse threshold in LSB, 2.2 Qc
  localparam int CYCLE_LIMIT = 2 * (RESET_CYCLES + LONGEST_CYCLES);   // DONE overdue
  logic clk = 0, rst_n = 0, start = 0, cth = 0, czc = 0;
  logic rstn, win, cen, fen, ten, trstn, cmpen, done, ovr, busy;
  wire  rst = ~rstn;   // the integrator's reset, as the analog core sees it
  logic [CODE_BITS-1:0] code;
  int failures = 0, unknown_outputs = 0, checks = 0;

  kiestep_ctrl dut (.*);
  always #5 clk = ~clk;

  // The charge q is kept in LSB (If T) and moves linearly within a cycle. It is taken at the start
  // and the end of each cycle from the cycle's registered outputs, read 0.1 ns after the edge.
  // Each comparator strobes on CLK's falling edge while CMPEN is high and holds its decision, as
  // the comparators' set-reset latches do.
  real q = 0.0, x_in = 0.0;
  real q_start = 0.0, q_next = 0.0;
  always @(posedge clk) begin
    #0.1;
    q = q_next;
    q_start = q;
    q_next = q;
    if (win) q_next = q_next + FULL_SCALE_CODE * x_in / WINDOW_CYCLES;
    if (cen) q_next = q_next - FINE_PER_COARSE;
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
    logic [CODE_BITS-1:0] code_before;
    real ideal;
    x_in = x;
    q = 0.0; q_next = 0.0;
    @(negedge clk) start = 1;
    while ((done !== 1 || cyc == 0) && cyc < CYCLE_LIMIT) begin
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
      fail($sformatf("no DONE within %0d cycles", CYCLE_LIMIT));
      return;
    end
    if (n_trst != C_R_RESET_CYCLES)
      fail($sformatf("C_r reset for %0d cycles of reset, not %0d", n_trst, C_R_RESET_CYCLES));
    if (trstn !== 0) fail("C_r not held in reset after DONE");
    if (n_ten != N_CHK) fail($sformatf("TEN for %0d cycles in reset, not %0d", n_ten, N_CHK));
    if (n_ten_after != ((1 + n_cen + n_fen) < N_ADD ? (1 + n_cen + n_fen) : N_ADD))
      fail($sformatf("TEN for %0d cycles after the window, not min(%0d, 1 + Nc + Nf)", n_ten_after, N_ADD));
    if (n_win != WINDOW_CYCLES) fail($sformatf("WIN for %0d cycles, not %0d", n_win, WINDOW_CYCLES));
    if (code_before !== code) fail("CODE changed on DONE's edge");
    if (t_done - t_open != OVERHEAD_CYCLES + n_cen + n_fen)
      fail($sformatf("DONE %0d cycles after RST opened, not %0d + Nc + Nf = %0d",
                     t_done - t_open, OVERHEAD_CYCLES, OVERHEAD_CYCLES + n_cen + n_fen));
    if (!ovr && code != FINE_PER_COARSE * n_cen + n_fen)
      fail($sformatf("CODE %0d is not %0d x %0d + %0d", code, FINE_PER_COARSE, n_cen, n_fen));

    // the half-cycle strobe reads up to 1.5 LSB above the ideal code
    ideal = FULL_SCALE_CODE * x;
    if (ovr) begin
      if (n_cen != NC_MAX && n_fen != NF_MAX) fail("OVR without a count at its cap");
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
    repeat (RESET_CYCLES + WINDOW_CYCLES / 2) @(posedge clk);
    #2 rst_n = 0; #3 check_reset_values("in the window"); #5 rst_n = 1;
    @(negedge clk) start = 1; @(negedge clk) start = 0;
    repeat (RESET_CYCLES + WINDOW_CYCLES + CHECK_CYCLES + FULL_SCALE_COARSE_STEPS) @(posedge clk);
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
