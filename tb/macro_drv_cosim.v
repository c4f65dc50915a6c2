// macro_drv_cosim: d_cosim wrapper of macro_drv, one input and one output
// vector (ngspice vlnggen reorders separate ports).  d_cosim maps a vector
// most significant bit first: the first node of a bracket is the top bit.
//
//   i[1]   clk          o[12]   rst_n
//   i[0]   ready        o[11]   cen_n
//                       o[10:5] addr[5:0]
//                       o[4]    trim_force
//                       o[3:1]  trim_in[2:0]
//                       o[0]    train_done
//
// ngspice instance (port order is the bit order above):
//   adrv [clk ready]
//   + [rst_n cen_n addr5 addr4 addr3 addr2 addr1 addr0 trim_force
//   +  trim_in2 trim_in1 trim_in0 train_done] drv_model
//   .model drv_model d_cosim simulation="build/cosim/macro_drv_cosim.so" delay=10p
//     irreversible=1   (each d_cosim instance its own value)

module macro_drv_cosim (
    input  wire  [1:0]  i,
    output wire  [12:0] o
);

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
