// macro_drv: tester and user of the macro bench (bench code, not product).
//
// Launches everything on the falling clock edge.  No reset input: it starts
// from its initial values (d_cosim outputs start at 0 as well).
//   falling edges 1..8   rst_n = 0 (it rises from the 8th, so rom_trim sees
//                        rst_n low at 8 falling edges); cen_n = 1,
//                        trim_force = 0, trim_in = 0 throughout
//   wait                 until ready is seen high at a falling edge
//   train, 66 cycles     from that edge: words 0..63 in address order, one a
//                        cycle with cen_n = 0; after word 21 and after word
//                        42 one disabled cycle (cen_n = 1, addr = the
//                        complement of the last word: 42, then 21)
//   then                 cen_n = 1, train_done = 1, addr holds 63

module macro_drv (
    input  logic       clk,
    input  logic       ready,
    output logic       rst_n,
    output logic       cen_n,
    output logic [5:0] addr,
    output logic       trim_force,
    output logic [2:0] trim_in,
    output logic       train_done
);

  logic [2:0] n_rst;   // falling edges seen with rst_n low, less one
  logic [6:0] step;    // train cycle 0..66
  logic [5:0] word;    // next word to read

  initial begin
    rst_n = 1'b0; cen_n = 1'b1; addr = 6'd0; trim_force = 1'b0;
    trim_in = 3'd0; train_done = 1'b0;
    n_rst = 3'd0; step = 7'd0; word = 6'd0;
  end

  always @(negedge clk) begin
    if (!rst_n) begin
      n_rst <= n_rst + 3'd1;
      if (n_rst == 3'd7) rst_n <= 1'b1;
    end else if (ready && !train_done) begin
      if (step == 7'd22 || step == 7'd44) begin
        cen_n <= 1'b1;           // disabled cycle, another word on A
        addr  <= ~addr;
      end else if (step == 7'd66) begin
        cen_n      <= 1'b1;
        train_done <= 1'b1;
      end else begin
        cen_n <= 1'b0;
        addr  <= word;
        word  <= word + 6'd1;
      end
      step <= step + 7'd1;
    end
  end

endmodule
