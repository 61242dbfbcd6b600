// ADC sequencer of the testbench: grants the shared input on valid, strobes readout start and returns ack.
`timescale 1ns/1ps
module akips_sequencer #(
  parameter int SAMPLE = 3    // cycles from sel to readout start
) (
  input  logic clk,
  input  logic rst_n,
  input  logic valid,
  input  logic ack_enable,
  input  int   ack_cycles,    // cycles from sel to ack
  output logic sel,
  output logic sample,        // one cycle at readout start
  output logic ack,
  output logic precharge      // ADC input parked at the far end of its range
);

  int count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel       <= 1'b0;
      sample    <= 1'b0;
      ack       <= 1'b0;
      precharge <= 1'b1;
      count     <= 0;
    end else begin
      sample <= 1'b0;
      if (!sel && valid && !ack) begin
        sel       <= 1'b1;
        precharge <= 1'b0;
        count     <= 0;
      end else if (sel) begin
        count <= count + 1;
        if (count == SAMPLE - 1) sample <= 1'b1;
        if (ack_enable && count == ack_cycles - 1) ack <= 1'b1;
        if (ack && !valid) begin
          sel       <= 1'b0;
          ack       <= 1'b0;
          precharge <= 1'b1;
        end else if (!valid && !ack) begin
          sel       <= 1'b0;
          precharge <= 1'b1;
        end
      end
    end

endmodule
