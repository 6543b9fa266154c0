// tb_wrap: self-checking bench of the wrapper tcam_wrap around the real-number model tcam16x16.
//
// A host on the clock's rising edge drives one command a cycle, 1 ns after CLK rise (the wrapper
// samples it at CLK fall). The bench keeps its own reference of the entries (data, mask, valid
// bit, from the Architecture's Storage encoding and the wrapper's command set, not the model's
// internals) and of every host output, and compares each output 2 ns after every CLK rise from
// the cycle in which a command's result is due (two rises after the command was driven). Every
// output bit of the wrapper, host and macro side, must be known (no x or z) at every check, 2 ns
// after each rise and each fall; an unknown counts as a failure.
//
// Also checked: WE, RE and SE one-hot or idle at every CLK rise; the macro's inputs change only
// while CLK is low, reset included, and are stable at least T_SETUP before each rise; every
// ordered pair of commands (NOP, WRITE, READ, SEARCH, INVAL, INVAL_ALL, WAKE_CLR) issued back to
// back at least once; one march self-test, which must pass, ignore host commands and leave no row
// valid; a reset 0.5 ns after the CLK rise of a write, which must complete the write; at least
// MIN_CHECKS comparisons made. The run ends with
//   failures = N
// and a last line `tb_wrap done`; a run that stops before it has not passed.
//
// Sections: reset; search over power-up contents (POWERUP = 1 gives rows of don't cares that
// match every key: no hit, since no row is valid); directed writes, reads and searches (exact,
// single-bit miss, don't cares, key mask, no match, several matches, priority, invalidate);
// every back-to-back pair on one row; a reset in mid-run (valid bits cleared, contents kept);
// a reset inside a write's hold window; the march; NRAND random commands (fixed SEED).
`timescale 1ns / 1ps

module tb_wrap;
  parameter int POWERUP = 1;        // the model's power-up contents: 1 all don't care, 2 random
  parameter int SEED    = 7;        // the random commands' seed
  parameter int NRAND   = 4000;     // random commands
  localparam real TCK     = 20.0;   // ns, the bench clock
  localparam real T_SETUP = 5.0;    // ns, the bench's bound: macro inputs settled before CLK rise
  localparam int  MIN_CHECKS = 20000;

  localparam logic [2:0] NOP = 3'd0, WRITE = 3'd1, READ = 3'd2, SEARCH = 3'd3, INVAL = 3'd4,
                         INVALALL = 3'd5, WAKECLR = 3'd6, MARCH = 3'd7;
  localparam logic [15:0] MARCH_LAST = 16'hff00;  // every row's data after a march
  localparam int NOPS = 7;          // commands 0..6 in the pair coverage

  // ---- the design and the model ---------------------------------------------------------
  logic        clk = 1'b1;
  logic        rst_n;
  logic [2:0]  cmd_op;
  logic [3:0]  cmd_addr;
  logic [15:0] cmd_data, cmd_mask, cmd_key, cmd_kmask;
  localparam int MODEL_POWERUP = POWERUP, MODEL_SEED = SEED;
  `include "harness.svh"

  // The clock starts high, so that the reset's first CLK fall comes before the first rise: the
  // macro's inputs leave their power-up state only at a fall.
  always #(TCK / 2) clk = ~clk;     // falls at 10 ns, rises at 20 ns, ...

  // ---- counts ------------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;
  int n_search = 0, n_hit = 0, n_multi = 0;   // the reference's searches, hits, several matches
  bit started  = 1'b0;              // the first reset has been asserted
  integer seed = SEED;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("%t FAIL %s", $realtime, what);
  endtask

  // ---- reference: entries and the host outputs -------------------------------------------
  logic [15:0] r_data [16];         // as written (RD reads data & ~mask)
  logic [15:0] r_mask [16];
  bit          r_written [16];      // contents known to the bench
  bit   [15:0] r_valid;

  // expected host outputs
  bit          e_srch_valid, e_hit, e_wake, e_rd_valid, e_rd_known_only;
  bit   [3:0]  e_index;
  bit   [15:0] e_rd_data, e_rd_mask;

  // results in flight: due at the rise two cycles after their command
  typedef struct packed {
    bit          busy;
    logic [2:0]  op;
    bit          hit;
    bit   [3:0]  index;
    bit   [15:0] data, mask;
    bit          known_only;
  } res_t;
  res_t due [4];

  int cyc = 0;                      // CLK rises so far

  function automatic bit row_matches(input int r, input logic [15:0] key, input logic [15:0] kmask);
    // each bit: a stored don't care, a masked key bit, or the stored bit equal to the key bit
    row_matches = &(r_mask[r] | kmask | ~(r_data[r] ^ key));
  endfunction

  // ---- the host: one command a cycle, driven 1 ns after CLK rise ---------------------------
  bit   [2:0]  last_op = NOP;
  bit          pair_seen [NOPS][NOPS];

  task automatic issue(input logic [2:0] op, input logic [3:0] addr,
                       input logic [15:0] data, input logic [15:0] mask,
                       input logic [15:0] key, input logic [15:0] kmask);
    res_t res, old;
    @(posedge clk);
    #1;
    cmd_op = op; cmd_addr = addr; cmd_data = data; cmd_mask = mask;
    cmd_key = key; cmd_kmask = kmask;
    if (op < NOPS && last_op < NOPS) pair_seen[last_op][op] = 1'b1;
    last_op = op;
    // the reference, in command order
    res = '0;
    res.busy = 1'b1;
    res.op = op;
    case (op)
      WRITE: begin
        r_data[addr] = data; r_mask[addr] = mask; r_written[addr] = 1'b1; r_valid[addr] = 1'b1;
      end
      READ: begin
        if (r_written[addr]) begin
          res.data = r_data[addr] & ~r_mask[addr];
          res.mask = r_mask[addr];
        end else if (POWERUP == 1) begin
          res.data = 16'h0000;          // a cell of don't care (0, 0) reads RD = 0, RM = 1
          res.mask = 16'hffff;
        end else begin
          res.known_only = 1'b1;        // random power-up contents: any known value
        end
      end
      SEARCH: begin
        int n;
        n = 0;
        for (int r = 15; r >= 0; r--)
          if (r_valid[r] && row_matches(r, key, kmask)) begin
            res.hit = 1'b1;
            res.index = 4'(r);
            n++;
          end
        n_search++;
        if (n > 0) n_hit++;
        if (n > 1) n_multi++;
      end
      INVAL:    r_valid[addr] = 1'b0;
      INVALALL: r_valid = '0;
      default:  ;
    endcase
    old = due[(cyc + 2) % 4];
    if (old.busy) fail("bench: two results due in one cycle");
    due[(cyc + 2) % 4] = res;
  endtask

  function automatic logic [15:0] rnd16();
    rnd16 = $random(seed);
  endfunction

  task automatic nop(input int n = 1);
    repeat (n) issue(NOP, 4'd0, rnd16(), rnd16(), rnd16(), rnd16());
  endtask
  task automatic wr(input logic [3:0] a, input logic [15:0] d, input logic [15:0] m);
    issue(WRITE, a, d, m, rnd16(), rnd16());
  endtask
  task automatic rd(input logic [3:0] a);
    issue(READ, a, rnd16(), rnd16(), rnd16(), rnd16());
  endtask
  task automatic sr(input logic [15:0] k, input logic [15:0] km);
    issue(SEARCH, 4'(rnd16()), rnd16(), rnd16(), k, km);
  endtask
  task automatic inv(input logic [3:0] a);
    issue(INVAL, a, rnd16(), rnd16(), rnd16(), rnd16());
  endtask

  // ---- checks ------------------------------------------------------------------------------
  task automatic known(input string name, input logic [15:0] v);
    checks++;
    if (^v === 1'bx) fail($sformatf("%s unknown (%b)", name, v));
  endtask

  task automatic all_known();
    known("srch_valid", srch_valid); known("srch_hit", srch_hit);
    known("srch_index", srch_index); known("wake", wake);
    known("rd_valid", rd_valid); known("rd_data", rd_data); known("rd_mask", rd_mask);
    known("march", {march_busy, march_done, march_pass, march_row, march_bit});
    known("WE", WE); known("RE", RE); known("SE", SE); known("A", A);
    known("WD", WD); known("WM", WM); known("K", K); known("KM", KM);
  endtask

  task automatic expect1(input string name, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got !== want) fail($sformatf("%s = %h, expected %h (cycle %0d)", name, got, want, cyc));
  endtask

  res_t now_due;
  always @(posedge clk) begin : check_rise
    cyc++;
    if (!started) disable check_rise;
    // the macro's operation, one-hot or idle, at its latches' closing edge
    checks++;
    if ((WE + RE + SE) > 1 || ^{WE, RE, SE} === 1'bx)
      fail($sformatf("WE RE SE = %b%b%b at CLK rise", WE, RE, SE));
    #2;
    // results due now, in command order
    now_due = due[cyc % 4];
    if (now_due.busy) begin
      due[cyc % 4] = '0;
      case (now_due.op)
        SEARCH: begin
          e_srch_valid = 1'b1; e_hit = now_due.hit; e_index = now_due.index;
          if (now_due.hit) e_wake = 1'b1;
        end
        READ: begin
          e_rd_valid = 1'b1; e_rd_data = now_due.data; e_rd_mask = now_due.mask;
          e_rd_known_only = now_due.known_only;
        end
        WAKECLR: e_wake = 1'b0;
        default: ;
      endcase
    end
    all_known();
    expect1("srch_valid", srch_valid, e_srch_valid);
    expect1("srch_hit", srch_hit, e_hit);
    expect1("srch_index", srch_index, e_index);
    expect1("wake", wake, e_wake);
    expect1("rd_valid", rd_valid, e_rd_valid);
    if (!e_rd_known_only) begin
      expect1("rd_data", rd_data, e_rd_data);
      expect1("rd_mask", rd_mask, e_rd_mask);
    end
    e_srch_valid = 1'b0;
    e_rd_valid = 1'b0;
  end

  always @(negedge clk) begin
    #2;
    if (started) all_known();
  end

  // the macro's inputs: changed only while CLK is low, settled T_SETUP before each rise
  realtime t_change = -1.0e9;
  always @(WE, RE, SE, A, WD, WM, K, KM) begin
    t_change = $realtime;
    checks++;
    if (clk !== 1'b0 && started)
      fail("macro input changed while CLK is high");
  end
  always @(posedge clk) begin
    checks++;
    if (started && $realtime - t_change < T_SETUP)
      fail($sformatf("macro input changed %0.3f ns before CLK rise", $realtime - t_change));
  end

  // ---- reset: the host's reference of the outputs goes to the reset values at once -------
  // asserted at once when now is set (at power-up, before the first CLK fall), else delay ns
  // after a CLK rise; held for n rises; released 1 ns after a rise
  task automatic reset_for(input int n, input bit now = 1'b0, input real delay = 1.0);
    if (!now) begin
      @(posedge clk);
      #(delay);
    end
    rst_n = 1'b0;
    started = 1'b1;
    cmd_op = 'x; cmd_addr = 'x; cmd_data = 'x; cmd_mask = 'x; cmd_key = 'x; cmd_kmask = 'x;
    r_valid = '0;
    for (int i = 0; i < 4; i++) due[i] = '0;
    e_srch_valid = 0; e_hit = 0; e_index = 0; e_wake = 0;
    e_rd_valid = 0; e_rd_data = 0; e_rd_mask = 0; e_rd_known_only = 0;
    repeat (n) @(posedge clk);
    #1;
    rst_n = 1'b1;
    cmd_op = NOP;
    last_op = NOP;
    // the release reaches the flops at the second CLK fall; commands before it are lost
    @(posedge clk);
  endtask

  always @(mac.hold_bad) fail("the model reports a hold violation");

  // ---- the march self-test -------------------------------------------------------------------
  // Host commands while the march runs are ignored; no result is given for its own ops; every
  // row holds MARCH_LAST after it, and none is valid.
  localparam int MARCH_CYCLES = 4000;

  task automatic drive(input logic [2:0] op, input logic [3:0] addr, input logic [15:0] value);
    @(posedge clk);
    #1;
    cmd_op = op; cmd_addr = addr; cmd_data = value; cmd_mask = 16'h0000;
    cmd_key = value; cmd_kmask = 16'h0000;
  endtask

  task automatic march_run();
    int n;
    issue(MARCH, 4'd0, rnd16(), rnd16(), rnd16(), rnd16());
    r_valid = '0;
    drive(WRITE, 4'd3, 16'h1234);
    drive(SEARCH, 4'd0, 16'h1234);
    drive(NOP, 4'd0, 16'h0000);
    n = 0;
    while (march_done !== 1'b1 && n < MARCH_CYCLES) begin
      @(posedge clk);
      n++;
    end
    #2;
    checks++;
    if (march_done !== 1'b1) fail($sformatf("the march not done in %0d cycles", MARCH_CYCLES));
    checks++;
    if (march_pass !== 1'b1)
      fail($sformatf("the march failed on the fault-free model: row %0d bit %0d", march_row,
                     march_bit));
    for (int r = 0; r < 16; r++) begin
      r_data[r] = MARCH_LAST; r_mask[r] = '0; r_written[r] = 1'b1;
    end
    last_op = NOP;
    sr(16'h1234, 16'h0000);         // the WRITE during the march was not taken: no hit
    sr(16'h0000, 16'hFFFF);
    rd(4'd3);
    rd(4'd12);
    nop(2);
  endtask

  // ---- stimulus ------------------------------------------------------------------------------

  // a key aimed at row r: its data with nflip cared bits inverted
  function automatic logic [15:0] key_for(input int r, input int nflip);
    logic [15:0] k;
    k = r_data[r];
    for (int i = 0; i < nflip; i++) k = k ^ (16'h0001 << ($unsigned($random(seed)) % 16));
    key_for = k;
  endfunction

  function automatic logic [15:0] sparse_mask();
    // each bit a don't care with probability 1/8; now and then all cared or all don't care
    int u;
    u = $unsigned($random(seed)) % 16;
    if (u == 0) sparse_mask = 16'hffff;
    else if (u < 5) sparse_mask = 16'h0000;
    else sparse_mask = rnd16() & rnd16() & rnd16();
  endfunction

  task automatic directed();
    // power-up contents: rows never written, which the model at POWERUP = 1 holds as don't
    // cares matching every key, must not hit
    sr(16'h1234, 16'h0000);
    sr(16'h0000, 16'hffff);
    rd(4'd7);
    nop(2);
    // one entry: exact match, single-bit misses on both polarities, key mask, no match
    wr(4'd5, 16'hA5C3, 16'h0000);
    sr(16'hA5C3, 16'h0000);         // hit 5, although rows 0..4 hold power-up contents
    sr(16'hA5C2, 16'h0000);         // bit 0: stored 1, key 0
    sr(16'hA5D3, 16'h0000);         // bit 4: stored 0, key 1
    sr(16'hA5C2, 16'h0001);         // the missing bit masked in the key
    rd(4'd5);
    // stored don't cares
    wr(4'd9, 16'h00F0, 16'h0F00);
    sr(16'h0AF0, 16'h0000);         // hit 9 through its don't cares
    sr(16'h0AF1, 16'h0000);         // no match
    rd(4'd9);                       // RD = 00F0 & ~0F00, RM = 0F00
    // several matches: the lowest valid row wins
    wr(4'd12, 16'hBEEF, 16'h0000);
    wr(4'd3,  16'hBEE0, 16'h000F);
    wr(4'd14, 16'h0000, 16'hFFFF);  // all don't care: matches every key
    sr(16'hBEEF, 16'h0000);         // rows 3, 12, 14: index 3
    inv(4'd3);
    sr(16'hBEEF, 16'h0000);         // rows 12, 14: index 12
    inv(4'd12);
    sr(16'hBEEF, 16'h0000);         // row 14
    inv(4'd14);
    sr(16'hBEEF, 16'h0000);         // no valid row matches
    rd(4'd3);                       // an invalidated row keeps its contents
    // every row written, each with its own entry, then found one by one
    for (int r = 0; r < 16; r++) wr(4'(r), {4'(r), 4'(15 - r), 8'(r * 37)}, 16'h0000);
    for (int r = 15; r >= 0; r--) sr({4'(r), 4'(15 - r), 8'(r * 37)}, 16'h0000);
    for (int r = 0; r < 16; r++) rd(4'(r));
    issue(WAKECLR, 0, 0, 0, 0, 0);
    sr(16'hFFFF, 16'h0000);         // no match: wake stays low
    sr(16'h0000, 16'hFFFF);         // every valid row: index 0, wake
    issue(INVALALL, 0, 0, 0, 0, 0);
    sr(16'h0000, 16'hFFFF);         // nothing valid
    nop(2);
  endtask

  // every ordered pair of commands, back to back on one row, with a key aimed at it
  task automatic pairs();
    for (int a = 0; a < NOPS; a++)
      for (int b = 0; b < NOPS; b++) begin
        int r;
        logic [15:0] d1, d2;
        r  = (a * NOPS + b) % 16;
        d1 = rnd16();
        d2 = rnd16();
        wr(4'(r), d1, 16'h0000);
        wr(4'((r + 1) % 16), d1, 16'h0000);   // a second row that matches the same key
        // the first command writes d2 or looks for d1 (the row's contents before it); the
        // second writes ~d2 or looks for d2 (the contents after a first WRITE)
        one(a, r, d2, d1);
        one(b, r, ~d2, d2);
        nop(1);
      end
  endtask

  // one command on row r: a WRITE writes d, a SEARCH looks for k
  task automatic one(input int op, input int r, input logic [15:0] d, input logic [15:0] k);
    case (op)
      WRITE:   wr(4'(r), d, 16'h0000);
      READ:    rd(4'(r));
      SEARCH:  sr(k, 16'h0000);
      INVAL:   inv(4'(r));
      default: issue(3'(op), 4'(r), d, 16'h0000, k, 16'h0000);
    endcase
  endtask

  task automatic random_commands(input int n);
    for (int i = 0; i < n; i++) begin
      int u, r;
      u = $unsigned($random(seed)) % 100;
      r = $unsigned($random(seed)) % 16;
      if (u < 22) begin
        // a write; now and then a copy of another row, so that searches match several
        if ($unsigned($random(seed)) % 4 == 0 && r_written[(r + 5) % 16])
          wr(4'(r), r_data[(r + 5) % 16], r_mask[(r + 5) % 16]);
        else
          wr(4'(r), rnd16(), sparse_mask());
      end else if (u < 37) rd(4'(r));
      else if (u < 72) begin
        if (r_written[r]) sr(key_for(r, $unsigned($random(seed)) % 3), sparse_mask());
        else sr(rnd16(), sparse_mask());
      end else if (u < 80) inv(4'(r));
      else if (u < 82) issue(INVALALL, 4'(r), rnd16(), rnd16(), rnd16(), rnd16());
      else if (u < 88) issue(WAKECLR, 4'(r), rnd16(), rnd16(), rnd16(), rnd16());
      else nop(1);
    end
  endtask

  int hits = 0, searches = 0;       // results seen on the host outputs
  always @(posedge clk) begin
    #3;
    if (srch_valid === 1'b1) begin
      searches++;
      if (srch_hit === 1'b1) hits++;
    end
  end

  initial begin
    for (int r = 0; r < 16; r++) begin
      r_written[r] = 1'b0; r_data[r] = '0; r_mask[r] = '0;
    end
    for (int i = 0; i < 4; i++) due[i] = '0;
    // power-up: reset asserted before the first CLK fall, so that the macro never closes its
    // latches on unknown WE, RE, SE (it would take them as a write to an unknown row)
    rst_n = 1'bx;
    #1;
    reset_for(3, 1'b1);
    directed();
    pairs();
    // a reset in mid-run: every valid bit cleared, the macro's contents kept
    nop(3);
    reset_for(2);
    sr(16'h0000, 16'hFFFF);         // every row holds an entry, none is valid: no hit
    rd(4'd0);
    nop(2);
    // a reset 0.5 ns after the CLK rise of a write, inside the macro's hold window
    wr(4'd6, 16'h3C5A, 16'h0000);
    reset_for(2, 1'b0, 0.5);
    rd(4'd6);
    nop(2);
    march_run();
    random_commands(NRAND);
    nop(4);
    // coverage
    for (int a = 0; a < NOPS; a++)
      for (int b = 0; b < NOPS; b++) begin
        checks++;
        if (!pair_seen[a][b]) fail($sformatf("commands %0d then %0d never issued back to back", a, b));
      end
    if (checks < MIN_CHECKS) fail($sformatf("only %0d checks made", checks));
    checks++;
    if (n_hit == 0 || n_hit == n_search || n_multi == 0)
      fail("the searches never hit, never missed, or never matched several rows");
    checks++;
    if (searches != n_search || hits != n_hit)
      fail($sformatf("%0d search results with %0d hits seen, %0d and %0d issued",
                     searches, hits, n_search, n_hit));
    $display("tb_wrap: POWERUP %0d, seed %0d, %0d cycles, %0d checks, %0d searches, %0d hits, %0d with several matches",
             POWERUP, SEED, cyc, checks, n_search, n_hit, n_multi);
    $display("failures = %0d", failures);
    $display("tb_wrap done");
    $finish;
  end

endmodule
