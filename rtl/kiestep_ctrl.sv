// Kiestep conversion control. On START it holds the integrator in reset while the charge replica
// builds the coarse threshold on C_r, opens a 100-cycle input window, then runs the charge down with
// the coarse source while the threshold comparator says OUT > VTH and with the fine source until the
// zero-crossing comparator says OUT < VG. CODE = 32 Nc + Nf is registered one cycle before DONE
// rises; the integrator's and C_r's resets are active low, so a register at its reset value holds both.
`timescale 1ns / 1ps
module kiestep_ctrl #(
    // replica cycles: N_CHK in reset (VTH at the check), N_ADD more from the check cycle on
    parameter int N_CHK = 10,
    parameter int N_ADD = 4,
    parameter int NC_MAX = 17,    // coarse cap (full scale is 16 coarse steps)
    parameter int NF_MAX = 127    // fine cap
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cth,       // threshold comparator: 1 while OUT > VTH
    input  logic       czc,       // zero-crossing comparator: 1 while OUT > VG
    output logic       rstn,      // integrator reset, active low: 0 closes the reset switch
    output logic       win,       // input window
    output logic       cen,       // coarse source to X
    output logic       fen,       // fine source to X
    output logic       ten,       // replica leg charges C_r
    output logic       trstn,     // C_r reset to OUT, active low
    output logic       cmpen,     // comparator clock enable
    output logic [9:0] code,      // 32 Nc + Nf, unsaturated
    output logic       done,      // CODE valid; held until the next START
    output logic       ovr,       // a count reached its cap
    output logic       busy       // a conversion is under way
);
  localparam int RESET_CYCLES = 2 + N_CHK + 1;
  localparam int WINDOW_CYCLES = 100;

  typedef enum logic [2:0] {
    S_IDLE, S_RESET, S_WINDOW, S_CHECK, S_COARSE, S_FINE, S_LOAD, S_DONE
  } state_t;

  state_t     state;
  logic [6:0] cnt;   // cycle counter within RESET and WINDOW
  logic [4:0] nc;    // completed coarse cycles
  logic [6:0] nf;    // completed fine cycles
  logic [2:0] ten_left;  // replica cycles still to come after the window
  wire nc_cap = (nc == 5'(NC_MAX - 1));   // the coarse cycle now ending is the last allowed
  wire nf_cap = (nf == 7'(NF_MAX - 1));   // the fine cycle now ending is the last allowed

  // The comparator decisions settle late in the cycle, so they reach only the phase registers, as
  // the last select before them; both candidate next phases come from early signals, and the
  // counters count every cycle of their phase whatever the decision.
  wire late = (state == S_FINE) ? czc : cth;
  typedef struct packed {
    state_t st;
    logic   rstn, cen, fen, cmpen, ovr;
  } phase_t;
  phase_t now, if_hi, if_lo;
  assign now = {state, rstn, cen, fen, cmpen, ovr};

  always_comb begin
    if_hi = now;
    if_lo = now;
    case (state)
      S_IDLE: begin
        if_hi.rstn = 1'b0;
        if (start) begin
          if_hi.st  = S_RESET;
          if_hi.ovr = 1'b0;
        end
        if_lo = if_hi;
      end
      S_RESET: begin
        if (cnt == 7'(RESET_CYCLES - 1)) begin
          if_hi.st  = S_WINDOW;
          if_hi.rstn = 1'b1;
        end
        if_lo = if_hi;
      end
      S_WINDOW: begin
        if (cnt == 7'(WINDOW_CYCLES - 1)) begin
          if_hi.st    = S_CHECK;
          if_hi.cmpen = 1'b1;
        end
        if_lo = if_hi;
      end
      S_CHECK: begin
        // above the threshold: coarse; below: straight to fine
        if_hi.st  = S_COARSE;
        if_hi.cen = 1'b1;
        if_lo.st  = S_FINE;
        if_lo.fen = 1'b1;
      end
      S_COARSE: begin
        if (nc_cap) begin  // still above at the cap: over range
          if_hi.st    = S_LOAD;
          if_hi.cen   = 1'b0;
          if_hi.cmpen = 1'b0;
          if_hi.ovr   = 1'b1;
          if_hi.rstn  = 1'b0;
        end
        if_lo.st  = S_FINE;
        if_lo.cen = 1'b0;
        if_lo.fen = 1'b1;
      end
      S_FINE: begin
        if (nf_cap) begin  // still above zero at the cap: over range
          if_hi.st    = S_LOAD;
          if_hi.fen   = 1'b0;
          if_hi.cmpen = 1'b0;
          if_hi.ovr   = 1'b1;
          if_hi.rstn  = 1'b0;
        end
        if_lo.st    = S_LOAD;
        if_lo.fen   = 1'b0;
        if_lo.cmpen = 1'b0;
        if_lo.rstn  = 1'b0;
      end
      S_LOAD: begin
        if_hi.st = S_DONE;
        if_lo = if_hi;
      end
      S_DONE: begin
        if_hi.st = S_IDLE;
        if_lo = if_hi;
      end
      default: begin
        if_hi.st = S_IDLE;
        if_lo = if_hi;
      end
    endcase
  end

  // phase registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE;
      rstn  <= 1'b0;
      cen   <= 1'b0;
      fen   <= 1'b0;
      cmpen <= 1'b0;
      ovr   <= 1'b0;
    end else begin
      {state, rstn, cen, fen, cmpen, ovr} <= late ? if_hi : if_lo;
    end
  end

  // counters, window and replica controls, result: early signals only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt  <= '0;
      nc   <= '0;
      nf   <= '0;
      ten_left <= '0;
      win  <= 1'b0;
      ten  <= 1'b0;
      trstn <= 1'b0;
      code <= '0;
      done <= 1'b0;
      busy <= 1'b0;
    end else begin
      // the counters count every cycle of their phase, independent of the decisions
      if (state == S_CHECK || state == S_COARSE || state == S_FINE) begin
        if (ten_left != 0) ten_left <= ten_left - 3'd1;
        else ten <= 1'b0;
      end
      if (state == S_COARSE) nc <= nc + 5'd1;
      if (state == S_FINE) nf <= nf + 7'd1;
      case (state)
        S_IDLE: if (start) begin
          cnt  <= '0;
          nc   <= '0;
          nf   <= '0;
          done <= 1'b0;
          busy <= 1'b1;
        end
        S_RESET: begin
          // cnt is the number of the cycle now ending; outputs set here hold in cycle cnt + 1.
          if (cnt == 7'(RESET_CYCLES - 1)) begin
            cnt  <= '0;
            win  <= 1'b1;
            ten  <= 1'b0;
          end else begin
            cnt  <= cnt + 7'd1;
            trstn <= (cnt + 7'd1) >= 7'd2;
            ten  <= ((cnt + 7'd1) >= 7'd2) && ((cnt + 7'd1) < 7'(2 + N_CHK));
          end
        end
        S_WINDOW: begin
          if (cnt == 7'(WINDOW_CYCLES - 1)) begin
            cnt      <= '0;
            win      <= 1'b0;
            ten      <= (N_ADD > 0);
            ten_left <= 3'(N_ADD > 0 ? N_ADD - 1 : 0);
          end else begin
            cnt <= cnt + 7'd1;
          end
        end
        S_LOAD: begin
          code     <= {nc, 5'd0} + {3'd0, nf};
          trstn    <= 1'b0;
          ten      <= 1'b0;
          ten_left <= '0;
        end
        S_DONE: begin
          done <= 1'b1;
          busy <= 1'b0;
        end
        default: ;
      endcase
    end
  end
endmodule
