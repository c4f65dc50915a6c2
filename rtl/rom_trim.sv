// rom_trim: start-up trim search and read pass-through for rom_macro.
//
// After rst_n it waits 32 cycles (VREF settles), then for each replica code
// c = 0..7 reads the four reference words (REF = 1, A[1:0] = s) twice and
// checks every DOUT against the reference row: word s, bit b = (b+s) mod 2,
// i.e. s even 4'b1010, s odd 4'b0101.  Eight right reads at code c: the
// search stops with trim_code = c+1 (the guard code).  A pass at c = 7, or no
// pass at all: trim_code = 7, trim_fail = 1.  Then ready = 1 and the user's
// addr, cen_n reach the macro; TRIM = trim_force ? trim_in : trim_code.
// While ready = 0 the user inputs are ignored.
//
// Pipeline (F_k = falling edge k, R_k+1 = the rising edge after it):
//   F_k     launch flops (negedge) change A, CEN_N, REF, TRIM: 5 ns of setup
//           and of hold at the macro's rising-edge flops; REF and TRIM reach
//           the macro's latches while they are open (clock low, precharge).
//   R_k+1   the macro samples A, CEN_N; REF and TRIM latches close; read.
//           DOUT is valid within 5 ns and holds until the next read's SAE.
//   F_k+1   chk_v/chk_odd take the tag of read k (from the launch flops).
//   R_k+2   err (posedge) samples DOUT against the pattern of read k.
//   F_k+2.. the search state reads err.
// Per code (cnt = launch slot, one falling edge each):
//   cnt 0..7  reference read s = cnt[1:0] with TRIM = c
//   cnt 8     gap (CEN_N = 1): the last read's check is still in flight;
//             TRIM moves to the next code here, a whole precharge cycle
//             before the first read that uses it
//   cnt 9     decide on err (all 8 checks in): stop, or c+1 and launch its
//             read 0 (TRIM already there) as the next code's cnt 0
// The last of the 32 wait edges sets REF = 1 (TRIM = 0), a cycle before the
// first read.  ready rises at falling edge 32 + 9 (c+1) + 1 after the release
// of rst_n for a stop at code c: 42 (pass at 0) to 105 (code 7).
//
// Every flop is reset asynchronously by rst_n: no output is unknown after
// reset.  Launch flops reset to an idle macro (CEN_N = 1, REF = 0).

module rom_trim (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low
    input  logic [5:0] addr,
    input  logic       cen_n,
    input  logic       trim_force,
    input  logic [2:0] trim_in,
    input  logic [3:0] dout,        // macro DOUT[3:0]
    output logic [5:0] m_a,         // macro A[5:0]
    output logic       m_cen_n,     // macro CEN_N
    output logic       m_ref,       // macro REF
    output logic [2:0] m_trim,      // macro TRIM[2:0]
    output logic       ready,
    output logic [2:0] trim_code,
    output logic       trim_fail
);

  localparam logic [4:0] WAIT_LAST = 5'd31;   // 32 cycles of wait
  localparam logic [4:0] SLOT_GAP  = 5'd8;
  localparam logic [4:0] SLOT_DEC  = 5'd9;

  logic [4:0] cnt;        // wait count, then launch slot within a code
  logic       searching;  // wait over, search running
  logic [2:0] c;          // code under test
  logic       chk_v;      // tag of the read in flight: a reference read
  logic       chk_odd;    // ... of an odd word (expects 4'b0101)
  logic       err;        // a wrong reference read at code c

  // next code, saturating: the result if the search stops at c
  logic [2:0] c_sat;
  assign c_sat = (c == 3'd7) ? 3'd7 : c + 3'd1;

  // ---- launch side: falling edge -------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt       <= '0;
      searching <= 1'b0;
      c         <= '0;
      ready     <= 1'b0;
      trim_code <= '0;
      trim_fail <= 1'b0;
      m_a       <= '0;
      m_cen_n   <= 1'b1;
      m_ref     <= 1'b0;
      m_trim    <= '0;
      chk_v     <= 1'b0;
      chk_odd   <= 1'b0;
    end else begin
      // tag of the read launched at the previous falling edge
      chk_v   <= m_ref & ~m_cen_n;
      chk_odd <= m_a[0];

      if (ready) begin
        // user reads pass through, one falling edge after the inputs
        m_a     <= addr;
        m_cen_n <= cen_n;
        m_ref   <= 1'b0;
        m_trim  <= trim_force ? trim_in : trim_code;
      end else if (!searching) begin
        // wait; the last wait edge sets REF (TRIM = 0) before any read
        cnt <= cnt + 5'd1;
        if (cnt == WAIT_LAST) begin
          cnt       <= '0;
          searching <= 1'b1;
          m_ref     <= 1'b1;
        end
      end else if (cnt == SLOT_GAP) begin
        m_cen_n <= 1'b1;
        m_trim  <= c_sat;
        cnt     <= SLOT_DEC;
      end else if (cnt == SLOT_DEC && (!err || c == 3'd7)) begin
        // all 8 right at c: guard code c+1; at c = 7 (pass or not): 7, fail
        ready     <= 1'b1;
        searching <= 1'b0;
        trim_code <= c_sat;
        trim_fail <= (c == 3'd7);
        m_cen_n   <= 1'b1;
        m_ref     <= 1'b0;
        m_a       <= '0;
      end else begin
        // reference read: slot 0..7, or slot 9 after a failed code
        if (cnt == SLOT_DEC) begin
          c      <= c_sat;
          m_trim <= c_sat;
          m_a    <= 6'd0;
          cnt    <= 5'd1;
        end else begin
          m_trim <= c;
          m_a    <= {4'b0000, cnt[1:0]};
          cnt    <= cnt + 5'd1;
        end
        m_cen_n <= 1'b0;
        m_ref   <= 1'b1;
      end
    end
  end

  // ---- check side: rising edge ---------------------------------------
  // err gathers the 8 checks of one code; the gap's empty tag clears it
  // before the next code's first check.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      err <= 1'b0;
    else if (chk_v)
      err <= err | (dout != (chk_odd ? 4'b0101 : 4'b1010));
    else
      err <= 1'b0;
  end

endmodule
