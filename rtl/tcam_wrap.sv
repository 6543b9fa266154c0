// tcam_wrap: synchronous wrapper of the tcam16x16 hard macro (16 entries x 16 bits, ternary).
//
// The host gives one command a cycle at CLK fall; the wrapper launches the macro's inputs at that
// fall, captures MISS at the fall that ends a search and RD/RM at the rise after a read, and keeps
// a valid bit per row so that unwritten rows never match. Results go to the host at CLK rise, 1.5
// cycles after the command, as the lowest valid matching row, a hit flag and a wake level. A
// MARCH command hands the macro's pins to the march self-test (tcam_march) until it is done.
// The Datasheet (Wrapper) gives the commands, pins and pin timing.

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
  output logic        march_busy,
  output logic        march_done,
  output logic        march_pass,
  output logic [3:0]  march_row,
  output logic [3:0]  march_bit,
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
  localparam logic [2:0] OP_MARCH    = 3'd7;

  // ---- reset: asynchronous assertion, release synchronised to CLK fall ------------------------
  // The launch flops take this reset at CLK fall only, so that no macro input moves inside its
  // hold window; the host side resets at once.
  /* verilator lint_off SYNCASYNCNET */
  logic rst_s1, rst_s2;
  /* verilator lint_on SYNCASYNCNET */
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

  // ---- march self-test -----------------------------------------------------------------------
  logic        m_we, m_re, m_se;
  logic [3:0]  m_a;
  logic [15:0] m_wd, m_wm, m_k, m_km;
  wire         host = !march_busy;

  tcam_march march (
    .clk(clk), .rst_n(rstn_i), .start(host && cmd_op == OP_MARCH), .busy(march_busy),
    .we(m_we), .re(m_re), .se(m_se), .a(m_a), .wd(m_wd), .wm(m_wm), .k(m_k), .km(m_km),
    .RD(RD), .RM(RM), .MISS(MISS),
    .done(march_done), .pass(march_pass), .fail_row(march_row), .fail_bit(march_bit));

  // ---- launch (CLK fall): the macro's inputs --------------------------------------------------
  // Reset reaches these flops only at CLK fall, never inside the macro's hold window after a rise.
  wire        next_we = march_busy ? m_we : (cmd_op == OP_WRITE);
  wire        next_re = march_busy ? m_re : (cmd_op == OP_READ);
  wire        next_se = march_busy ? m_se : (cmd_op == OP_SEARCH);
  logic       by_march;       // the op launched at this fall is the march's

  always_ff @(negedge clk) begin
    if (!rstn_i) begin
      WE <= 1'b0; RE <= 1'b0; SE <= 1'b0;
      A  <= '0;   WD <= '0;   WM <= '0;  K <= '0;  KM <= '0;
      by_march <= 1'b0;
    end else begin
      WE <= next_we;
      RE <= next_re;
      SE <= next_se;
      by_march <= march_busy;
      if (next_we || next_re) A <= march_busy ? m_a : cmd_addr;
      if (next_we) begin
        WD <= march_busy ? m_wd : cmd_data;
        WM <= march_busy ? m_wm : cmd_mask;
      end
      if (next_se) begin
        K  <= march_busy ? m_k : cmd_key;
        KM <= march_busy ? m_km : cmd_kmask;
      end
    end
  end

  // ---- valid bits (CLK fall) ---------------------------------------------------------------
  logic [15:0] valid;
  logic        wclr;          // a WAKE_CLR in this cycle

  always_ff @(negedge clk or negedge rstn_i) begin
    if (!rstn_i) begin
      valid <= '0;
      wclr  <= 1'b0;
    end else begin
      wclr <= host && (cmd_op == OP_WAKECLR);
      if (host) begin
        case (cmd_op)
          OP_WRITE:    valid[cmd_addr] <= 1'b1;
          OP_INVAL:    valid[cmd_addr] <= 1'b0;
          OP_INVALALL,
          OP_MARCH:    valid <= '0;
          default:     ;
        endcase
      end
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
      if (SE && !by_march) match <= ~MISS & valid;
      done <= by_march ? DONE_NONE :
              SE ? DONE_SEARCH : RE ? DONE_READ : wclr ? DONE_WAKECLR : DONE_NONE;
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
