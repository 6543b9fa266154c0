// tcam_march: march self-test of the tcam16x16 macro, run through the macro's own pins.
//
// A MARCH command starts it. It first fills every row with all X or all Y set and searches with
// single-bit misses and masked matches on every column, then runs a ten-element march (March C-
// with the don't-care state added) over the solid and four column-stripe data backgrounds in
// both polarities. Each op is launched at CLK fall like a host command. Reads are checked at the
// second CLK rise after their launch, searches from MISS captured at the next fall; the first
// mismatch stops the march and its row and bit are kept.

module tcam_march (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        busy,
  output logic        we,
  output logic        re,
  output logic        se,
  output logic [3:0]  a,
  output logic [15:0] wd,
  output logic [15:0] wm,
  output logic [15:0] k,
  output logic [15:0] km,
  input  logic [15:0] RD,
  input  logic [15:0] RM,
  input  logic [15:0] MISS,
  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_row,
  output logic [3:0]  fail_bit
);

  typedef enum logic [2:0] {IDLE, START, FILL, SEARCH, MARCH, DRAIN, DONE} stage_t;

  // cell states written and read by the march
  localparam logic [1:0] NONE = 2'd0, S0 = 2'd1, S1 = 2'd2, SC = 2'd3;

  // check kinds
  localparam logic [1:0] CHK_NONE = 2'd0, CHK_READ = 2'd1, CHK_SEARCH = 2'd2;

  localparam int LAST_SEARCH = 32;   // a full match, then a miss and a masked match per column
  localparam int LAST_ELEMENT = 9;
  localparam int LAST_BACKGROUND = 4;

  stage_t      stage;
  logic        pol;
  logic [2:0]  background;
  logic [3:0]  element;
  logic [3:0]  row;
  logic        sub;                 // 0 the element's read, 1 its write
  logic [5:0]  search_index;
  logic        failed;

  // element table: {descending, read state, write state}
  function automatic logic [4:0] march_element(input logic [3:0] e);
    case (e)
      4'd0:    march_element = {1'b0, NONE, S0};
      4'd1:    march_element = {1'b0, S0, S1};
      4'd2:    march_element = {1'b0, S1, S0};
      4'd3:    march_element = {1'b1, S0, S1};
      4'd4:    march_element = {1'b1, S1, S0};
      4'd5:    march_element = {1'b0, S0, SC};
      4'd6:    march_element = {1'b1, SC, S1};
      4'd7:    march_element = {1'b0, S1, SC};
      4'd8:    march_element = {1'b1, SC, S0};
      default: march_element = {1'b0, S0, NONE};
    endcase
  endfunction

  // solid and column-stripe backgrounds of a 16-bit word
  function automatic logic [15:0] stripes(input logic [2:0] b);
    case (b)
      3'd1:    stripes = 16'h5555;
      3'd2:    stripes = 16'h3333;
      3'd3:    stripes = 16'h0f0f;
      3'd4:    stripes = 16'h00ff;
      default: stripes = 16'h0000;
    endcase
  endfunction

  function automatic logic [3:0] lowest(input logic [15:0] v);
    lowest = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (v[i]) lowest = 4'(i);
  endfunction

  // ---- the op of this CLK fall -------------------------------------------------------------
  wire [4:0]  elem_bits  = march_element(element);
  wire        descending = elem_bits[4];
  wire [1:0]  read_state = elem_bits[3:2];
  wire [1:0]  write_state = elem_bits[1:0];
  wire [15:0] data       = stripes(background) ^ {16{pol}};
  wire [15:0] fill       = {16{pol}};
  wire [3:0]  column     = (search_index == 0) ? 4'd0 : 4'((search_index - 6'd1) >> 1);
  wire        masked     = (search_index != 0) && !search_index[0];
  wire        read_now   = (stage == MARCH) && !sub;
  wire [1:0]  state_now  = read_now ? read_state : write_state;

  logic [15:0] state_rd, state_rm;
  always_comb begin
    case (state_now)
      S1:      begin state_rd = ~data;  state_rm = 16'h0000; end
      SC:      begin state_rd = 16'h0000; state_rm = 16'hffff; end
      default: begin state_rd = data;   state_rm = 16'h0000; end
    endcase
  end

  assign busy = (stage != IDLE) && (stage != DONE);
  assign we = (stage == FILL) || ((stage == MARCH) && sub);
  assign re = read_now;
  assign se = (stage == SEARCH);
  assign a  = (stage == MARCH && descending) ? ~row : row;
  assign wd = (stage == FILL) ? fill : (write_state == S1) ? ~data : data;
  assign wm = (stage == MARCH && write_state == SC) ? 16'hffff : 16'h0000;
  assign k  = (search_index == 0) ? fill : fill ^ (16'h0001 << column);
  assign km = masked ? (16'h0001 << column) : 16'h0000;

  // ---- sequence (CLK fall) -----------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= IDLE;
      pol <= 1'b0;
      background <= '0;
      element <= '0;
      row <= '0;
      sub <= 1'b0;
      search_index <= '0;
    end else if (busy && failed) begin
      stage <= DONE;
    end else begin
      case (stage)
        IDLE, DONE: if (start) stage <= START;

        START: begin
          stage <= FILL;
          pol <= 1'b0;
          row <= '0;
        end

        FILL: begin
          row <= row + 4'd1;
          if (row == 4'd15) begin
            stage <= SEARCH;
            search_index <= '0;
          end
        end

        SEARCH: begin
          search_index <= search_index + 6'd1;
          if (search_index == 6'(LAST_SEARCH)) begin
            pol <= ~pol;
            if (pol) begin
              stage <= MARCH;
              background <= '0;
              element <= '0;
              sub <= 1'b1;          // the first element only writes
            end else begin
              stage <= FILL;
            end
          end
        end

        MARCH: begin
          if (!sub && write_state != NONE) begin
            sub <= 1'b1;
          end else begin
            row <= row + 4'd1;
            sub <= (read_state == NONE);
            if (row == 4'd15) begin
              if (element == 4'(LAST_ELEMENT)) begin
                element <= '0;
                sub <= 1'b1;
                pol <= ~pol;
                if (pol) begin
                  background <= background + 3'd1;
                  if (background == 3'(LAST_BACKGROUND)) stage <= DRAIN;
                end
              end else begin
                element <= element + 4'd1;
                sub <= 1'b0;
              end
            end
          end
        end

        // the last op's check is due at the second CLK rise after its launch
        DRAIN: begin
          row <= row + 4'd1;
          if (row == 4'd1) stage <= DONE;
        end

        default: stage <= IDLE;
      endcase
    end
  end

  // ---- checks in flight --------------------------------------------------------------------
  logic [1:0]  launched_kind, due_kind;
  logic [15:0] launched_rd, launched_rm, due_rd, due_rm;
  logic [3:0]  launched_row, due_row;
  logic [3:0]  launched_bit, due_bit;
  logic [15:0] miss_seen;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      launched_kind <= CHK_NONE;
      due_kind <= CHK_NONE;
      {launched_rd, launched_rm, launched_row, launched_bit} <= '0;
      {due_rd, due_rm, due_row, due_bit} <= '0;
      miss_seen <= '0;
    end else begin
      launched_kind <= (read_now && read_state != NONE) ? CHK_READ :
                       (stage == SEARCH) ? CHK_SEARCH : CHK_NONE;
      launched_rd <= se ? {16{search_index != 0 && !masked}} : state_rd;
      launched_rm <= state_rm;
      launched_row <= a;
      launched_bit <= column;
      due_kind <= launched_kind;
      due_rd <= launched_rd;
      due_rm <= launched_rm;
      due_row <= launched_row;
      due_bit <= launched_bit;
      miss_seen <= MISS;
    end
  end

  // ---- compare (CLK rise) ------------------------------------------------------------------
  // A mismatch that is unknown in simulation counts as a mismatch (the default branch).
  wire [15:0] read_diff   = (RD ^ due_rd) | (RM ^ due_rm);
  wire [15:0] search_diff = miss_seen ^ due_rd;
  wire [15:0] diff        = (due_kind == CHK_SEARCH) ? search_diff : read_diff;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      failed <= 1'b0;
      fail_row <= '0;
      fail_bit <= '0;
      done <= 1'b0;
      pass <= 1'b0;
    end else if (stage == START) begin
      failed <= 1'b0;
      fail_row <= '0;
      fail_bit <= '0;
      done <= 1'b0;
      pass <= 1'b0;
    end else begin
      done <= (stage == DONE);
      pass <= (stage == DONE) && !failed;
      if (due_kind != CHK_NONE && !failed) begin
        case (|diff)
          1'b0: ;
          default: begin
            failed <= 1'b1;
            fail_row <= (due_kind == CHK_SEARCH) ? lowest(search_diff) : due_row;
            fail_bit <= (due_kind == CHK_SEARCH) ? due_bit : lowest(read_diff);
          end
        endcase
      end
    end
  end

endmodule
