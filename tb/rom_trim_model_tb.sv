`timescale 1ps / 1fs

module rom_trim_model_tb;

  localparam int HALF    = 5000;   // 100 MHz
  localparam int SETTLE  = 2500;   // inputs move a quarter period after the rising edge
  localparam int TIMEOUT = 200;    // cycles from the release of rst_n to ready

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] addr = '0;
  logic       cen_n = 1'b1;
  logic       trim_force = 1'b0;
  logic [2:0] trim_in = '0;
  wire  [5:0] m_a;
  wire        m_cen_n, m_ref;
  wire  [2:0] m_trim;
  wire  [3:0] dout;
  wire        ready, trim_fail;
  wire  [2:0] trim_code;

  always #HALF clk = ~clk;

  rom_trim dut (
    .clk, .rst_n, .addr, .cen_n, .trim_force, .trim_in, .dout,
    .m_a, .m_cen_n, .m_ref, .m_trim, .ready, .trim_code, .trim_fail
  );

  rom_model macro (
    .CLK(clk), .CEN_N(m_cen_n), .A(m_a), .REF(m_ref), .TRIM(m_trim), .DOUT(dout)
  );

  // oracle: a second macro that the bench reads directly
  logic       o_cen_n = 1'b1;
  logic       o_ref = 1'b0;
  logic [5:0] o_a = '0;
  logic [2:0] o_trim = '0;
  wire  [3:0] o_dout;

  rom_model oracle (
    .CLK(clk), .CEN_N(o_cen_n), .A(o_a), .REF(o_ref), .TRIM(o_trim), .DOUT(o_dout)
  );

  function automatic logic [3:0] ref_word(input logic [1:0] s);
    return s[0] ? 4'b0101 : 4'b1010;
  endfunction

  // check groups
  localparam int LANDING = 0, FORCE = 1, RESET = 2, DISABLED = 3, INPUTS = 4, WORDS = 5,
                 DECLARED = 6, NGROUPS = 7;
  int n_pass [NGROUPS];
  int n_fail [NGROUPS];

  function automatic string group_name(input int g);
    case (g)
      LANDING:  return "landing";
      FORCE:    return "trim_force";
      RESET:    return "reset";
      DISABLED: return "disabled";
      INPUTS:   return "user inputs";
      WORDS:    return "words";
      default:  return "declared";
    endcase
  endfunction

  task automatic check(input int g, input bit ok, input string what);
    if (ok) n_pass[g]++;
    else begin
      n_fail[g]++;
      if (n_fail[g] <= 6)
        $display("  FAIL %s at %0.1f ns: %s", group_name(g), $realtime / 1000, what);
    end
  endtask

  // expected words, "address bits" with bit 3 first
  logic [3:0] words [64];

  task automatic load_words(input string path);
    int fd, a, count;
    logic [3:0] bits;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rom_trim_model_tb: cannot open %s", path);
    count = 0;
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d %b", a, bits) != 2 || a < 0 || a > 63)
        $fatal(1, "rom_trim_model_tb: unreadable line in %s: %s", path, line);
      words[a] = bits;
      count++;
    end
    $fclose(fd);
    if (count != 64) $fatal(1, "rom_trim_model_tb: %0d of 64 words in %s", count, path);
  endtask

  // oracle search: words 0..3 twice at each code, each read checked at the next rising edge
  bit [7:0] code_right;
  int       first_pass;
  logic [2:0] exp_code;
  logic       exp_fail;

  task automatic oracle_search;
    bit right;
    for (int c = 0; c < 8; c++) begin
      @(negedge clk);
      o_trim  = 3'(c);
      o_ref   = 1'b1;
      o_cen_n = 1'b1;
      right = 1;
      for (int k = 0; k <= 8; k++) begin
        @(negedge clk);
        o_a     = 6'(k % 4);
        o_cen_n = (k == 8);
        @(posedge clk);
        if (k > 0 && o_dout !== ref_word(2'((k - 1) % 4))) right = 0;
      end
      code_right[c] = right;
    end
    o_ref = 1'b0;
    first_pass = -1;
    for (int c = 7; c >= 0; c--) if (code_right[c]) first_pass = c;
    exp_code = (first_pass < 0 || first_pass == 7) ? 3'd7 : 3'(first_pass + 1);
    exp_fail = (first_pass < 0 || first_pass == 7);
  endtask

  // macro pins at each falling edge of a search, and reference reads per code
  typedef logic [11:0] pins_t;   // ready, A, CEN_N, REF, TRIM
  pins_t quiet_trace [$];
  pins_t trace [$];
  int    refs [8];
  int    unsettled;   // reference reads whose TRIM moved since the rising edge before
  bit    count_refs = 0;
  logic [2:0] trim_prev;

  always @(posedge clk) begin
    if (count_refs && m_cen_n === 1'b0 && m_ref === 1'b1) begin
      refs[m_trim]++;
      if (m_trim !== trim_prev) unsettled++;
    end
    trim_prev = m_trim;
  end

  // user inputs during a search
  localparam int QUIET = 0, HELD_FORCE = 1, TOGGLE = 2;
  int seed = 7;

  task automatic reset_release(input int mode, input logic [2:0] force_code);
    @(posedge clk);
    #SETTLE;
    rst_n      = 1'b0;
    addr       = '0;
    cen_n      = 1'b1;
    trim_force = (mode == HELD_FORCE);
    trim_in    = (mode == HELD_FORCE) ? force_code : 3'd0;
    repeat (3) @(posedge clk);
    #SETTLE;
    rst_n = 1'b1;
  endtask

  // from the release of rst_n to ready; stop_after >= 0 asserts rst_n that many cycles in
  task automatic run_search(input int mode, input int stop_after, output bit got_ready);
    trace.delete();
    foreach (refs[c]) refs[c] = 0;
    unsettled  = 0;
    count_refs = 1;
    got_ready  = 0;
    for (int i = 0; i < TIMEOUT; i++) begin
      @(negedge clk);
      #1;
      trace.push_back({ready, m_a, m_cen_n, m_ref, m_trim});
      if (ready) begin
        got_ready = 1;
        break;
      end
      @(posedge clk);
      #SETTLE;
      if (i == stop_after) begin
        rst_n = 1'b0;
        break;
      end
      if (mode == TOGGLE) begin
        addr       = 6'($random(seed));
        cen_n      = 1'($random(seed));
        trim_force = 1'($random(seed));
        trim_in    = 3'($random(seed));
      end
    end
    count_refs = 0;
  endtask

  function automatic string pins_text(input pins_t p);
    return $sformatf("ready %b A %0d CEN_N %b REF %b TRIM %0d", p[11], p[10:5], p[4], p[3], p[2:0]);
  endfunction

  task automatic compare_trace(input int g, input string what);
    int n;
    n = (trace.size() < quiet_trace.size()) ? trace.size() : quiet_trace.size();
    for (int i = 0; i < n; i++)
      if (trace[i] !== quiet_trace[i]) begin
        check(g, 0, $sformatf("%s: falling edge %0d has %s, the quiet search %s", what, i + 1,
                              pins_text(trace[i]), pins_text(quiet_trace[i])));
        return;
      end
    check(g, trace.size() == quiet_trace.size(),
          $sformatf("%s: %0d falling edges to ready, the quiet search %0d", what, trace.size(),
                    quiet_trace.size()));
  endtask

  task automatic check_landing(input int g, input string what);
    check(g, ready === 1'b1, $sformatf("%s: ready %b", what, ready));
    check(g, trim_code === exp_code && trim_fail === exp_fail,
          $sformatf("%s: trim_code %0d trim_fail %b, the oracle %0d %b", what, trim_code,
                    trim_fail, exp_code, exp_fail));
  endtask

  // one user read or idle cycle after ready: inputs a quarter period after the rising edge
  task automatic user_cycle(input logic [5:0] a, input logic en);
    @(posedge clk);
    #SETTLE;
    addr  = a;
    cen_n = ~en;
  endtask

  // quiet search against the oracle
  task automatic landing;
    bit got;
    int stop;
    reset_release(QUIET, 3'd0);
    run_search(QUIET, -1, got);
    quiet_trace = trace;
    check(LANDING, got, "no ready");
    check_landing(LANDING, "quiet search");
    stop = exp_fail ? 7 : int'(exp_code) - 1;
    for (int c = 0; c < 8; c++)
      check(LANDING, refs[c] == ((c <= stop) ? 8 : 0),
            $sformatf("%0d reference reads at code %0d, expected %0d", refs[c], c,
                      (c <= stop) ? 8 : 0));
    check(LANDING, unsettled == 0,
          $sformatf("%0d reference reads with TRIM new since the rising edge before", unsettled));
  endtask

  // all 64 words at the landed code, each sampled at the rising edge after its read
  task automatic all_words;
    bit         pend;
    logic [3:0] pend_word;
    logic [5:0] pend_a;
    pend = 0;
    for (int i = 0; i < 66; i++) begin
      @(posedge clk);
      if (pend)
        check(WORDS, dout === pend_word,
              $sformatf("word %0d reads %b, expected %b", pend_a, dout, pend_word));
      pend = (m_cen_n === 1'b0);
      if (pend) begin
        pend_a    = m_a;
        pend_word = words[m_a];
        check(WORDS, m_a == 6'(i - 1), $sformatf("A %0d, expected %0d", m_a, i - 1));
        check(WORDS, m_ref === 1'b0 && m_trim === trim_code,
              $sformatf("word %0d read with REF %b TRIM %0d", m_a, m_ref, m_trim));
      end
      #SETTLE;
      addr  = 6'(i);
      cen_n = (i >= 64);
    end
  endtask

  // disabled cycles after a read; DOUT holds and the model counts no read
  task automatic disabled_cycles;
    logic [5:0] a;
    logic [3:0] held;
    int         reads0;
    for (int r = 0; r < 4; r++) begin
      a = 6'(5 + 17 * r);
      user_cycle(a, 1'b1);
      user_cycle(~a, 1'b0);
      @(posedge clk);   // the read's data, and the first disabled cycle at the macro
      held   = dout;
      reads0 = macro.reads;
      if (first_pass >= 0)
        check(DISABLED, held === words[a], $sformatf("word %0d reads %b before the disabled cycles",
                                                     a, held));
      for (int k = 0; k < 2 + r; k++) begin
        #SETTLE;
        addr  = a ^ 6'(k + 1);
        cen_n = 1'b1;
        @(negedge clk);
        #1;
        check(DISABLED, m_cen_n === 1'b1, $sformatf("CEN_N %b in a disabled cycle", m_cen_n));
        check(DISABLED, dout === held, $sformatf("DOUT %b, held %b", dout, held));
        @(posedge clk);
        check(DISABLED, dout === held, $sformatf("DOUT %b, held %b", dout, held));
      end
      check(DISABLED, macro.reads == reads0,
            $sformatf("%0d reads in disabled cycles", macro.reads - reads0));
    end
  endtask

  // trim_force and trim_in held from reset
  task automatic force_trim;
    bit got;
    logic [2:0] f, g;
    f = exp_code + 3'd3;
    g = exp_code + 3'd5;
    reset_release(HELD_FORCE, f);
    run_search(HELD_FORCE, -1, got);
    check(FORCE, got, "no ready");
    compare_trace(FORCE, "trim_force held");
    check_landing(FORCE, "trim_force held");

    // applied from the first read after ready
    for (int k = 0; k < 4; k++) begin
      user_cycle(6'(k), 1'b1);
      @(negedge clk);
      #1;
      check(FORCE, m_cen_n === 1'b0 && m_trim === f,
            $sformatf("read %0d under trim_force: CEN_N %b TRIM %0d, trim_in %0d", k, m_cen_n,
                      m_trim, f));
      check(FORCE, trim_code === exp_code, $sformatf("trim_code %0d under trim_force", trim_code));
    end

    // a new trim_in takes the next read
    @(posedge clk);
    #SETTLE;
    trim_in = g;
    @(negedge clk);
    #1;
    check(FORCE, m_trim === g, $sformatf("TRIM %0d after trim_in changed to %0d", m_trim, g));
    user_cycle(6'd9, 1'b1);
    @(negedge clk);
    #1;
    check(FORCE, m_trim === g, $sformatf("TRIM %0d, trim_in %0d", m_trim, g));

    // released: back to the search's code
    @(posedge clk);
    #SETTLE;
    trim_force = 1'b0;
    @(negedge clk);
    #1;
    check(FORCE, m_trim === trim_code && trim_code === exp_code,
          $sformatf("TRIM %0d after trim_force fell, trim_code %0d", m_trim, trim_code));
    check(FORCE, trim_fail === exp_fail, $sformatf("trim_fail %b", trim_fail));
    user_cycle(6'd0, 1'b0);
  endtask

  // addr, cen_n and the trim inputs moving during the wait and the search
  task automatic toggled_inputs(input int s);
    bit got;
    seed = s;
    reset_release(QUIET, 3'd0);
    run_search(TOGGLE, -1, got);
    check(INPUTS, got, "no ready");
    compare_trace(INPUTS, $sformatf("inputs toggled, seed %0d", s));
    check_landing(INPUTS, $sformatf("inputs toggled, seed %0d", s));
    #SETTLE;
    cen_n      = 1'b1;
    trim_force = 1'b0;
  endtask

  // rst_n between clock edges at a given cycle, then a fresh search
  task automatic reset_at(input int cycles);
    bit got;
    string what;
    what = $sformatf("rst_n after %0d cycles", cycles);
    reset_release(QUIET, 3'd0);
    run_search(QUIET, cycles, got);
    #1;
    check(RESET, rst_n === 1'b0, $sformatf("%s: ready before the reset", what));
    check(RESET, {m_a, m_cen_n, m_ref, m_trim, ready, trim_code, trim_fail} ===
                 {6'd0, 1'b1, 1'b0, 3'd0, 1'b0, 3'd0, 1'b0},
          $sformatf("%s: A %b CEN_N %b REF %b TRIM %b ready %b trim_code %b trim_fail %b", what,
                    m_a, m_cen_n, m_ref, m_trim, ready, trim_code, trim_fail));
    repeat (2) @(posedge clk);
    #SETTLE;
    rst_n = 1'b1;
    run_search(QUIET, -1, got);
    check(RESET, got, $sformatf("%s: no ready after the release", what));
    compare_trace(RESET, what);
    check_landing(RESET, what);
  endtask

  // reset after ready
  task automatic reset_after_ready;
    user_cycle(6'd3, 1'b1);
    repeat (2) user_cycle(6'd4, 1'b1);
    #1;
    rst_n = 1'b0;
    #1;
    check(RESET, {m_a, m_cen_n, m_ref, m_trim, ready, trim_code, trim_fail} ===
                 {6'd0, 1'b1, 1'b0, 3'd0, 1'b0, 3'd0, 1'b0},
          $sformatf("rst_n after ready: A %b CEN_N %b REF %b TRIM %b ready %b trim_code %b fail %b",
                    m_a, m_cen_n, m_ref, m_trim, ready, trim_code, trim_fail));
  endtask

  // the file's declared first pass, and its landing taken from the declaration alone
  task automatic declared(input int first);
    logic [2:0] code;
    logic       fail;
    check(DECLARED, first_pass == first,
          $sformatf("the oracle's first pass is %0d, the file declares %0d", first_pass, first));
    code = (first < 0 || first == 7) ? 3'd7 : 3'(first + 1);
    fail = (first < 0 || first == 7);
    check(DECLARED, ready === 1'b1 && trim_code === code && trim_fail === fail,
          $sformatf("ready %b trim_code %0d trim_fail %b, declared landing %0d %b", ready,
                    trim_code, trim_fail, code, fail));
  endtask

  initial begin
    string path;
    int first, total_pass, total_fail, last;
    if (!$value$plusargs("rom_words=%s", path)) $fatal(1, "rom_trim_model_tb: no +rom_words=");
    load_words(path);

    repeat (2) @(posedge clk);
    oracle_search();
    $display("oracle: codes right %b (code 7 first), first pass %0d, trim_code %0d trim_fail %b",
             code_right, first_pass, exp_code, exp_fail);

    landing();
    last = quiet_trace.size();
    if (first_pass >= 0) all_words();
    disabled_cycles();
    if (!$value$plusargs("first_pass=%d", first)) first = -2;
    if (first >= -1) declared(first);

    force_trim();
    toggled_inputs(11);
    toggled_inputs(29);
    reset_at(20);
    reset_at(34);
    if (last - 2 > 47) reset_at(47);
    reset_at(last - 2);
    reset_after_ready();

    total_pass = 0;
    total_fail = 0;
    for (int g = 0; g < NGROUPS; g++) begin
      if (g == WORDS && first_pass < 0)
        $display("%-12s skipped: no code reads right", group_name(g));
      else if (g == DECLARED && first < -1)
        $display("%-12s skipped: no +first_pass=", group_name(g));
      else
        $display("%-12s %0d passed, %0d failed", group_name(g), n_pass[g], n_fail[g]);
      total_pass += n_pass[g];
      total_fail += n_fail[g];
    end
    $display("%0d passed, %0d failed", total_pass, total_fail);
    $display("failures = %0d", total_fail);
    $finish(0);
  end

  initial begin
    #(5000 * 2 * HALF);
    $fatal(1, "rom_trim_model_tb: no end in 5000 cycles");
  end

endmodule
