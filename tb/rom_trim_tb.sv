`timescale 1ns / 1ps

module rom_trim_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] addr = '0;
  logic       cen_n = 1'b1;
  logic       trim_force = 1'b0;
  logic [2:0] trim_in = '0;
  logic [3:0] dout = 4'b0000;
  wire  [5:0] m_a;
  wire        m_cen_n, m_ref;
  wire  [2:0] m_trim;
  wire        ready;
  wire  [2:0] trim_code;
  wire        trim_fail;

  always #5 clk = ~clk;   // 100 MHz

  rom_trim dut (
    .clk, .rst_n, .addr, .cen_n, .trim_force, .trim_in, .dout,
    .m_a, .m_cen_n, .m_ref, .m_trim, .ready, .trim_code, .trim_fail
  );

  // stand-in macro
  // DOUT goes unknown 1 ns after the rising edge and valid 4 ns after it, and a user read
  // returns A[3:0] ^ 4'b0110.
  int         p_thr = 0;        // reference reads right when TRIM >= p_thr
  int         glitch_code = -1; // code with one wrong reference read
  int         glitch_n = -1;    // which reference read (0..7) at that code
  int         refs [0:7];       // reference reads per code
  int         n_user;           // user reads
  int         n_err;            // errors counted by the monitors
  int         rise_n;           // rising edges since the release of rst_n
  int         fall_n;           // falling edges since the release of rst_n
  int         first_ref_rise;   // rising edge of the first reference read
  int         last_code;
  logic [2:0] trim_prev;        // TRIM at the previous rising edge
  bit         monitor_on = 0;

  function automatic logic [3:0] ref_word(input logic odd);
    return odd ? 4'b0101 : 4'b1010;
  endfunction

  task automatic note(input string what);
    n_err++;
    if (n_err <= 5) $display("    error at %0t: %s", $realtime, what);
  endtask

  always @(posedge clk) begin : macro
    logic [5:0] a;
    logic       rd, rf;
    logic [2:0] tr;
    logic [3:0] d;
    int         k;
    a  = m_a; rd = !m_cen_n; rf = m_ref; tr = m_trim;
    if (monitor_on && rst_n) begin
      rise_n++;
      if (rd && rf) begin
        k = refs[tr];
        if (ready)               note("reference read after ready");
        if (int'(tr) < last_code) note("codes out of order");
        if (int'(tr) > last_code + 1 && last_code >= 0)
                                 note("a code skipped");
        if (int'(tr) != last_code && last_code >= 0 && refs[last_code] != 8)
                                 note("code left before its 8 reads");
        if (a != 6'(k % 4))      note("reference word out of order");
        if (tr !== trim_prev)    note("TRIM not settled a cycle before the read");
        if (k >= 8)              note("more than 8 reads at one code");
        if (first_ref_rise < 0) first_ref_rise = rise_n;
        last_code = int'(tr);
        refs[tr]  = k + 1;
        d = (int'(tr) >= p_thr) ? ref_word(a[0]) : 4'b1111;
        if (int'(tr) == glitch_code && k == glitch_n) d = ~ref_word(a[0]);
      end else if (rd) begin
        if (!ready)              note("user read during the search");
        n_user++;
        d = a[3:0] ^ 4'b0110;
      end
    end else if (rd) begin
      d = rf ? ref_word(a[0]) : a[3:0] ^ 4'b0110;
    end
    trim_prev = tr;
    if (rd) begin
      dout <= #1 4'bxxxx;
      dout <= #4 d;
    end
  end

  always @(negedge clk) if (monitor_on && rst_n) fall_n++;

  // macro pins launch on the falling edge only
  always @(m_a or m_cen_n or m_ref or m_trim)
    if (monitor_on && rst_n && clk !== 1'b0) note("macro pin moved while clk high");

  // no unknown output, trim_code 0 before the end of the search
  always @(posedge clk) if (monitor_on) begin
    // Icarus 13 gets $isunknown of a concatenation wrong in an if, so test a reduction XOR.
    if ((^{m_a, m_cen_n, m_ref, m_trim, ready, trim_code, trim_fail}) === 1'bx)
      note($sformatf("x/z on an output: %b %b %b %b %b %b %b", m_a, m_cen_n, m_ref,
                     m_trim, ready, trim_code, trim_fail));
    if (!ready && (trim_code !== 3'd0 || trim_fail !== 1'b0))
      note("trim_code/trim_fail set before ready");
  end

  // cases
  int n_pass = 0, n_fail = 0;

  // force_mode 1 holds trim_force with trim_in = 5 until 8 cycles after ready, and cen_mode 1
  // disables some reads after ready.
  task automatic run_case(input string name, input int p, input int g_code,
                          input int g_n, input int force_mode, input int cen_mode,
                          input int exp_code, input bit exp_fail);
    int cstop, ready_fall, i, err0;
    logic [5:0] ea;
    logic       ec, have_exp;
    logic [2:0] et;
    bit timeout;
    // reset
    p_thr = p; glitch_code = g_code; glitch_n = g_n;
    monitor_on = 0;
    trim_force = (force_mode == 1); trim_in = (force_mode == 1) ? 3'd5 : 3'd0;
    @(posedge clk); #2 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    foreach (refs[i]) refs[i] = 0;
    n_user = 0; n_err = 0; rise_n = 0; fall_n = 0;
    first_ref_rise = -1; last_code = -1; trim_prev = m_trim;
    #2 rst_n = 1'b1;
    monitor_on = 1;
    // search, with the user inputs moving
    timeout = 1;
    for (i = 0; i < 200; i++) begin
      @(posedge clk or posedge ready);
      if (ready) begin timeout = 0; break; end
      #1;
      addr  = 6'($urandom);
      cen_n = 1'($urandom);
      if (force_mode == 0) begin
        trim_force = 1'($urandom);
        trim_in    = 3'($urandom);
      end
    end
    ready_fall = fall_n;
    cstop = exp_fail ? 7 : exp_code - 1;
    if (timeout) note("no ready");
    // 32 wait edges, one set-up edge, nine slots a code and the decision
    if (ready_fall != 42 + 9 * cstop)
      note($sformatf("ready on falling edge %0d, expected %0d", ready_fall, 42 + 9 * cstop));
    if (first_ref_rise != 33)
      note($sformatf("first reference read on rising edge %0d, expected 33", first_ref_rise));
    for (i = 0; i < 8; i++)
      if (refs[i] != ((i <= cstop) ? 8 : 0))
        note($sformatf("%0d reference reads at code %0d", refs[i], i));
    // the decision edge sets TRIM to trim_code whatever trim_force says
    @(posedge clk);
    if (m_trim !== trim_code) note("TRIM at the decision edge is not trim_code");
    if (m_cen_n !== 1'b1 || m_ref !== 1'b0) note("macro not idle at the decision edge");
    // user reads
    have_exp = 0;
    for (i = 0; i < 24; i++) begin
      if (i > 0) @(posedge clk);
      #0.5;
      if (have_exp) begin
        if (m_a !== ea)      note("A does not follow addr");
        if (m_cen_n !== ec)  note("CEN_N does not follow cen_n");
        if (m_ref !== 1'b0)  note("REF set in a user read");
        if (m_trim !== et)   note($sformatf("TRIM %0d, expected %0d", m_trim, et));
      end
      #0.5;
      addr  = 6'($urandom);
      cen_n = (cen_mode == 1) ? ((i % 3) == 0) : 1'b0;
      if (force_mode == 1) begin
        trim_force = (i < 8);
        trim_in    = 3'd5;
      end else begin
        trim_force = 1'b0;
        trim_in    = 3'($urandom);
      end
      @(negedge clk);
      ea = addr; ec = cen_n; et = trim_force ? trim_in : trim_code;
      have_exp = 1;
    end
    @(posedge clk); #1;
    if (trim_code !== 3'(exp_code) || trim_fail !== exp_fail)
      note($sformatf("trim_code %0d trim_fail %0d, expected %0d %0d",
                     trim_code, trim_fail, exp_code, exp_fail));
    if (!ready) note("ready fell");
    if (cen_mode == 1 && n_user != 16) note($sformatf("%0d user reads, expected 16", n_user));
    if (cen_mode == 0 && n_user != 24) note($sformatf("%0d user reads, expected 24", n_user));
    monitor_on = 0;
    if (n_err == 0) begin
      n_pass++;
      $display("PASS %-34s trim_code %0d trim_fail %0d ready at falling edge %0d",
               name, trim_code, trim_fail, ready_fall);
    end else begin
      n_fail++;
      $display("FAIL %-34s trim_code %0d trim_fail %0d (%0d errors)",
               name, trim_code, trim_fail, n_err);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    //        name                               P  g_code g_n force cen code fail
    run_case("P=0: first code passes",           0, -1, -1, 0, 0, 1, 0);
    run_case("P=2",                              2, -1, -1, 0, 0, 3, 0);
    run_case("P=5",                              5, -1, -1, 0, 0, 6, 0);
    run_case("P=7: pass at code 7, fail",        7, -1, -1, 0, 0, 7, 1);
    run_case("no pass: fail",                    8, -1, -1, 0, 0, 7, 1);
    run_case("P=2, second read of word 1 wrong", 2,  2,  5, 0, 0, 4, 0);
    run_case("P=2, last read of code 2 wrong",   2,  2,  7, 0, 0, 4, 0);
    run_case("P=2, trim_force=1 trim_in=5",      2, -1, -1, 1, 0, 3, 0);
    run_case("P=3, cen_n=1 cycles after ready",  3, -1, -1, 0, 1, 4, 0);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "rom_trim_tb: %0d cases failed", n_fail);
    $finish(0);
  end

endmodule
