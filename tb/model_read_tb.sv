`timescale 1ps / 1fs

module model_read_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] addr = '0;
  logic       cen_n = 1'b1;
  wire  [5:0] m_a;
  wire        m_cen_n, m_ref;
  wire  [2:0] m_trim;
  wire  [3:0] dout;
  wire        ready, trim_fail;
  wire  [2:0] trim_code;

  always #5000 clk = ~clk;   // 100 MHz

  rom_trim trim (
    .clk, .rst_n, .addr, .cen_n, .trim_force(1'b0), .trim_in(3'd0), .dout,
    .m_a, .m_cen_n, .m_ref, .m_trim, .ready, .trim_code, .trim_fail
  );

  rom_model macro (
    .CLK(clk), .CEN_N(m_cen_n), .A(m_a), .REF(m_ref), .TRIM(m_trim), .DOUT(dout)
  );

  // words 2 and 3 of the test code differ in every bit, as the transistor read takes them
  localparam int N_READS = 6;
  real access, swing0, signal, window;

  initial begin
    int n;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    n = 0;
    while (!ready && n < 200) begin
      @(negedge clk);
      n++;
    end
    if (!ready) $fatal(1, "model_read_tb: no ready in 200 cycles");

    // inputs move a quarter period after a falling edge; rom_trim passes them at the next one,
    // and the macro's read is decided before the falling edge after that
    access = 0;
    swing0 = 1.0;
    signal = 1.0;
    for (int k = 0; k < N_READS + 2; k++) begin
      @(negedge clk);
      if (k >= 2) begin
        if (dout !== macro.words[2 + k % 2] || macro.last_access <= 0)
          $fatal(1, "model_read_tb: the model misread word %0d at code %0d", 2 + k % 2, trim_code);
        if (macro.last_access > access) access = macro.last_access;
        if (macro.last_swing0 < swing0) swing0 = macro.last_swing0;
        if (macro.last_signal < signal) signal = macro.last_signal;
        window = macro.last_window;
      end
      #2500;
      addr  = 6'd2 + 6'(k % 2);
      cen_n = 1'b0;
    end
    $display("trim_code = %0d", trim_code);
    $display("trim_fail = %0d", trim_fail);
    $display("access_ns = %.4f", access * 1e9);
    $display("swing0_mv = %.2f", swing0 * 1e3);
    $display("signal_mv = %.2f", signal * 1e3);
    $display("window_ps = %.1f", window * 1e12);
    $finish;
  end

endmodule
