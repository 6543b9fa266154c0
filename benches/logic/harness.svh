// harness.svh: the wrapper tcam_wrap and the macro's model tcam16x16 wired pin to pin, with the
// wires between them; included by the logic benches (tb_wrap, tb_reset). The including module
// declares clk, rst_n, the cmd_* inputs and the parameters MODEL_POWERUP and MODEL_SEED.
  wire         srch_valid, srch_hit, wake, rd_valid;
  wire         march_busy, march_done, march_pass;
  wire  [3:0]  march_row, march_bit;
  wire  [3:0]  srch_index;
  wire  [15:0] rd_data, rd_mask;
  wire         WE, RE, SE;
  wire  [3:0]  A;
  wire  [15:0] WD, WM, K, KM, RD, RM, MISS;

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

  tcam16x16 #(.POWERUP(MODEL_POWERUP), .SEED(MODEL_SEED)) mac (
    .CLK(clk), .WE(WE), .RE(RE), .SE(SE), .A(A), .WD(WD), .WM(WM), .K(K), .KM(KM),
    .RD(RD), .RM(RM), .MISS(MISS));
