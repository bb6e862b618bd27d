// Kiestep conversion control. On START the logic holds the integrator in reset while the threshold
// replica charges C_r, opens the input window, and then runs the charge down with the coarse source
// while the threshold comparator reads OUT above VTH, and with the fine source until the
// zero-crossing comparator reads OUT below VG. CODE = FINE_PER_COARSE Nc + Nf is registered one
// cycle before DONE rises, and a count that reaches its cap sets OVR.
`timescale 1ns / 1ps
module kiestep_ctrl
  import kiestep_constants_pkg::*;
(
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 cth,       // threshold comparator: 1 while OUT > VTH
    input  logic                 czc,       // zero-crossing comparator: 1 while OUT > VG
    output logic                 rstn,      // integrator reset, active low: 0 closes the reset switch
    output logic                 win,       // input window
    output logic                 cen,       // coarse source to X
    output logic                 fen,       // fine source to X
    output logic                 ten,       // replica leg charges C_r
    output logic                 trstn,     // C_r reset to OUT, active low
    output logic                 cmpen,     // comparator clock enable
    output logic [CODE_BITS-1:0] code,      // FINE_PER_COARSE Nc + Nf, unsaturated
    output logic                 done,      // CODE valid, held until the next START
    output logic                 ovr,       // a count reached its cap
    output logic                 busy       // a conversion is under way
);
  // counts at which the reset, the window and the replica charging end
  localparam int RESET_END = RESET_CYCLES - 1;
  localparam int WINDOW_END = WINDOW_CYCLES - 1;
  localparam int REPLICA_END = C_R_RESET_CYCLES + N_CHK;

  typedef enum logic [2:0] {
    S_IDLE, S_RESET, S_WINDOW, S_CHECK, S_COARSE, S_FINE, S_LOAD, S_DONE
  } state_t;

  state_t                        state;
  logic [CYCLE_COUNT_BITS-1:0]   cnt;        // cycle within RESET and WINDOW
  logic [COARSE_BITS-1:0]        nc;         // completed coarse cycles
  logic [FINE_BITS-1:0]          nf;         // completed fine cycles
  logic [REPLICA_COUNT_BITS-1:0] ten_left;   // replica cycles still to come after the window
  wire nc_cap = (nc == COARSE_BITS'(NC_MAX - 1));   // this coarse cycle is the last allowed
  wire nf_cap = (nf == FINE_BITS'(NF_MAX - 1));     // this fine cycle is the last allowed

  // The comparator decisions settle late in the cycle, so they reach only the phase registers, as
  // the last select before them. Both candidate next phases come from early signals.
  wire late = (state == S_FINE) ? czc : cth;
  typedef struct packed {
    state_t st;
    logic   rstn, cen, fen, cmpen, ovr;
  } phase_t;
  phase_t now, if_hi, if_lo;
  assign now = {state, rstn, cen, fen, cmpen, ovr};

  // next phase for a high and for a low decision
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
        if (cnt == CYCLE_COUNT_BITS'(RESET_END)) begin
          if_hi.st  = S_WINDOW;
          if_hi.rstn = 1'b1;
        end
        if_lo = if_hi;
      end
      S_WINDOW: begin
        if (cnt == CYCLE_COUNT_BITS'(WINDOW_END)) begin
          if_hi.st    = S_CHECK;
          if_hi.cmpen = 1'b1;
        end
        if_lo = if_hi;
      end
      S_CHECK: begin
        // above the threshold to coarse, below it straight to fine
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
      // The counters count every cycle of their phase, whatever the decision.
      if (state == S_CHECK || state == S_COARSE || state == S_FINE) begin
        if (ten_left != 0) ten_left <= ten_left - 1'b1;
        else ten <= 1'b0;
      end
      if (state == S_COARSE) nc <= nc + 1'b1;
      if (state == S_FINE) nf <= nf + 1'b1;
      case (state)
        S_IDLE: if (start) begin
          cnt  <= '0;
          nc   <= '0;
          nf   <= '0;
          done <= 1'b0;
          busy <= 1'b1;
        end
        S_RESET: begin
          // cnt is the number of the cycle now ending, so outputs set here hold in cycle cnt + 1.
          if (cnt == CYCLE_COUNT_BITS'(RESET_END)) begin
            cnt  <= '0;
            win  <= 1'b1;
            ten  <= 1'b0;
          end else begin
            cnt  <= cnt + 1'b1;
            trstn <= (cnt + 1'b1) >= CYCLE_COUNT_BITS'(C_R_RESET_CYCLES);
            ten  <= ((cnt + 1'b1) >= CYCLE_COUNT_BITS'(C_R_RESET_CYCLES)) &&
                    ((cnt + 1'b1) < CYCLE_COUNT_BITS'(REPLICA_END));
          end
        end
        S_WINDOW: begin
          if (cnt == CYCLE_COUNT_BITS'(WINDOW_END)) begin
            cnt      <= '0;
            win      <= 1'b0;
            ten      <= (N_ADD > 0);
            ten_left <= REPLICA_COUNT_BITS'(N_ADD > 0 ? N_ADD - 1 : 0);
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_LOAD: begin
          code     <= (CODE_BITS'(nc) << FINE_SHIFT) + CODE_BITS'(nf);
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
