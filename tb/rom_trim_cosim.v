// rom_trim_cosim: d_cosim wrapper of rom_trim, one input and one output
// vector (ngspice vlnggen reorders separate ports).  d_cosim maps a vector
// most significant bit first: the first node of a bracket is the top bit.
//
//   i[16]    clk               o[15:10] m_a[5:0]     (macro A[5:0])
//   i[15]    rst_n             o[9]     m_cen_n      (macro CEN_N)
//   i[14]    cen_n             o[8]     m_ref        (macro REF)
//   i[13]    trim_force        o[7:5]   m_trim[2:0]  (macro TRIM[2:0])
//   i[12:7]  addr[5:0]         o[4]     ready
//   i[6:4]   trim_in[2:0]      o[3:1]   trim_code[2:0]
//   i[3:0]   dout[3:0]         o[0]     trim_fail
//
// ngspice instance (port order is the bit order above):
//   atrim [clk rst_n cen_n trim_force addr5 addr4 addr3 addr2 addr1 addr0
//   +  trim_in2 trim_in1 trim_in0 dout3 dout2 dout1 dout0]
//   + [a5 a4 a3 a2 a1 a0 cen_n_m ref trim2 trim1 trim0
//   +  ready trim_code2 trim_code1 trim_code0 trim_fail] trim_model
//   .model trim_model d_cosim simulation="build/cosim/rom_trim_cosim.so" delay=10p
//     irreversible=2   (each d_cosim instance its own value)

module rom_trim_cosim (
    input  wire  [16:0] i,
    output wire  [15:0] o
);

  rom_trim u_trim (
    .clk        (i[16]),
    .rst_n      (i[15]),
    .cen_n      (i[14]),
    .trim_force (i[13]),
    .addr       (i[12:7]),
    .trim_in    (i[6:4]),
    .dout       (i[3:0]),
    .m_a        (o[15:10]),
    .m_cen_n    (o[9]),
    .m_ref      (o[8]),
    .m_trim     (o[7:5]),
    .ready      (o[4]),
    .trim_code  (o[3:1]),
    .trim_fail  (o[0])
  );

endmodule
