`timescale 1ns / 1ps

module arosc_sequencer (
  input  logic       clk,
  input  logic       pd,
  input  logic       por,
  input  logic       charged,
  input  logic       ok,
  output logic       pre,
  output logic       run,
  output logic [7:0] en,
  output logic       done,
  output logic       disch
);

  localparam int FIRST_STEP = 4;
  localparam int NEXT_STEP = 4;
  localparam int PRECHARGE_LIMIT = 24;

  logic       reset;
  logic       stop;
  logic       armed;
  logic       released;
  logic       charged_seen;
  logic [4:0] precharge_count;
  logic [2:0] timer;
  logic       step;
  logic       run_fall;
  logic       skip;
  logic       skipped;

  // a low ok (vdd18 too low for the level shifters) restarts the sequence as pd
  // does, but disch follows pd and por alone because it enables the detector
  assign reset = pd | por;
  assign stop = reset | ~ok;

  // release synchroniser
  always_ff @(posedge clk or posedge stop)
    if (stop) begin
      armed <= 1'b0;
      released <= 1'b0;
    end else begin
      armed <= 1'b1;
      released <= armed;
    end

  // comparator synchroniser
  // charged is latched until pre falls, so one falling-edge flop ahead of en[0] does
  always_ff @(negedge clk or posedge stop)
    if (stop)
      charged_seen <= 1'b0;
    else
      charged_seen <= charged;

  // precharge of cf until the comparator trips
  // the count only bounds the precharge if the comparator never answers
  always_ff @(posedge clk or posedge stop)
    if (stop) begin
      precharge_count <= '0;
      en[0] <= 1'b0;
    end else if (released && !en[0]) begin
      if (charged_seen || precharge_count == 5'(PRECHARGE_LIMIT - 1))
        en[0] <= 1'b1;
      else
        precharge_count <= precharge_count + 5'd1;
    end

  // enable steps
  assign step = timer == (en[1] ? 3'(NEXT_STEP - 1) : 3'(FIRST_STEP - 1));

  always_ff @(posedge clk or posedge stop)
    if (stop) begin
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

  // run rises on a falling edge, so phase 1 (clk low) comes first after the
  // precharge, and drops over the next clk high, so co gets a second phase 1
  // before the first phase 2 puts cf across it through segment 1 alone
  always_ff @(negedge clk or posedge stop)
    if (stop) begin
      run_fall <= 1'b0;
      skipped <= 1'b0;
    end else begin
      run_fall <= en[0];
      skipped <= skipped | skip;
    end

  always_ff @(posedge clk or posedge stop)
    if (stop)
      skip <= 1'b0;
    else
      skip <= run_fall & ~skipped;

  assign run = run_fall & ~(skip & ~skipped);

  // the precharge starts at the release, ahead of the release synchroniser
  assign pre = ~stop & ~en[0];
  assign done = en[7];
  assign disch = reset;

endmodule
