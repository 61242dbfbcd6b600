// Hold controller with one input and one output vector, as ngspice's d_cosim needs.
`timescale 1ns/1ps
module akips_holdctl_cosim (
  input  logic [4:0] din,   // clk rst_n disc sel ack
  output logic [8:0] dout   // trk pd_rst pd_off rd boost valid busy timeout stuck
);

  akips_holdctl controller (
    .clk     (din[4]),
    .rst_n   (din[3]),
    .disc    (din[2]),
    .sel     (din[1]),
    .ack     (din[0]),
    .trk     (dout[8]),
    .pd_rst  (dout[7]),
    .pd_off  (dout[6]),
    .rd      (dout[5]),
    .boost   (dout[4]),
    .valid   (dout[3]),
    .busy    (dout[2]),
    .timeout (dout[1]),
    .stuck   (dout[0])
  );

endmodule
