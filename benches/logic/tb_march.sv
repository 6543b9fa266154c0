// tb_march: the wrapper's march self-test around the macro's real-number model, with defects
// injected by the bench into the model's storage and onto its RD, RM and MISS pins.
`timescale 1ns / 1ps

module tb_march;
  parameter int  POWERUP = 0;       // the model's power-up contents
  parameter int  SEED    = 1;
  parameter real VDD     = 1.2;     // the model's operating point
  parameter real TEMP    = 27.0;
  parameter bit  DEFECTS = 1'b1;    // 0: the fault-free runs only
  localparam real TCK = 20.0;
  localparam int  MARCH_CYCLES = 3200;

  localparam logic [2:0] NOP = 3'd0, MARCH = 3'd7;

  // ---- the wrapper, the model and the defect shim between them -----------------------------
  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [2:0]  cmd_op = NOP;
  logic [3:0]  cmd_addr = '0;
  logic [15:0] cmd_data = '0, cmd_mask = '0, cmd_key = '0, cmd_kmask = '0;

  always #(TCK / 2) clk = ~clk;

  wire         srch_valid, srch_hit, wake, rd_valid;
  wire         march_busy, march_done, march_pass;
  wire  [3:0]  march_row, march_bit, srch_index;
  wire  [15:0] rd_data, rd_mask;
  wire         WE, RE, SE;
  wire  [3:0]  A;
  wire  [15:0] WD, WM, K, KM;
  wire  [15:0] RD, RM, MISS;        // at the wrapper
  wire  [15:0] RD_m, RM_m, MISS_m;  // at the model

  logic [15:0] rd_on = '0, rd_value = '0, rm_value = '0;
  logic [15:0] miss_on = '0, miss_value = '0;
  assign RD   = (RD_m & ~rd_on) | (rd_value & rd_on);
  assign RM   = (RM_m & ~rd_on) | (rm_value & rd_on);
  assign MISS = (MISS_m & ~miss_on) | (miss_value & miss_on);

  tcam_wrap dut (
    .clk(clk), .rst_n(rst_n),
    .cmd_op(cmd_op), .cmd_addr(cmd_addr), .cmd_data(cmd_data), .cmd_mask(cmd_mask),
    .cmd_key(cmd_key), .cmd_kmask(cmd_kmask),
    .srch_valid(srch_valid), .srch_hit(srch_hit), .srch_index(srch_index), .wake(wake),
    .rd_valid(rd_valid), .rd_data(rd_data), .rd_mask(rd_mask),
    .march_busy(march_busy), .march_done(march_done), .march_pass(march_pass),
    .march_row(march_row), .march_bit(march_bit),
    .WE(WE), .RE(RE), .SE(SE), .A(A), .WD(WD), .WM(WM), .K(K), .KM(KM),
    .RD(RD), .RM(RM), .MISS(MISS));

  tcam16x16 #(.POWERUP(POWERUP), .SEED(SEED), .VDD(VDD), .TEMP(TEMP)) mac (
    .CLK(clk), .WE(WE), .RE(RE), .SE(SE), .A(A), .WD(WD), .WM(WM), .K(K), .KM(KM),
    .RD(RD_m), .RM(RM_m), .MISS(MISS_m));

  // ---- defects ---------------------------------------------------------------------------------
  // kinds
  localparam int STUCK = 0, TRANSITION = 1, COUPLING = 2, DECODER_NONE = 3, DECODER_TWO = 4,
                 STACK_OPEN = 5, STACK_SHORT = 6, MISS_STUCK = 7, KINDS = 8;
  string kind_name [KINDS] = '{"stuck_at", "transition", "coupling", "decoder_none",
                               "decoder_two", "stack_open", "stack_short", "miss_stuck"};

  // victim cell (r, c) and plane p (0 X, 1 Y); aggressor (ra, ca, pa); trigger edge (0 rise,
  // 1 fall) of a transition or coupling fault; forced value v; addresses a and b of a decoder
  typedef struct packed {
    int kind;
    int r, c, p;
    int ra, ca, pa;
    int edge_fall;
    int v;
    int a, b;
  } defect_t;

  localparam int MAX_DEFECTS = 1200;
  defect_t defects [MAX_DEFECTS];
  int      n_defects = 0;

  function automatic string plane(input int p);
    plane = p ? "Y" : "X";
  endfunction

  function automatic string edge_name(input int edge_fall);
    if (edge_fall) edge_name = "falling";
    else edge_name = "rising";
  endfunction

  function automatic string describe(input defect_t d);
    case (d.kind)
      STUCK:        describe = $sformatf("%s of cell (%0d, %0d) stuck at %0d", plane(d.p), d.r, d.c, d.v);
      TRANSITION:   describe = $sformatf("%s of cell (%0d, %0d) cannot %s", plane(d.p), d.r, d.c,
                                         d.edge_fall ? "fall" : "rise");
      COUPLING:     describe = $sformatf("%s of cell (%0d, %0d) %s forces %s of cell (%0d, %0d) to %0d",
                                         plane(d.pa), d.ra, d.ca, edge_name(d.edge_fall),
                                         plane(d.p), d.r, d.c, d.v);
      DECODER_NONE: describe = $sformatf("address %0d reaches no row", d.a);
      DECODER_TWO:  describe = $sformatf("address %0d reaches rows %0d and %0d", d.a, d.a, d.b);
      STACK_OPEN:   describe = $sformatf("compare stack %s of cell (%0d, %0d) stuck open", plane(d.p), d.r, d.c);
      STACK_SHORT:  describe = $sformatf("compare stack %s of cell (%0d, %0d) stuck conducting", plane(d.p), d.r, d.c);
      default:      describe = $sformatf("MISS[%0d] stuck at %0d", d.r, d.v);
    endcase
  endfunction

  task automatic add(input int kind, input int r, input int c, input int p, input int ra,
                     input int ca, input int pa, input int edge_fall, input int v, input int a,
                     input int b);
    defect_t d;
    d.kind = kind; d.r = r; d.c = c; d.p = p; d.ra = ra; d.ca = ca; d.pa = pa;
    d.edge_fall = edge_fall; d.v = v; d.a = a; d.b = b;
    defects[n_defects] = d;
    n_defects++;
  endtask

  // Inside one ternary cell, X rising can only come with Y written 0 (a write never makes
  // (1, 1)), so X rising forcing Y to 0 changes nothing; the same holds for Y rising on X.
  function automatic bit observable(input defect_t d);
    observable = !(d.kind == COUPLING && d.ra == d.r && d.ca == d.c && d.pa != d.p &&
                   !d.edge_fall && d.v == 0);
  endfunction

  // cells at both ends of every row and column, and four inside
  int cell_r [64], cell_c [64];
  int n_cells = 0;
  task automatic add_cell(input int r, input int c);
    cell_r[n_cells] = r; cell_c[n_cells] = c; n_cells++;
  endtask

  task automatic build();
    int ends [3] = '{0, 7, 14};
    for (int r = 0; r < 16; r++) begin add_cell(r, 0); add_cell(r, 15); end
    for (int c = 1; c < 15; c++) begin add_cell(0, c); add_cell(15, c); end
    add_cell(5, 7); add_cell(10, 9); add_cell(7, 3); add_cell(12, 12);
    for (int i = 0; i < n_cells; i++)
      for (int p = 0; p < 2; p++) begin
        add(STUCK, cell_r[i], cell_c[i], p, 0, 0, 0, 0, 0, 0, 0);
        add(STUCK, cell_r[i], cell_c[i], p, 0, 0, 0, 0, 1, 0, 0);
        add(TRANSITION, cell_r[i], cell_c[i], p, 0, 0, 0, 0, 0, 0, 0);
        add(TRANSITION, cell_r[i], cell_c[i], p, 0, 0, 0, 1, 0, 0, 0);
        add(STACK_OPEN, cell_r[i], cell_c[i], p, 0, 0, 0, 0, 0, 0, 0);
      end
    // neighbours: adjacent columns of one row and adjacent rows of one column, each way round,
    // X to X and Y to Y, every trigger edge and forced value
    foreach (ends[i])
      foreach (ends[j])
        for (int p = 0; p < 2; p++)
          for (int e = 0; e < 2; e++)
            for (int v = 0; v < 2; v++) begin
              int r, c;
              r = (ends[i] == 14) ? 15 : ends[i];
              c = ends[j];
              add(COUPLING, r, c + 1, p, r, c, p, e, v, 0, 0);
              add(COUPLING, r, c, p, r, c + 1, p, e, v, 0, 0);
              r = ends[i];
              c = (ends[j] == 14) ? 15 : ends[j];
              add(COUPLING, r + 1, c, p, r, c, p, e, v, 0, 0);
              add(COUPLING, r, c, p, r + 1, c, p, e, v, 0, 0);
            end
    // X and Y of one cell on each other
    foreach (ends[i])
      for (int p = 0; p < 2; p++)
        for (int e = 0; e < 2; e++)
          for (int v = 0; v < 2; v++)
            add(COUPLING, ends[i], ends[i] + 1, 1 - p, ends[i], ends[i] + 1, p, e, v, 0, 0);
    for (int a = 0; a < 16; a++) begin
      add(DECODER_NONE, 0, 0, 0, 0, 0, 0, 0, 0, a, 0);
      add(DECODER_TWO, 0, 0, 0, 0, 0, 0, 0, 0, a, a ^ 1);
      add(DECODER_TWO, 0, 0, 0, 0, 0, 0, 0, 0, a, a ^ 8);
      add(STACK_SHORT, a, a, 0, 0, 0, 0, 0, 0, 0, 0);
      add(STACK_SHORT, a, 15 - a, 1, 0, 0, 0, 0, 0, 0, 0);
      add(MISS_STUCK, a, 0, 0, 0, 0, 0, 0, 0, 0, 0);
      add(MISS_STUCK, a, 0, 0, 0, 0, 0, 0, 1, 0, 0);
    end
  endtask

  // ---- injection ---------------------------------------------------------------------------------
  bit      active = 1'b0;
  defect_t now;
  logic    last;                    // the victim's or aggressor's value after the last CLK rise
  logic [15:0] saved_x, saved_y;    // row a before this CLK rise (decoder_none)

  function automatic logic stored(input int r, input int c, input int p);
    stored = p ? mac.Y[r][c] : mac.X[r][c];
  endfunction

  task automatic store(input int r, input int c, input int p, input logic v);
    if (p) mac.Y[r][c] = v;
    else mac.X[r][c] = v;
  endtask

  task automatic activate(input defect_t d);
    now = d;
    active = 1'b1;
    case (d.kind)
      STUCK:      store(d.r, d.c, d.p, d.v[0]);
      TRANSITION: last = stored(d.r, d.c, d.p);
      COUPLING:   last = stored(d.ra, d.ca, d.pa);
      MISS_STUCK: begin miss_on[d.r] = 1'b1; miss_value[d.r] = d.v[0]; end
      default: ;
    endcase
  endtask

  task automatic deactivate();
    active = 1'b0;
    rd_on = '0;
    miss_on = '0;
  endtask

  function automatic bit edge_seen(input logic old_value, input logic new_value, input int edge_fall);
    edge_seen = edge_fall ? (old_value === 1'b1 && new_value === 1'b0) : (old_value === 1'b0 && new_value === 1'b1);
  endfunction

  // storage after the model's write at CLK rise; searches after the model's compare
  logic forced_miss;
  always @(posedge clk) if (active) begin
    #0.001;
    case (now.kind)
      STUCK: store(now.r, now.c, now.p, now.v[0]);
      TRANSITION: begin
        if (edge_seen(last, stored(now.r, now.c, now.p), now.edge_fall))
          store(now.r, now.c, now.p, last);
        last = stored(now.r, now.c, now.p);
      end
      COUPLING: begin
        if (edge_seen(last, stored(now.ra, now.ca, now.pa), now.edge_fall))
          store(now.r, now.c, now.p, now.v[0]);
        last = stored(now.ra, now.ca, now.pa);
      end
      DECODER_NONE:
        if (mac.op_we === 1'b1 && mac.op_a === now.a[3:0]) begin
          mac.X[now.a] = saved_x;
          mac.Y[now.a] = saved_y;
        end
      DECODER_TWO:
        if (mac.op_we === 1'b1 && mac.op_a === now.a[3:0]) begin
          mac.X[now.b] = mac.X[now.a];
          mac.Y[now.b] = mac.Y[now.a];
        end
      STACK_OPEN, STACK_SHORT:
        if (mac.op_se === 1'b1) begin
          logic [15:0] sl, slb, miss_x, miss_y;
          sl = mac.op_k & ~mac.op_km;
          slb = ~mac.op_k & ~mac.op_km;
          miss_x = mac.X[now.r] & sl;
          miss_y = mac.Y[now.r] & slb;
          if (now.p) miss_y[now.c] = 1'b0;
          else miss_x[now.c] = 1'b0;
          forced_miss = (now.kind == STACK_SHORT) ? 1'b1 : |(miss_x | miss_y);
          #4;                       // after the model's MISS has settled
          if (active) begin
            miss_on[now.r] = 1'b1;
            miss_value[now.r] = forced_miss;
          end
        end
      default: ;
    endcase
  end

  // reads of a decoder defect's address, from the CLK fall that starts the read
  always @(negedge clk) if (active) begin
    if (now.kind == DECODER_NONE) begin
      saved_x = mac.X[now.a];
      saved_y = mac.Y[now.a];
    end
    #0.001;
    if (mac.op_re === 1'b1 && (now.kind == DECODER_NONE || now.kind == DECODER_TWO)) begin
      if (mac.op_a !== now.a[3:0]) rd_on = '0;
      else if (now.kind == DECODER_NONE) begin
        // no wordline: both bitlines of each pair stay high and read as (0, 0)
        rd_on = '1; rd_value = '0; rm_value = '1;
      end else begin
        // two cells on each bitline pair: a 0 on either side wins
        logic [15:0] x, y;
        x = mac.X[now.a] & mac.X[now.b];
        y = mac.Y[now.a] & mac.Y[now.b];
        rd_on = '1; rd_value = y; rm_value = ~(x ^ y);
      end
    end
  end

  // ---- one march ------------------------------------------------------------------------------
  task automatic run_march(output bit finished, output bit passed, output int cycles);
    @(posedge clk);
    #1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    cmd_op = MARCH;
    @(posedge clk);
    #1;
    cmd_op = NOP;
    cycles = 0;
    while (march_done !== 1'b1 && cycles < MARCH_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    #2;
    finished = (march_done === 1'b1);
    passed = (march_pass === 1'b1);
  endtask

  // ---- the runs -----------------------------------------------------------------------------
  int false_fails = 0, clean_runs = 0, errors = 0;
  int detected [KINDS], total [KINDS], left_out [KINDS];
  int longest = 0, all_cycles = 0;

  task automatic clean_run(input string when);
    bit finished, passed;
    int cycles;
    string result;
    run_march(finished, passed, cycles);
    clean_runs++;
    if (!finished) result = "not done";
    else if (passed) result = "pass";
    else result = $sformatf("fail at row %0d bit %0d", march_row, march_bit);
    $display("march: fault-free run %s: %0d cycles, %s", when, cycles, result);
    if (!finished) errors++;
    else if (!passed) false_fails++;
    if (finished && cycles > longest) longest = cycles;
  endtask

  initial begin
    bit finished, passed;
    int cycles, n_detected, n_observable, n_left_out;
    for (int k = 0; k < KINDS; k++) begin detected[k] = 0; total[k] = 0; left_out[k] = 0; end
    clean_run("after power-up");
    if (DEFECTS) begin
      build();
      for (int i = 0; i < n_defects; i++) begin
        defect_t d;
        d = defects[i];
        if (!observable(d)) begin
          left_out[d.kind]++;
          $display("march: left out: %s: no write makes (1, 1), so X and Y never rise together",
                   describe(d));
          continue;
        end
        total[d.kind]++;
        activate(d);
        run_march(finished, passed, cycles);
        deactivate();
        all_cycles += cycles;
        if (!finished) begin
          errors++;
          $display("march: error: not done in %0d cycles with %s", MARCH_CYCLES, describe(d));
        end else if (!passed) detected[d.kind]++;
        else $display("march: escape: %s", describe(d));
      end
      clean_run("after the defects");
    end
    n_detected = 0; n_observable = 0; n_left_out = 0;
    for (int k = 0; k < KINDS; k++) begin
      n_detected += detected[k];
      n_observable += total[k];
      n_left_out += left_out[k];
      if (DEFECTS) begin
        $display("march: %s: %0d of %0d detected, %0d left out", kind_name[k], detected[k],
                 total[k], left_out[k]);
        $display("%s_detected = %0d", kind_name[k], detected[k]);
        $display("%s_defects = %0d", kind_name[k], total[k]);
      end
    end
    $display("march: %0d fault-free runs, the longest %0d cycles; %0d defects run, %0d cycles in all",
             clean_runs, longest, n_observable, all_cycles);
    $display("false_fails = %0d", false_fails);
    $display("errors = %0d", errors);
    if (DEFECTS) begin
      $display("detected = %0d", n_detected);
      $display("observable = %0d", n_observable);
      $display("left_out = %0d", n_left_out);
      $display("detected_pct = %0.2f", 100.0 * n_detected / n_observable);
    end
    $display("tb_march done");
    $finish;
  end

endmodule
