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

  // no reset input, so start from initial values as the d_cosim outputs do
  initial begin
    rst_n = 1'b0; cen_n = 1'b1; addr = 6'd0; trim_force = 1'b0;
    trim_in = 3'd0; train_done = 1'b0;
    n_rst = 3'd0; step = 7'd0; word = 6'd0;
  end

  // eight edges of reset, then once ready 64 words in order with two disabled cycles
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
