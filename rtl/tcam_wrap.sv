// tcam_wrap: synchronous wrapper of the tcam16x16 hard macro (16 entries x 16 bits, ternary).
//
// The top of the wrapper logic, without the macro: the macro's pins are ports of this module
// (upper-case names, as the macro's own pins), and the macro sits beside it. Both take the same
// bench clock on `clk` / CLK (20 ns cycle, 50% duty): CLK low precharges, CLK high evaluates.
// Architecture, Timing and Later parts.
//
// Ports
//   clk            in   the bench clock, the macro's CLK
//   rst_n          in   reset, low active; asserts asynchronously, released through two flops
//                       clocked at CLK fall (only their reset pins see rst_n)
//   -- host command port: one command a cycle, sampled at CLK fall
//   cmd_op[2:0]    in   0 NOP, 1 WRITE, 2 READ, 3 SEARCH, 4 INVAL (one row), 5 INVAL_ALL,
//                       6 WAKE_CLR, 7 reserved (taken as NOP)
//   cmd_addr[3:0]  in   row of WRITE, READ and INVAL
//   cmd_data[15:0] in   WRITE data
//   cmd_mask[15:0] in   WRITE mask, 1 = don't care
//   cmd_key[15:0]  in   SEARCH key
//   cmd_kmask[15:0] in  SEARCH key mask, 1 = this bit matches anything
//   -- host results: registered at CLK rise, 1.5 cycles after the command's sampling fall
//   srch_valid     out  1 for one cycle: srch_hit and srch_index are the result of a new search
//   srch_hit       out  the last search matched a valid row; held until the next search
//   srch_index[3:0] out the lowest valid matching row of the last search (0 without a hit); held
//   wake           out  set by a search with a hit, cleared by WAKE_CLR or reset (a level for a
//                       sleeping host)
//   rd_valid       out  1 for one cycle: rd_data and rd_mask are the result of a new read
//   rd_data[15:0]  out  data of the row read (a don't-care bit reads 0); held until the next read
//   rd_mask[15:0]  out  mask of the row read (1 = don't care); held until the next read
//   -- to the macro: launched at CLK fall, held through the next rise (its input latches close there)
//   WE, RE, SE     out  one-hot operation of the next evaluate, none = idle
//   A[3:0]         out  row address (held from the last WRITE or READ)
//   WD[15:0], WM[15:0] out write data and mask (held from the last WRITE)
//   K[15:0], KM[15:0]  out search key and key mask (held from the last SEARCH)
//   -- from the macro
//   RD[15:0], RM[15:0] in read data and mask, valid t_SA after the CLK fall that ends a read;
//                       captured at the next CLK rise
//   MISS[15:0]     in   per-row miss of the last search, valid t_search after CLK rise, held by
//                       the macro through the low phase; captured at CLK fall, only at the end of
//                       a cycle whose held SE is 1
//
// Pipeline (f = CLK fall, r = CLK rise; the command sampled at f0)
//   f0  launch: WE/RE/SE, A, WD/WM, K/KM to the macro; the row's valid bit set (WRITE) or cleared
//       (INVAL, INVAL_ALL) at once, so that later searches see it and earlier ones don't
//   r1  the macro's input latches close; it writes, reads or searches in the high phase
//   f1  a search cycle (held SE = 1): match := ~MISS & valid, the valid bits as they stand before
//       any command sampled at this same fall; a read cycle: the read is marked done
//   r2  results: srch_hit, srch_index from the captured match; rd_data, rd_mask from RD, RM
//       (RD and RM have settled t_SA after f1); wake set by a hit or cleared by a WAKE_CLR
// Results follow the command order: a search sees every earlier WRITE and INVAL, none later.
//
// Reset: asynchronous assertion, release synchronised to CLK fall by two flops. Asserting it
// without a running clock must at once force the macro idle (WE = RE = SE = 0) and every valid bit
// to 0, since at power-up the clock may start with the launch flops in any state and a stray WE
// would write a row; an asynchronous release could free the flops on either side of an edge, so
// it is synchronised. Every flop is reset, so every output is known from reset on. Commands
// sampled at the first two CLK falls after rst_n rises are dropped (three, if rst_n rises too
// close before a fall for the first synchroniser flop to take it).
//
// Timing at the macro's pins, for the flow (one clock, 20 ns; the macro's datasheet figures are
// not written yet, so these are the Architecture's and the model's):
//   WE RE SE A WD WM K KM  launched by flops on CLK fall; the macro's input latches close at the
//                          next CLK rise: setup T_SU before and hold T_HD after that rise (0.3 ns
//                          each in the model): output delay -max T_SU, -min -T_HD, to CLK rise
//   MISS                   valid at most 4 ns after CLK rise (the specification's search delay),
//                          held until the next search's rise; captured at CLK fall: input delay
//                          -max 4.0, -min 0, from CLK rise
//   RD RM                  valid t_SA after the CLK fall that ends a read (1 to 2 ns), held
//                          until the next read's fall; captured at CLK rise: input delay -max 2.0,
//                          -min 0, from CLK fall
// Flops on CLK fall are flops on an inverted clock in the kit's library (it has no falling-edge
// flop): synthesis puts one inverter on the clock.
//
// Entries are kept from matching until written: the macro's power-up contents are unknown, and a
// row of don't cares would match every key (Architecture, Storage encoding).

module tcam_wrap (
  input  logic        clk,
  input  logic        rst_n,
  // host command port
  input  logic [2:0]  cmd_op,
  input  logic [3:0]  cmd_addr,
  input  logic [15:0] cmd_data,
  input  logic [15:0] cmd_mask,
  input  logic [15:0] cmd_key,
  input  logic [15:0] cmd_kmask,
  // host results
  output logic        srch_valid,
  output logic        srch_hit,
  output logic [3:0]  srch_index,
  output logic        wake,
  output logic        rd_valid,
  output logic [15:0] rd_data,
  output logic [15:0] rd_mask,
  // macro pins
  output logic        WE,
  output logic        RE,
  output logic        SE,
  output logic [3:0]  A,
  output logic [15:0] WD,
  output logic [15:0] WM,
  output logic [15:0] K,
  output logic [15:0] KM,
  input  logic [15:0] RD,
  input  logic [15:0] RM,
  input  logic [15:0] MISS
);

  localparam logic [2:0] OP_WRITE    = 3'd1;
  localparam logic [2:0] OP_READ     = 3'd2;
  localparam logic [2:0] OP_SEARCH   = 3'd3;
  localparam logic [2:0] OP_INVAL    = 3'd4;
  localparam logic [2:0] OP_INVALALL = 3'd5;
  localparam logic [2:0] OP_WAKECLR  = 3'd6;

  // ---- reset: asynchronous assertion, release synchronised to CLK fall ------------------------
  logic rst_s1, rst_s2;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_s1 <= 1'b0;
      rst_s2 <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_s2 <= rst_s1;
    end
  end
  wire rstn_i = rst_s2;

  // ---- launch (CLK fall): the macro's inputs and the valid bits -----------------------------
  logic [15:0] valid;
  logic        wclr;          // a WAKE_CLR in this cycle

  always_ff @(negedge clk or negedge rstn_i) begin
    if (!rstn_i) begin
      WE <= 1'b0; RE <= 1'b0; SE <= 1'b0;
      A  <= '0;   WD <= '0;   WM <= '0;  K <= '0;  KM <= '0;
      valid <= '0;
      wclr  <= 1'b0;
    end else begin
      WE   <= (cmd_op == OP_WRITE);
      RE   <= (cmd_op == OP_READ);
      SE   <= (cmd_op == OP_SEARCH);
      wclr <= (cmd_op == OP_WAKECLR);
      if (cmd_op == OP_WRITE || cmd_op == OP_READ) A <= cmd_addr;
      if (cmd_op == OP_WRITE) begin
        WD <= cmd_data;
        WM <= cmd_mask;
      end
      if (cmd_op == OP_SEARCH) begin
        K  <= cmd_key;
        KM <= cmd_kmask;
      end
      case (cmd_op)
        OP_WRITE:    valid[cmd_addr] <= 1'b1;
        OP_INVAL:    valid[cmd_addr] <= 1'b0;
        OP_INVALALL: valid <= '0;
        default:     ;
      endcase
    end
  end

  // ---- capture (CLK fall): MISS at the end of a search cycle only --------------------------
  // SE, WE, RE, wclr are still the held values of the cycle that has just evaluated.
  logic [15:0] match;         // rows that matched in the last search and were valid then
  logic [1:0]  done;          // what the cycle that has just evaluated owes the host

  localparam logic [1:0] DONE_NONE = 2'd0, DONE_SEARCH = 2'd1, DONE_READ = 2'd2,
                         DONE_WAKECLR = 2'd3;

  always_ff @(negedge clk or negedge rstn_i) begin
    if (!rstn_i) begin
      match <= '0;
      done  <= DONE_NONE;
    end else begin
      if (SE) match <= ~MISS & valid;
      done <= SE ? DONE_SEARCH : RE ? DONE_READ : wclr ? DONE_WAKECLR : DONE_NONE;
    end
  end

  // ---- priority encoder: the lowest matching row -----------------------------------------
  function automatic logic [3:0] lowest(input logic [15:0] m);
    lowest = 4'd0;
    for (int r = 15; r >= 0; r--)
      if (m[r]) lowest = 4'(r);
  endfunction
  wire [3:0] first = lowest(match);

  // ---- results (CLK rise) ------------------------------------------------------------------
  always_ff @(posedge clk or negedge rstn_i) begin
    if (!rstn_i) begin
      srch_valid <= 1'b0;
      srch_hit   <= 1'b0;
      srch_index <= '0;
      wake       <= 1'b0;
      rd_valid   <= 1'b0;
      rd_data    <= '0;
      rd_mask    <= '0;
    end else begin
      srch_valid <= (done == DONE_SEARCH);
      srch_hit   <= |match;
      srch_index <= first;
      if (done == DONE_SEARCH && |match) wake <= 1'b1;
      else if (done == DONE_WAKECLR) wake <= 1'b0;
      rd_valid   <= (done == DONE_READ);
      if (done == DONE_READ) begin
        rd_data <= RD;
        rd_mask <= RM;
      end
    end
  end

endmodule
