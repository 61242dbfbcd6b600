// Hold controller with one input and one output vector, as ngspice's d_cosim needs.
`timescale 1ns/1ps
module akips_holdctl_cosim (
  input  logic [4:0] din,   // clk rst_n disc sel ack
  output logic [7:0] dout   // trk pd_rst pd_off rd boost valid busy timeout
);

  akips_holdctl controller (
    .clk     (din[4]),
    .rst_n   (din[3]),
    .disc    (din[2]),
    .sel     (din[1]),
    .ack     (din[0]),
    .trk     (dout[7]),
    .pd_rst  (dout[6]),
    .pd_off  (dout[5]),
    .rd      (dout[4]),
    .boost   (dout[3]),
    .valid   (dout[2]),
    .busy    (dout[1]),
    .timeout (dout[0])
  );

endmodule
