// Testbench of kiestep_ctrl beside the behavioural model: an ideal charge with mid-cycle strobes.
`timescale 1ns / 1ps
module tb_model_agree;
  import kiestep_constants_pkg::*;
  logic clk = 0, rst_n = 0, start = 0, cth = 0, czc = 0;
  logic rstn, win, cen, fen, ten, trstn, cmpen, done, ovr, busy;
  logic [CODE_BITS-1:0] code;

  kiestep_ctrl dut (.*);
  always #5 clk = ~clk;

  // ideal charge in LSB, linear within a cycle
  real threshold = 0.0, x_in = 0.0, q_start = 0.0, q_next = 0.0;
  always @(posedge clk) begin
    #0.1;
    q_start = q_next;
    if (win) q_next = q_next + FULL_SCALE_CODE * x_in / WINDOW_CYCLES;
    if (cen) q_next = q_next - FINE_PER_COARSE;
    if (fen) q_next = q_next - 1.0;
  end

  // comparators strobed mid-cycle
  always @(negedge clk) if (cmpen) begin
    cth <= (q_start + q_next) / 2.0 > threshold;
    czc <= (q_start + q_next) / 2.0 > 0.0;
  end

  // one conversion a line of the inputs file, cycles counted from the window's start to DONE
  string inputs;
  int fd, cycles;
  initial begin
    if (!$value$plusargs("threshold=%f", threshold) || !$value$plusargs("inputs=%s", inputs)) begin
      $display("ERROR: +threshold= and +inputs= are needed");
      $finish;
    end
    fd = $fopen(inputs, "r");
    $display("code_bits = %0d", $bits(code));
    #22 rst_n = 1;
    while ($fscanf(fd, "%f", x_in) == 1) begin
      q_start = 0.0;
      q_next = 0.0;
      @(negedge clk) start = 1;
      @(negedge clk) start = 0;
      wait (win === 1);
      cycles = 0;
      while (done !== 1) begin
        @(posedge clk) #1;
        cycles++;
      end
      $display("x = %0.6f code = %0d ovr = %0d cycles = %0d", x_in, code, ovr, cycles);
    end
    $finish;
  end
endmodule
