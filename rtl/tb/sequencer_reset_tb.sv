`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime PERIOD = 2000.0;
  localparam realtime STEP = PERIOD / 20;
  localparam int UNITS = 5;
  localparam int CLOCK_LIMIT = 400;

  // unit 0: pd high from time zero; 1: por; 2: both; 3: no reset until the first assertion; 4: ok low
  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic [UNITS-1:0] pd;
  logic [UNITS-1:0] por;
  logic [UNITS-1:0] charged;
  logic [UNITS-1:0] ok;
  logic [11:0] outputs [UNITS];
  logic [UNITS-1:0] watched;

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    logic       pre;
    logic       run;
    logic [7:0] en;
    logic       done;
    logic       disch;

    arosc_sequencer dut (
      .clk     (clk),
      .pd      (pd[unit]),
      .por     (por[unit]),
      .charged (charged[unit]),
      .ok      (ok[unit]),
      .pre     (pre),
      .run     (run),
      .en      (en),
      .done    (done),
      .disch   (disch)
    );

    assign outputs[unit] = {pre, run, en, done, disch};
  end

  always #(PERIOD / 2) clk = ~clk & clock_on;

  // unknown output bits
  int checks = 0;
  int unknown = 0;

  task automatic inspect();
    int count;

    for (int unit = 0; unit < UNITS; unit++)
      if (watched[unit]) begin
        count = $countbits(outputs[unit], 1'bx, 1'bz);
        checks++;
        unknown += count;
        if (count != 0 && unknown - count < 20)
          $display("unit %0d at %0t: %0d unknown outputs, pre run en done disch = %b %b %b %b %b",
                   unit, $time, count, outputs[unit][11], outputs[unit][10], outputs[unit][9:2],
                   outputs[unit][1], outputs[unit][0]);
      end
  endtask

  initial begin
    #1;
    forever begin
      inspect();
      #(STEP);
    end
  end

  // the last unit is watched from its first reset assertion on
  for (genvar unit = 0; unit < UNITS; unit++) begin : watch
    always @(posedge pd[unit] or posedge por[unit] or negedge ok[unit])
      watched[unit] <= 1'b1;
  end

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // the reset inputs are driven from an initial block so that they rise from x at time zero,
  // as any driver does; a variable initialised in its declaration makes no edge and would
  // leave the outputs unknown until the first clock edge
  initial begin
    watched = 5'b10111;
    pd = 5'b00101;
    por = 5'b00110;
    ok = 5'b01111;
    charged = 5'bxxxxx;

    // held with the clock stopped, then running
    #(10 * PERIOD);
    clock_on = 1'b1;
    clocks(5);

    // released while unit 3 has never been reset
    charged = 5'b10011;
    pd = '0;
    por = '0;
    ok = '1;
    clocks(30);

    // asserted in the middle of the soft start
    pd = 5'b01001;
    por = 5'b00110;
    ok = 5'b01111;
    clocks(3);
    charged = 5'bxxxxx;
    clocks(3);
    charged = 5'b11111;
    pd = '0;
    por = '0;
    ok = '1;
    clocks(20);

    // short pulses between two edges
    por = 4'b1111;
    #(STEP);
    por = '0;
    clocks(4);
    pd = 5'b11111;
    #(STEP);
    pd = '0;
    clocks(4);
    ok = '0;
    #(STEP);
    ok = '1;
    clocks(60);

    // asserted after done
    pd = 5'b00011;
    por = 5'b01100;
    ok = 5'b01111;
    clocks(2);

    if (watched !== {UNITS{1'b1}}) begin
      $display("sequencer_reset_tb: a unit was never reset");
      unknown++;
    end
    $display("sequencer_reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #(CLOCK_LIMIT * PERIOD);
    $fatal(1, "sequencer_reset_tb: no result after %0d clocks", CLOCK_LIMIT);
  end

endmodule
