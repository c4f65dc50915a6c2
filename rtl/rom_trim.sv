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

  localparam logic [4:0] WAIT_LAST = 5'd31;   // 32 cycles for VREF to settle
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

  // launch side
  // Macro pins change on the falling edge, so A and CEN_N get half a cycle of setup and hold at
  // the macro's rising-edge flops, and REF and TRIM reach its latches while they are open.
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
        // wait, setting REF on the last edge
        cnt <= cnt + 5'd1;
        if (cnt == WAIT_LAST) begin
          cnt       <= '0;
          searching <= 1'b1;
          m_ref     <= 1'b1;
        end
      end else if (cnt == SLOT_GAP) begin
        // gap: the last check is in flight, and TRIM takes the next code a cycle early
        m_cen_n <= 1'b1;
        m_trim  <= c_sat;
        cnt     <= SLOT_DEC;
      end else if (cnt == SLOT_DEC && (!err || c == 3'd7)) begin
        // stop one code above a clean pass, or fail at code 7
        ready     <= 1'b1;
        searching <= 1'b0;
        trim_code <= c_sat;
        trim_fail <= (c == 3'd7);
        m_cen_n   <= 1'b1;
        m_ref     <= 1'b0;
        m_a       <= '0;
      end else begin
        // reference read, slot 9 starting the next code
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

  // check side
  // err gathers the eight checks of one code, and the gap's empty tag clears it before the next
  // code's first check.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      err <= 1'b0;
    else if (chk_v)
      err <= err | (dout != (chk_odd ? 4'b0101 : 4'b1010));
    else
      err <= 1'b0;
  end

endmodule
