`timescale 1ns / 1ps

module rom_trim_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [5:0] addr = 'x;
  logic       cen_n = 1'bx;
  logic       trim_force = 1'bx;
  logic [2:0] trim_in = 'x;
  logic [3:0] dout = 'x;
  wire  [5:0] m_a;
  wire        m_cen_n, m_ref;
  wire  [2:0] m_trim;
  wire        ready;
  wire  [2:0] trim_code;
  wire        trim_fail;

  rom_trim dut (
    .clk, .rst_n, .addr, .cen_n, .trim_force, .trim_in, .dout,
    .m_a, .m_cen_n, .m_ref, .m_trim, .ready, .trim_code, .trim_fail
  );

  localparam int NOUT = 22;
  logic [NOUT-1:0] bad = '0;    // output bits seen x/z at any check
  int n_checks = 0;

  task automatic check;
    logic [NOUT-1:0] o;
    o = {m_a, m_cen_n, m_ref, m_trim, ready, trim_code, trim_fail};
    for (int i = 0; i < NOUT; i++)
      if (o[i] !== 1'b0 && o[i] !== 1'b1) bad[i] = 1'b1;
    n_checks++;
  endtask

  // power-up with every input x, then random inputs after the release
  initial begin
    #3 rst_n = 1'b0;              // clock still x
    #1 check();
    clk = 1'b0;
    repeat (4) begin
      #5 clk = 1'b1; #1 check();
      #4 clk = 1'b0; #1 check();
    end
    #2 rst_n = 1'b1;
    repeat (160) begin
      #4 clk = 1'b1; #1 check();
      {addr, cen_n, trim_force, trim_in, dout} = 15'($urandom);
      #4 clk = 1'b0; #1 check();
    end
    $display("checks %0d (outputs %0d bits)", n_checks, NOUT);
    $display("reset_unknowns = %0d", $countones(bad));
    $finish(0);
  end

endmodule
