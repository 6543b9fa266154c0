// tcam16x16: real-number model of the 16-entry x 16-bit ternary CAM macro (IHP SG13G2, sg13_lv).
//
// Pins and behaviour as the transistor top cells/tcam16x16.spice (Architecture, Pins and Storage
// encoding); timing from equations in `real` arithmetic whose parameters come from block runs
// of the transistors at one corner (the model bench). Not synthesisable; Icarus runs it (-g2012).
//
// Behaviour
//   CLK rise : the input latches close on WE, RE, SE, A, WD, WM, K, KM (one-hot operation, none =
//              idle). Write: (X, Y) of row A := (NOR(WD, WM), NOR(not WD, WM)).
//              Search: SL = K & ~KM, SLB = ~K & ~KM; row r misses in n_r bits; MISS[r] goes to
//              1 at t_search(n_r) after CLK rise, a matching row to 0 at t_match, the deadline
//              MLD and the latch's match side. Until then MISS keeps its last value, so a
//              repeated miss or match leaves it still.
//   CLK fall : the MISS latches close and hold through the low phase until the next search.
//              Read: RD = Y, RM = XNOR(X, Y) of row A, valid T_RD after CLK fall, held until the
//              next read.
//   Power-up : the contents are unknown (x) unless POWERUP says otherwise; so are RD, RM, MISS.
// Whatever the model can't decide it drives as x: an input unknown or changing inside its setup
// and hold window, two operations at once, an evaluate too short for a row to resolve.
//
// Timing, from the CLK rise at the pin, at supply VDD and temperature TEMP:
//   t_search(n) = max(T_SL g + C_ML (VDD - v_trip) / (n i_stack) + T_SA g,  T_MLE g)
//   t_match     = (T_MLD + T_LATCH_MATCH) g
//   g           = (VDD / VREF) law_G(VREF, TREF) / law_G(VDD, TEMP)    a gate's delay, as C V / I
//   i_stack     = I_STK law_S(VDD, TEMP) / law_S(VREF, TREF)           one stack, ML at vdd/2
//   v_trip      = V_TRP + K_TRP (VDD - VREF)
//   law(V, T)   = (T / TREF)^-MU_EX (V - VT0 - KVT (T - TREF))^ALPHA,  T in kelvin
// law_S is one compare stack's current (ML at half the supply), law_G a gate's effective current
// (a kit NMOS and PMOS); each is fitted over 0.95..1.45 V and -20..85 C at the extraction corner.
// The searchline delay T_SL is measured on SL and taken for SLB too (sldrv draws both line
// drivers alike); the keeper's fight is inside C_ML, measured under one stack's current. Not
// modelled: the trip's temperature dependence and C_ML's dependence on the supply. A miss that
// comes after t_match races the open match side: MISS is x from t_match until t_search(n). The
// model bench compares this model with the transistors on both miss paths and on the match at
// each corner it runs, once with the parameters it measures and once with the defaults below.
`timescale 1ns / 1ps

module tcam16x16 #(
  // ---- operating point: the only parameters that a bench of the wrapper sets ------------------
  parameter real VDD   = 1.2,      // V, VDD = VDDA
  parameter real TEMP  = 27.0,     // C
  // ---- block parameters, measured on the transistors at (VREF, TREF) -------------------------
  // Defaults: the figures of the model bench at tt (`signoff sim signoff/tcam.toml model --corner
  // tt`: dun_tcam.modelbench, extracted tcam_row4, cells 4..15 of the row schematic), so that a
  // bench that sets nothing else gets typical timing. Each name below is printed by that bench
  // (in brackets, with its unit).
  parameter real VREF  = 1.2,      // V, supply of the block runs
  parameter real TREF  = 27.0,     // C, temperature of the block runs
  parameter real T_SL    = 0.5102,     // ns, CLK pin at vdd/2 to SL at vdd/2: ctrl + sldrv [t_sl_ns]
  parameter real T_MLE   = 0.2704,     // ns, CLK pin at vdd/2 to MLE at vdd/2, the MISS latch's
                                       //     miss side opening [t_mle_ns]
  parameter real T_MLD   = 1.369,      // ns, CLK pin at vdd/2 to MLDB falling through vdd/2: the
                                       //     deadline, the latch's match side opening [t_mld_ns]
  parameter real T_LATCH_MATCH = 0.2225, // ns, MLDB falling through vdd/2 to a matching row's MISS
                                       //     pin falling through vdd/2: latch, output inverter
                                       //     and buffer [t_latch_match_ns]
  parameter real I_STK   = 54.51e-6,   // A, one compare stack, gates at vdd, ML at vdd/2 [i_stack_ua]
  parameter real C_ML    = 39.94e-15,  // F, matchline from vdd - 0.1 V to the trip under one
                                       //    stack's current: cells, wire, mlpre, mlsa and the
                                       //    keeper's fight [c_ml_ff]
  parameter real V_TRP   = 0.6452,     // V, sense trip of mlsa: its sense inverter's switching
                                       //    point [v_trip_v]
  parameter real K_TRP   = 0.5453,     // V/V, slope of the trip against the supply [k_trip]
  parameter real T_SA    = 0.2943,     // ns, ML falling through the trip to the MISS pin at vdd/2:
                                       //     sense inverter, output latch and buffer [t_sa_ns]
  // drive law of one compare stack, ML at half the supply (law_S below)
  parameter real VT0     = 0.6163,     // V [vt0_v]
  parameter real KVT     = -0.6382e-3, // V/K [kvt_mv_per_k]
  parameter real ALPHA   = 1.524,      // [alpha]
  parameter real MU_EX   = 0.7383,     // [mu_ex]
  // drive law of a gate, a kit NMOS and PMOS's effective current (law_G): scales T_SL, T_MLE,
  // T_SA, T_MLD, T_LATCH_MATCH and T_RD
  parameter real VT0_G   = 0.5667,     // V [vt0_g_v]
  parameter real KVT_G   = -0.5842e-3, // V/K [kvt_g_mv_per_k]
  parameter real ALPHA_G = 1.577,      // [alpha_g]
  parameter real MU_EX_G = 0.5558,     // [mu_ex_g]
  // ---- the read path and the input latches, not measured by the model bench: the Datasheet's
  // pin timing (make timing, block runs of characterisation/timing.toml, extracted core)
  parameter real T_RD  = 0.70,     // ns, CLK fall to RD (either edge) and RM falling at tt
                                   // (t_read: 0.70 ns at tt, 1.16 ns at ss 1.08 V -20 C), scaled
                                   // by the gate law. RM rising was not run.
  parameter real T_SU  = 0.50,     // ns, input setup to CLK rise: the datasheet's limit (worst
                                   // run 0.01 ns, SE at ss -20 C)
  parameter real T_HD  = 1.00,     // ns, input hold after CLK rise: the datasheet's limit (worst
                                   // run 0.40 ns, K at ss -20 C)
  // ---- power-up contents: 0 unknown (x), 1 every cell don't care (0, 0), 2 random (SEED) ------
  parameter int  POWERUP = 0,
  parameter int  SEED    = 1
) (
  input  wire        CLK,
  input  wire        WE,
  input  wire        RE,
  input  wire        SE,
  input  wire [3:0]  A,
  input  wire [15:0] WD,
  input  wire [15:0] WM,
  input  wire [15:0] K,
  input  wire [15:0] KM,
  output reg  [15:0] RD,
  output reg  [15:0] RM,
  output reg  [15:0] MISS
);

  // ---- equations -----------------------------------------------------------------------
  // A drive law: mobility (T/TREF)^-mu_ex, in kelvin, times the overdrive to the power alpha.
  // Returns 0 where there is no overdrive (the operating point is checked below).
  function automatic real law(input real v, input real t, input real vt0, input real kvt,
                              input real alpha, input real mu_ex);
    real ov;
    ov = v - vt0 - kvt * (t - TREF);
    law = (ov > 0.0) ? ((t + 273.15) / (TREF + 273.15)) ** (-mu_ex) * ov ** alpha : 0.0;
  endfunction

  // a gate's delay scales as C V / I: the block delays at (VDD, TEMP) over those at (VREF, TREF)
  function automatic real gate_scale();
    gate_scale = (VDD / VREF) * law(VREF, TREF, VT0_G, KVT_G, ALPHA_G, MU_EX_G)
                 / law(VDD, TEMP, VT0_G, KVT_G, ALPHA_G, MU_EX_G);
  endfunction

  // one stack's current with ML at vdd/2 (its gates, storage node and searchline, at VDD)
  function automatic real i_stack();
    i_stack = I_STK * law(VDD, TEMP, VT0, KVT, ALPHA, MU_EX)
              / law(VREF, TREF, VT0, KVT, ALPHA, MU_EX);
  endfunction

  // the sense trip moves with the supply by the slope that the trip deck measured
  function automatic real v_trip();
    v_trip = V_TRP + K_TRP * (VDD - VREF);
  endfunction

  // matchline fall from the precharge level VDDA to the trip through n stacks: charge over current
  function automatic real t_ml(input int n);
    t_ml = C_ML * (VDD - v_trip()) / (n * i_stack()) * 1e9;   // s -> ns
  endfunction

  function automatic real t_mle();
    t_mle = T_MLE * gate_scale();
  endfunction

  // CLK rise to MISS of a matching row: the deadline MLD, then the latch's match side
  function automatic real t_match();
    t_match = (T_MLD + T_LATCH_MATCH) * gate_scale();
  endfunction

  // CLK rise to MISS of a row that misses in n bits: searchline, matchline to the trip, sense
  // inverter, latch and pin buffer; never before the latch's miss side opens
  function automatic real t_search(input int n);
    real t;
    t = T_SL * gate_scale() + t_ml(n) + T_SA * gate_scale();
    t_search = (t > t_mle()) ? t : t_mle();
  endfunction

  function automatic real t_rd();
    t_rd = T_RD * gate_scale();
  endfunction

  // the operating point must leave both laws an overdrive, else every delay is meaningless
  initial begin
    if (law(VDD, TEMP, VT0, KVT, ALPHA, MU_EX) <= 0.0 ||
        law(VDD, TEMP, VT0_G, KVT_G, ALPHA_G, MU_EX_G) <= 0.0 ||
        law(VREF, TREF, VT0, KVT, ALPHA, MU_EX) <= 0.0 ||
        law(VREF, TREF, VT0_G, KVT_G, ALPHA_G, MU_EX_G) <= 0.0 || VDD <= v_trip())
      $fatal(1, "tcam16x16: no drive at VDD = %0.3f V, TEMP = %0.1f C", VDD, TEMP);
  end

  // ---- storage ---------------------------------------------------------------------------
  logic [15:0] X [16];
  logic [15:0] Y [16];

  integer seed = SEED;
  initial begin
    RD = 'x;
    RM = 'x;
    MISS = 'x;
    for (int r = 0; r < 16; r++) begin
      case (POWERUP)
        1: begin X[r] = '0; Y[r] = '0; end
        2: begin X[r] = $random(seed); Y[r] = $random(seed); end
        default: begin X[r] = 'x; Y[r] = 'x; end
      endcase
    end
  end

  // ---- input latches: setup and hold ---------------------------------------------------------
  wire [70:0] ins = {WE, RE, SE, A, WD, WM, K, KM};
  realtime t_in = -1.0e9;   // last change of any input
  realtime t_rise = -1.0e9; // last CLK rise
  logic [70:0] ins_rise;     // the inputs as the latches closed on them
  logic [70:0] hold_bits;    // inputs that changed inside the hold window of this rise
  event hold_bad;
  always @(ins) begin
    t_in = $realtime;
    if ($realtime - t_rise < T_HD && CLK === 1'b1 && t_rise >= 0) begin
      hold_bits = hold_bits | (ins ^ ins_rise);
      -> hold_bad;
    end
  end

  logic       op_we, op_re, op_se;
  logic [3:0] op_a;
  logic [15:0] op_wd, op_wm, op_k, op_km;
  int unsigned cyc = 0;      // evaluate count; tags scheduled MISS events

  always @(posedge CLK) begin
    t_rise = $realtime;
    hold_bits = '0;
    ins_rise = ins;
    cyc++;
    {op_we, op_re, op_se, op_a, op_wd, op_wm, op_k, op_km} = ins;
    if ($realtime - t_in < T_SU) begin
      $display("%t tcam16x16: setup violation (%0.3f ns < %0.3f ns)", $realtime,
               $realtime - t_in, T_SU);
      {op_we, op_re, op_se, op_a, op_wd, op_wm, op_k, op_km} = 'x;
    end
    if ((op_we + op_re + op_se) > 1) begin
      $display("%t tcam16x16: more than one operation at once", $realtime);
      {op_we, op_re, op_se} = 'x;
    end
    if (op_we !== 1'b0) write_row();
    if (op_se !== 1'b0) search();
  end

  // a hold violation corrupts what the latches closed on: each input that changed inside the
  // window is held as x. A write is redone with those bits; a search's scheduled MISS updates
  // are dropped (a new tag) and MISS is x; a read returns x at CLK fall (read_row).
  always @(hold_bad) begin
    logic [70:0] v;
    $display("%t tcam16x16: hold violation", $realtime);
    v = {op_we, op_re, op_se, op_a, op_wd, op_wm, op_k, op_km};
    for (int i = 0; i < 71; i++) if (hold_bits[i]) v[i] = 1'bx;
    {op_we, op_re, op_se, op_a, op_wd, op_wm, op_k, op_km} = v;
    if (op_we !== 1'b0) write_row();
    if (op_se !== 1'b0) begin
      cyc++;
      MISS = 'x;
    end
  end

  task automatic write_row();
    logic [15:0] x, y;
    x = ~(op_wd | op_wm);
    y = ~(~op_wd | op_wm);
    for (int r = 0; r < 16; r++) begin
      if (op_we === 1'b1 && op_a === r[3:0]) begin
        X[r] = x; Y[r] = y;
      end else if (op_we !== 1'b0 && (^op_a === 1'bx || op_a === r[3:0])) begin
        X[r] = 'x; Y[r] = 'x;   // the write may or may not have hit this row
      end
    end
  endtask

  // ---- search ------------------------------------------------------------------------------
  real t_done [16];  // this search's time, from CLK rise, at which each row's MISS is final

  task automatic search();
    logic [15:0] sl, slb, miss_bits;
    int n, c;
    sl  = op_k & ~op_km;
    slb = ~op_k & ~op_km;
    c = cyc;
    for (int r = 0; r < 16; r++) begin
      miss_bits = (X[r] & sl) | (Y[r] & slb);
      n = 0;
      for (int b = 0; b < 16; b++) if (miss_bits[b] === 1'b1) n++;
      t_done[r] = (n > 0) ? t_search(n) : t_match();
      if (op_se !== 1'b1) resolve(r, c, t_mle(), 1'bx);
      else if (n > 0) begin
        if (t_match() < t_search(n))
          resolve(r, c, t_match(), 1'bx);       // match side open, ML still above the trip
        resolve(r, c, t_search(n), 1'b1);
      end else if (^miss_bits === 1'bx) resolve(r, c, t_mle(), 1'bx);
      else resolve(r, c, t_match(), 1'b0);
    end
  endtask

  // drive MISS[r] := v at t after this cycle's CLK rise, if the MISS latch is still open then
  // (a row that has not resolved when CLK falls is held as x, below). Each event is a delayed
  // non-blocking update of the row's tag {cycle, value}, so that none blocks the next search.
  logic [32:0] tag [16];
  task automatic resolve(input int r, input int c, input real t, input logic v);
    tag[r] <= #(t) {c[31:0], v};
  endtask
  for (genvar g = 0; g < 16; g++) begin : row
    always @(tag[g]) if (tag[g][32:1] == cyc && CLK === 1'b1) MISS[g] = tag[g][0];
  end

  // a row that has not reached its final value when CLK falls (the MISS latch closes) is held x
  always @(negedge CLK) begin
    if (op_se !== 1'b0) begin
      for (int r = 0; r < 16; r++) begin
        if ($realtime - t_rise < t_done[r]) MISS[r] = 1'bx;
      end
    end
    if (op_re !== 1'b0) read_row();
  end

  // ---- read ----------------------------------------------------------------------------------
  task automatic read_row();
    logic [15:0] rd, rm;
    if (op_re === 1'b1 && ^op_a !== 1'bx) begin
      rd = Y[op_a];
      rm = ~(X[op_a] ^ Y[op_a]);
    end else begin
      rd = 'x; rm = 'x;
    end
    RD = 'x; RM = 'x;       // the read sense amplifiers resolve
    RD <= #(t_rd()) rd;
    RM <= #(t_rd()) rm;
  endtask

endmodule
