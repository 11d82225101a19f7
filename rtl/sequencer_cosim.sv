`timescale 1ns / 1ps

// d_cosim maps port bits by position, most significant first, so one vector
// each way keeps the spice connection order fixed
module arosc_sequencer_cosim (
  input  logic [4:0]  pins_in,
  output logic [11:0] pins_out
);

  logic       pre;
  logic       run;
  logic [7:0] en;
  logic       done;
  logic       disch;

  arosc_sequencer sequencer (
    .clk     (pins_in[0]),
    .charged (pins_in[1]),
    .pd      (pins_in[2]),
    .por     (pins_in[3]),
    .ok      (pins_in[4]),
    .pre     (pre),
    .run     (run),
    .en      (en),
    .done    (done),
    .disch   (disch)
  );

  assign pins_out = {pre, en, done, disch, run};

endmodule
