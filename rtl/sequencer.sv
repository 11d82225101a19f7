`timescale 1ns / 1ps

module arosc_sequencer (
  input  logic       clk,
  input  logic       pd,
  input  logic       por,
  output logic       run,
  output logic [7:0] en,
  output logic       done,
  output logic       disch
);

  localparam int FIRST_STEP = 8;
  localparam int NEXT_STEP = 4;

  logic       reset;
  logic       armed;
  logic [2:0] timer;
  logic       step;

  assign reset = pd | por;

  // release synchroniser, the second flop is en[0]
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      armed <= 1'b0;
      en[0] <= 1'b0;
    end else begin
      armed <= 1'b1;
      en[0] <= armed;
    end

  // enable steps
  // the first step is longer because cf is still far from vin/2 when en[1] rises
  assign step = timer == (en[1] ? 3'(NEXT_STEP - 1) : 3'(FIRST_STEP - 1));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      timer <= '0;
      en[7:1] <= '0;
    end else if (en[0] && !en[7]) begin
      if (step) begin
        timer <= '0;
        en[7:1] <= {en[6:1], 1'b1};
      end else begin
        timer <= timer + 3'd1;
      end
    end

  assign run = en[0];
  assign done = en[7];
  assign disch = ~en[0];

endmodule
