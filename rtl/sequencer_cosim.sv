`timescale 1ns / 1ps

// d_cosim maps port bits by position, most significant first, so one vector
// each way keeps the spice connection order fixed
module arosc_sequencer_cosim (
  input  logic [2:0]  pins_in,
  output logic [10:0] pins_out
);

  logic       run;
  logic [7:0] en;
  logic       done;
  logic       disch;

  arosc_sequencer sequencer (
    .clk   (pins_in[0]),
    .pd    (pins_in[1]),
    .por   (pins_in[2]),
    .run   (run),
    .en    (en),
    .done  (done),
    .disch (disch)
  );

  assign pins_out = {en, done, disch, run};

endmodule
