module rom_trim_cosim (
    input  wire  [16:0] i,
    output wire  [15:0] o
);

  // One vector each way, because vlnggen reorders separate ports. d_cosim maps a vector top
  // bit first, so the first node of an instance's bracket is the top bit.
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
