`timescale 1ns / 1ps

module arosc_sequencer (
  input  logic       clk,
  input  logic       pd,
  input  logic       por,
  input  logic       charged,
  output logic       pre,
  output logic       run,
  output logic [7:0] en,
  output logic       done,
  output logic       disch
);

  localparam int FIRST_STEP = 4;
  localparam int NEXT_STEP = 4;
  localparam int PRECHARGE_LIMIT = 16;

  logic       reset;
  logic       armed;
  logic       released;
  logic [1:0] charged_sync;
  logic [3:0] precharge_count;
  logic [2:0] timer;
  logic       step;

  assign reset = pd | por;

  // release synchroniser
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      armed <= 1'b0;
      released <= 1'b0;
    end else begin
      armed <= 1'b1;
      released <= armed;
    end

  // comparator synchroniser
  always_ff @(posedge clk or posedge reset)
    if (reset)
      charged_sync <= '0;
    else
      charged_sync <= {charged_sync[0], charged};

  // precharge of cf until the comparator reports vin/2
  // the count only bounds the precharge if the comparator never answers
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      precharge_count <= '0;
      en[0] <= 1'b0;
    end else if (released && !en[0]) begin
      if (charged_sync[1] || precharge_count == 4'(PRECHARGE_LIMIT - 1))
        en[0] <= 1'b1;
      else
        precharge_count <= precharge_count + 4'd1;
    end

  // enable steps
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

  assign pre = released & ~en[0];
  assign run = en[0];
  assign done = en[7];
  assign disch = ~released;

endmodule
