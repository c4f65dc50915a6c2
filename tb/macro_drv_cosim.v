module macro_drv_cosim (
    input  wire  [1:0]  i,
    output wire  [12:0] o
);

  // One vector each way, because vlnggen reorders separate ports. d_cosim maps a vector top
  // bit first, so the first node of an instance's bracket is the top bit.
  macro_drv u_drv (
    .clk        (i[1]),
    .ready      (i[0]),
    .rst_n      (o[12]),
    .cen_n      (o[11]),
    .addr       (o[10:5]),
    .trim_force (o[4]),
    .trim_in    (o[3:1]),
    .train_done (o[0])
  );

endmodule
