`timescale 1ps / 1fs

module rom_model (
    input  logic       CLK,
    input  logic       CEN_N,
    input  logic [5:0] A,
    input  logic       REF,
    input  logic [2:0] TRIM,
    output logic [3:0] DOUT
);

  // block figures, SI units, read from the file named by +model_params=
  real vdd;            // supply
  real v_ref_drop;     // precharge less VREF: the SA threshold below precharge
  real i_cell;         // selected stored-0 cell, wordline at vdd, line at mid swing
  real i_leak;         // one unselected contacted cell, gate at vss, line at vdd
  real c_line;         // selected line: bitline, mux, SL and the SA input
  real c_rbl;          // replica bitline
  real v_trip;         // RBL's drop below vdd at the trip in a read
  real i_rep [0:7];    // replica current S(c) * I_unit at each code, mean over RBL's fall
  real t_clk_start;    // CLK pin to START
  real t_start_rl;     // START to the code's first replica line at 90 %
  real t_start_wl;     // START to the data wordline's rise (the delayed start)
  real t_wl_edge;      // data window less a stored 0's full-current time to SAE, read at code 3
  real t_trip_fall;    // trip to the data wordline's fall
  real t_trip_sae;     // trip to SAE
  real t_sa_rise;      // SAE to DOUT rising
  real t_sa_fall;      // SAE to DOUT falling
  real sa_offset;      // SL - RL at which the SA flips

  // every bitline carries 17 contacted drains; a read selects one
  localparam int N_UNSEL = 16;

  logic [3:0] words [0:63];

  // last read, for benches
  real last_window, last_trip, last_sae, last_swing0, last_signal, last_access;
  int  reads;

  function automatic logic [3:0] ref_word(input logic [1:0] s);
    return s[0] ? 4'b0101 : 4'b1010;
  endfunction

  // replica discharge to the trip
  function automatic real t_replica(input int c);
    return c_rbl * v_trip / i_rep[c];
  endfunction

  // one parameter by name; seen marks those given
  logic [23:0] seen;

  task automatic set_param(input string name, input real v);
    if (name == "vdd")          begin vdd = v; seen[0] = 1; end
    else if (name == "v_ref_drop")   begin v_ref_drop = v; seen[1] = 1; end
    else if (name == "i_cell")       begin i_cell = v; seen[2] = 1; end
    else if (name == "i_leak")       begin i_leak = v; seen[3] = 1; end
    else if (name == "c_line")       begin c_line = v; seen[4] = 1; end
    else if (name == "c_rbl")        begin c_rbl = v; seen[5] = 1; end
    else if (name == "v_trip")       begin v_trip = v; seen[6] = 1; end
    else if (name == "i_rep0")       begin i_rep[0] = v; seen[7] = 1; end
    else if (name == "i_rep1")       begin i_rep[1] = v; seen[8] = 1; end
    else if (name == "i_rep2")       begin i_rep[2] = v; seen[9] = 1; end
    else if (name == "i_rep3")       begin i_rep[3] = v; seen[10] = 1; end
    else if (name == "i_rep4")       begin i_rep[4] = v; seen[11] = 1; end
    else if (name == "i_rep5")       begin i_rep[5] = v; seen[12] = 1; end
    else if (name == "i_rep6")       begin i_rep[6] = v; seen[13] = 1; end
    else if (name == "i_rep7")       begin i_rep[7] = v; seen[14] = 1; end
    else if (name == "t_clk_start")  begin t_clk_start = v; seen[15] = 1; end
    else if (name == "t_start_rl")   begin t_start_rl = v; seen[16] = 1; end
    else if (name == "t_start_wl")   begin t_start_wl = v; seen[17] = 1; end
    else if (name == "t_wl_edge")    begin t_wl_edge = v; seen[23] = 1; end
    else if (name == "t_trip_fall")  begin t_trip_fall = v; seen[18] = 1; end
    else if (name == "t_trip_sae")   begin t_trip_sae = v; seen[19] = 1; end
    else if (name == "t_sa_rise")    begin t_sa_rise = v; seen[20] = 1; end
    else if (name == "t_sa_fall")    begin t_sa_fall = v; seen[21] = 1; end
    else if (name == "sa_offset")    begin sa_offset = v; seen[22] = 1; end
    else $display("rom_model: %s is not a model parameter", name);
  endtask

  task automatic load_params(input string path);
    int fd, n;
    string line, name;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rom_model: cannot open %s", path);
    seen = '0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %f", name, v);
      if (n != 2) $fatal(1, "rom_model: unreadable line in %s: %s", path, line);
      set_param(name, v);
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "rom_model: parameters missing in %s (given: %b)", path, seen);
    if (c_line <= 0 || c_rbl <= 0 || i_cell <= 0 || v_trip <= 0 || vdd <= 0)
      $fatal(1, "rom_model: a line, cell or trip figure in %s is not positive", path);
    for (int c = 0; c < 8; c++)
      if (i_rep[c] <= 0) $fatal(1, "rom_model: i_rep%0d in %s is not positive", c, path);
  endtask

  // words as "address bits", bit 3 first
  task automatic load_words(input string path);
    int fd, n, a, count;
    logic [3:0] bits;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rom_model: cannot open %s", path);
    count = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%d %b", a, bits);
      if (n != 2 || a < 0 || a > 63) $fatal(1, "rom_model: unreadable line in %s: %s", path, line);
      words[a] = bits;
      count++;
    end
    $fclose(fd);
    if (count != 64) $fatal(1, "rom_model: %0d of 64 words in %s", count, path);
  endtask

  initial begin
    string path;
    DOUT  = 4'b0000;
    reads = 0;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "rom_model: no +model_params=");
    load_params(path);
    if (!$value$plusargs("rom_words=%s", path)) $fatal(1, "rom_model: no +rom_words=");
    load_words(path);
  end

  // a read: the replica sets the window, the window sets the swing, the SA decides at SAE
  real     t_high = 5e-9;
  realtime t_rise_at = 0;
  always @(negedge CLK) if (t_rise_at > 0) t_high = ($realtime - t_rise_at) * 1e-12;

  logic [3:0] w, q;
  int  c;
  real t_trip, t_window, t_sae, drop_leak, swing0, v_rl, v_sl, s;

  always @(posedge CLK) begin
    t_rise_at = $realtime;
    if (CEN_N === 1'b0) begin
      w = REF ? ref_word(A[1:0]) : words[A];
      c = TRIM;

      // timing from the clock edge
      t_trip   = t_clk_start + t_start_rl + t_replica(c);
      t_window = t_trip + t_trip_fall - (t_clk_start + t_start_wl);
      t_sae    = t_trip + t_trip_sae;

      // lines at SAE: the line floats from START to SAE
      drop_leak = N_UNSEL * i_leak * (t_sae - t_clk_start) / c_line;
      swing0    = i_cell * (t_window - t_wl_edge) / c_line + drop_leak;
      v_rl      = vdd - v_ref_drop;

      // decision and signal of each bit
      last_signal = 1.0;
      for (int b = 0; b < 4; b++) begin
        v_sl = vdd - (w[b] ? drop_leak : swing0);
        q[b] = (v_sl - v_rl) > sa_offset;
        s = w[b] ? v_sl - v_rl : v_rl - v_sl;
        if (s < last_signal) last_signal = s;
      end

      reads++;
      last_trip   = t_trip;
      last_window = t_window;
      last_sae    = t_sae;
      last_swing0 = swing0;

      // SAE is START and DONE: a trip after CLK falls fires no SAE, and DOUT holds
      if (t_sae < t_high)
        fire(q, t_sae);
      else
        last_access = -1;
    end
  end

  task automatic fire(input logic [3:0] q_new, input real t_at);
    logic [3:0] up, down;
    real t_up, t_down;
    up     = q_new & ~DOUT;
    down   = ~q_new & DOUT;
    t_up   = t_at + t_sa_rise;
    t_down = t_at + t_sa_fall;
    last_access = 0;
    if (up != 0) last_access = t_up;
    if (down != 0 && t_down > last_access) last_access = t_down;
    fork
      begin #(t_down * 1e12) DOUT = DOUT & ~down; end
      begin #(t_up * 1e12) DOUT = DOUT | up; end
    join_none
  endtask

endmodule
